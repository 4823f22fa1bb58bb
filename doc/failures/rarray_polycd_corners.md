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
Not made in the array. The model needs the divider ratio of each corner, computed from the
drawn widths and the kit's CD shift rather than measured, so that a miscounted divider
still shows. The trim range needs a span of at least about 1.8 to hold both corners
without the CD shift, or the array has to keep part of its CD sensitivity.
