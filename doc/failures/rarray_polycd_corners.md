# Corner rows lost with the CD-neutral array

## Symptom
With the array of the first poly CD attempt, the model bench read the model 3.5% above the
transistors at ss (824.1 against 796.6 kHz at code 24) and 2.4% below them at ff (1363.3
against 1396.8 kHz), against 1% for model_agree. The range bench read a headroom of
+0.82% at ss and -3.29% at ff on the nominal sample (code 63 locks at 1.033 MHz at ff),
where the equal widths gave +5.68% and +1.69%, against 0% for the mean less 3 sigma of
trim_range. Both runs were on the extracted core,
2026-12-26.

## Cause
The array cancels the CD shift by letting vref follow it (0.6975 vdd at ss, 0.7026 vdd at
ff). The model keeps the design ratio of 0.70 at every corner, so it misses that shift,
which is worth about 3% of frequency.

The sign-off corners pair ss transistors with high passives and ff transistors with low
passives. With equal strip widths the CD shift raised the frequency by about 4.7% at ss and
lowered it by about 4.8% at ff, which took back part of the passives' spread. Without it,
the ratio of the frequencies at code 100000 between the ff and ss corners at 27 C and
1.8 V grows from 1.608 to 1.771 (sweep, ff_low over ss_high), beyond the DAC's span
C(63)/C(0) of about 1.72. Transistors at tt with high or low passives already had the same
spread before the change. The sign-off corners did not show it.

## Fix
The array keeps part of its CD sensitivity, in the direction that the locked corners need.
R_T and R_D go back to one width (1.41 um), so vref is 28/40 vdd at every corner and the
model's ratio of 0.70 holds again. R_H stays at 2.85 um and R_G is 1.13 um wide, which
leaves a shift of about +3.4% at ss and -3.3% at ff instead of 4.7%. The trim DAC was widened
at the same time to every step at or under 1.0% (the trim span attempts), which gives about
1.36 and 1.30 for C(32)/C(0) at ss and C(63)/C(32) at ff. The second and third poly CD
attempts give the figures.
