# Widened array strips off the grid

## Symptom
The first drawing of the resistor array with 2.85, 0.69 and 1.45 um strips had 46 Magic
DRC errors: first and second vias narrower than their minimum on the strips' heads, and
one second-metal spacing error beside the right-hand straps.

## Cause
The head centres were taken from the generator's drawn heads at 2.5 nm precision
(49.7575 um from the strip centre for R_T, for example), so every via on a head had one
edge off the 5 nm grid, and Magic snapped it narrower. The R_T strips are also 0.48 um
longer than the R_B strips of row C, so row A's vss rail came 0.12 um from row C's vss
rail at the same strap.

## Fix
The head centres are rounded to 10 nm, and row A is placed 0.48 um higher, so the vss
rails of rows A and C lie on one level as before. The array then drew clean in Magic and
KLayout and matched in LVS.
