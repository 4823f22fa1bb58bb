# High-poly strips read back as generic poly

## Symptom
The drawn resistor array failed LVS with every res_high_po strip extracted as
res_generic_po, or with only the first strip of each row as res_high_po. Magic's own
DRC of the same cell was clean.

## Cause
Magic derives the high-poly implant (RPM, 86/20) when it writes the GDS. The layout
script ran its DRC check before `gds write`, and a DRC check leaves Magic's derived
layers in a state in which the next GDS write draws the implant over only one strip of a
row. Read back from that GDS, the strips without the implant are plain poly resistors.
A second, smaller slip had the same look: `cellname list self` names the instance that
was placed last, not the cell being drawn, so the device cells got nested names.

## Fix
`finish` in layout/medro_core.tcl writes the GDS first and runs the DRC check after it,
and the script keeps the name of the cell it draws in a variable of its own. The implant
can be checked in the GDS with KLayout: every high-poly strip must lie inside an 86/20
shape of its own cell.
