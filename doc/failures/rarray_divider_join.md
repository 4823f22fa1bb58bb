# Divider join at the wrong end of R_D

## Symptom
With the divider_miscount test bug applied (25 strips in R_T and 13 in R_D), LVS of the
resistor array failed (port vref lacks one res_high_po end), although the schematic
generator and the layout script had been changed alike and were meant to match.

## Cause
The generator wired R_T's last free end straight across to R_D's first strip. R_D's chain
enters at the top end of its first strip, but an odd count leaves R_T's free end at the
bottom, so the wire landed on R_D's lower pin and skipped that strip. Every count used so
far was even, which hid the fault. A first fix ran the join down a column 20 units to the
right of R_T's last strip, which is where R_D's first strip has its vss body label, and
xschem shorted vref to vss.

## Fix
The join now runs in a column 10 units to the right of R_T's last strip, from either end
down or up to the top of R_D's first strip, with the vref label on the same column. The
product netlist is unchanged, and the patched copy now matches in LVS and reads vref at
0.675 vdd (rarray_ratio at tt, extracted, 2026-12-26).
