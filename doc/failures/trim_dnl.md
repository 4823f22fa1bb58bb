# Trim steps distorted by bypass switches

## Symptom
With each deselected trim group's bottom plates tied to its top plate by PMOS switches,
the step from code 15 to 16 was 2.8 LSB and the step from 31 to 32 was 2.3 LSB at tt.

## Cause
A deselected group puts its switch junctions and the channel of its on PMOS (about 5 fF)
on the top plate, so C_S grew with the number of deselected groups, and every carry
changed that number. The bypass had been added for a slow drift of the locked period at
ss, but that drift came from the warm start, not from the floating plates: with a closer
start the floating version settles within the same record (spread 0.011% at ss).

## Fix
Deselected groups float behind their off NMOS again, which leaves only a junction in series
with the units, and the switches are minimum width. With 9.8 fF units the two steps
became 0.85 and 0.45 LSB (osc bench at tt, before the units were last resized).

## Later
Floating groups were pumped below ground at each dump and drifted for hundreds of
microseconds, so the segmented DAC that replaced this one gives every unit its own select
NMOS and bypass PMOS (repeated with each unit, so a group's parasitics scale with its
weight), and no plate floats in any code.
