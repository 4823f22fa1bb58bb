# Poly CD sensitivity of the locked frequency, attempt 2: one width for the divider

The first attempt cancelled the CD shift and lost trim_range at ff and model_agree at ss
and ff. Here R_T and R_D went back to 1.41 um (12 and 28 strips), so vref is 28/40 vdd at
every corner and the model's ratio holds, while R_H stays at 2.85 um (27 strips of
94.78 um) and R_G at 1.45 um (62 strips of 99.24 um). The divider no longer takes back the
shift, so part of it stays, in the direction that the locked corners need: ss faster, ff
slower. The trim DAC of the third trim span attempt and the OTA of the fourth frequency
mismatch attempt were in the same netlist.

## Results

Locked frequency at code 100000, 27 C, 1.8 V (midcode bench in benches/sweep.toml,
extracted core, nominal sample, 2026-12-26), before the OTA change:

| Passives | ss (MHz) | tt (MHz) | ff (MHz) | Spread ss to ff (%) |
|---|---|---|---|---|
| low | 1.3552 | 1.3193 | 1.2838 | 5.41 |
| high | 0.7767 | 0.7553 | 0.7341 | 5.63 |

The array alone (rpair, extracted, 2026-12-26) reads a drift of -1.54 and -1.35% at tt,
-1.20 and -1.69% at ss and -1.49 and -1.40% at ff (-40 and 125 C), and vref is 0.700 vdd at
every corner. rarray_vref and LVS pass (`signoff run signoff/medro_rarray.toml`).

From these and the C_S bench's C(32)/C(0) of 1.360 at ss and C(63)/C(32) of 1.305 at ff,
code 63 locks near 0.984 MHz at the ff corner, a mean headroom of about 1.6%. That holds
trim_range only with a frequency mismatch sigma of about 0.45% or less.

## Conclusion

The spread halves and no locked row is lost, but the fast corner's margin rests on the
OTA of the fourth frequency mismatch attempt (sigma 0.464%). That OTA was not kept (design
failure note on the OTA's ringing dump response), so the third attempt leaves a little
more of the shift.
