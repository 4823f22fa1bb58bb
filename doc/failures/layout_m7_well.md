# M7's well left untied

## Symptom
After the mirror was redrawn as four fingers of W = 3.75, LVS of medro_ota found one net
more in the layout than in the schematic: the n-well of M7, with nothing but M7's body on it.

## Cause
M7 stood at a fixed offset below the mirror's centre. With the narrower mirror, the
mirror's ring top moved down by 1.9 um, and M7's ring and its own metal bar no longer lay
under the vdd bus.

## Fix
M7 is placed so that its ring top lies on the mirror's ring top, and both rings sit under
one vdd bus.
