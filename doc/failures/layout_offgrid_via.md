# Via narrowed by the grid

## Symptom
Magic's DRC of medro_bias flagged one first via under 0.26 um wide in the vdd bus over
the start-up stack's ring, while the GDS read back clean.

## Cause
The bus places its vias at even steps along the ring, and one step fell off the 5 nm grid.
Magic snaps each edge of the via on its own, so that via came out 0.255 um wide.

## Fix
The ring bus rounds each via centre to the 5 nm grid before it draws the via.
