# OTA too slow to absorb a dump

## Symptom
After the fixes for the dump kick, vx still undershot vref by 40 mV after each dump and had
not returned by the end of the phase at tt. The period sequence showed bursts of 1%.

## Cause
The second stage sank only 6 I_B (2.7 uA at tt) against the 0.9 pC that each dump leaves
on vx, so the output slewed for about 300 ns of a 480 ns phase. The charge that a half
delivers depends on vx when its switch opens, so the error varied with the bias current.

## Fix
The sink is 16 I_B and M7 is W/L 8/1 at the same current density. A shorter M7 keeps the
R_C C_1 pole at rc_a above the unity-gain frequency. C_C is 1.5 pF, and R_C was
recomputed from the tracking condition for the real load of about 8 pF, which gave phase
margins of 68 to 78 degrees at every corner and both supply ends.
