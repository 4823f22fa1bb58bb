# Poly CD sensitivity of the locked frequency, attempt 1: R_D narrower than R_T

The kit moves the poly CD with the transistor corner (+5.5 nm at ss, -5.5 nm at ff), and
res_generic_po and res_high_po move in opposite directions. With 1.41 um high strips and
1 um generic strips, the locked frequency at code 100000 moved by 9.4 to 10.0% between ss
and ff transistors with the passives held. To first order the shift vanishes when
1/w_D - 1/w_T = 1/w_H + 2r/w_G, so R_D was drawn narrower than R_T to let vref take the
shift back.

## Design

R_T and R_H were drawn at 2.85 um, R_D at 0.69 um and R_G at 1.45 um, with I_G/I_H reset
to 0.595 from the rpair bench. The strip counts keep the rows near 100 um tall, and the
lengths set vref to 0.700 vdd at tt with the heads included.

| Resistor | Strip W x L (um) | Strips | Value at tt, 27 C |
|---|---|---|---|
| R_T | 2.85 x 97.52 | 24 | 270 kohm |
| R_D | 0.69 x 94.44 | 14 | 630 kohm |
| R_G | 1.45 x 99.24 | 62 | 213 kohm |
| R_H | 2.85 x 94.78 | 27 | 295 kohm |

R_B and R_C are unchanged. Row A interleaves R_T and R_D symmetrically with R_D at both
ends, and row B spreads R_H symmetrically through R_G with R_H at the centre.

## Results

Locked frequency at code 100000, 27 C, 1.8 V (`make sweep`, midcode bench, extracted core,
2026-12-26). The figures before the change are from the same sweep on the design with
equal widths.

| Passives | ss (MHz) | tt (MHz) | ff (MHz) | sf (MHz) | fs (MHz) | Spread ss to ff (%) | Before (%) |
|---|---|---|---|---|---|---|---|
| low | 1.3276 | 1.3282 | 1.3305 | 1.3245 | 1.3330 | -0.22 | 9.41 |
| typical | 0.9556 | 0.9553 | 0.9562 | 0.9526 | 0.9586 | -0.06 | 9.98 |
| high | 0.7511 | 0.7509 | 0.7517 | 0.7487 | 0.7536 | -0.08 | 9.71 |

The array alone (rpair bench, extracted, 2026-12-26):

| Corner | vref/vdd | I_H - I_G (uA) | Drift at -40 C (%) | Drift at 125 C (%) | Before (%) |
|---|---|---|---|---|---|
| tt | 0.70001 | 1.7281 | -1.54 | -1.34 | -1.60, -1.29 |
| ss | 0.69749 | 1.2172 | -1.32 | -1.56 | -1.14, -1.74 |
| ff | 0.70256 | 2.2839 | -1.37 | -1.51 | -1.68, -1.21 |

At the low passives rpair reads a spread of I_H - I_G over (1 - vref/vdd) of +0.45%
between ss and ff, against +10.3% before. The oscillator's spread is 0.7 to 0.9% lower
than the array's alone in both designs, which comes from the transistors.

rarray_vref reads 0.700, 0.697 and 0.703 at tt, ss and ff (`signoff run` on the array's
own configuration, SIGNOFF PASS, both faults caught). The CD moves vref by about 0.0025
each way, inside the row's 0.007.

## Cost

The array grows from 56,122 to 91,691 um2. Its extracted wiring grows from 607 to 786 fF,
of which vx carries 15.2 fF against 3.7 fF before and vref 339 fF against 333 fF. The
strips' own capacitance to the substrate (0.106 fF/um2 in the kit) grows more. Seen from
vx, each chain acts as a third of its total, which gives 578 fF against 209 fF before
(R_H 263 fF and R_G 315 fF). The kit's res_generic_po model has no capacitance, so only
R_H's part is simulated. Seen from vref the same estimate gives 274 fF against 196 fF,
beside C_REF's 7.4 pF.

The frequency's mismatch, estimated from the kit's mismatch coefficients (body 2.06%um for
res_high_po and 12%um for res_generic_po, head 6.3%um^0.5) and not simulated, falls from a
sigma of 0.35% to 0.27%. R_G's wider strips outweigh R_D's narrower ones.

## Rows at the sign-off corners

The sign-off corners pair ss transistors with high passives and ff transistors with low
passives, and the old CD shift partly cancelled the passives there. Two locked rows are
lost at those corners (extracted core, 2026-12-26, nominal sample).

| Bench | Corner | Figure | Before | Limit |
|---|---|---|---|---|
| model | ss | model 3.5% above the transistors at code 24 | 0.52% (CI run of 2026-12-25) | model_agree at most 1% |
| model | ff | model 2.4% below the transistors at code 24 | 0.39% (CI run of 2026-12-25) | model_agree at most 1% |
| range | ss | headroom +0.82% (code 0 at 1.008 MHz) | +5.68% | trim_range at least 0% after 3 sigma |
| range | ff | headroom -3.29% (code 63 at 1.033 MHz) | +1.69% | trim_range at least 0% after 3 sigma |

The range figures before the change are from the same bench on a scratch copy of the design
with equal widths, on the nominal sample.

## Conclusion

The spread between ss and ff at fixed passives is inside 1% at every passive corner, and
the pair's drift, the mismatch and rarray_vref are as good as before or better. The design
cannot be kept alone, because model_agree and trim_range fail at ss and ff. The model must
take each corner's divider ratio, and the trim range must grow to a span of about 1.8.
