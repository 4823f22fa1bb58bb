# Guard rings drawn side by side

## Symptom
The first drawing of medro_bias placed M16A/B, M15 and M16C/D (and M10/M11 beside M12)
as separate generated devices whose guard rings shared one wall. Magic's full DRC found
first-metal slivers of 0.09 um and first-metal contacts closer than their spacing where
the two rings met. With the rings pulled 0.8 um apart, the n-wells stood 1.0 um apart,
under the 1.27 um n-well spacing.

## Cause
Each generated device ends its ring metal and its ring contacts a little short of the
corners, so two coinciding walls leave slivers between the two sets. The n-well of a
generated PMOS reaches less far past its ring than the ring's own width suggests.

## Fix
The matched devices stand 2.2 um apart, bar centre to bar centre, and the top and bottom
bars of each matched row get first metal along their whole length. Devices of other sizes
stand 3.0 um apart.
