# Poly CD sensitivity of the locked frequency, attempt 3: R_G narrowed for the fast corner

This is the committed design. With the OTA at its earlier sizes the frequency's mismatch
sigma is about 0.58%, an estimate from the table of frequency mismatch by source with R_H's
and R_G's shares scaled by their new areas (not run), so the fast corner needs about 0.8%
more headroom than in the second attempt. R_G was narrowed from
1.45 to 1.13 um (62 strips of 76.6 um), which leaves more of the CD shift, and both chains
were lengthened by about 0.2%, which puts code 100000 at 0.953 MHz at tt. R_H is 27 strips
of 2.85 by 94.97 um, and R_T and R_D are 12 and 28 strips of 1.41 by 96.5 um.

## Results

Locked frequency at code 100000, 27 C, 1.8 V (midcode bench in benches/sweep.toml,
extracted core, nominal sample, 2026-12-26):

| Passives | ss (MHz) | tt (MHz) | ff (MHz) | Spread ss to ff (%) |
|---|---|---|---|---|
| low | 1.3607 | 1.3165 | 1.2726 | 6.69 |
| typical | 0.9875 | 0.9535 | 0.9196 | 7.13 |
| high | 0.7799 | 0.7537 | 0.7276 | 6.94 |

`make sweep` gives the whole table in doc/sweep.md. Before any change the spread was 9.41,
9.98 and 9.71% at low, typical and high passives.

The array alone (rpair, extracted, 2026-12-26):

| Corner | vref/vdd | I_H - I_G (uA) | Drift at -40 C (%) | Drift at 125 C (%) |
|---|---|---|---|---|
| tt | 0.700 | 1.7242 | -1.54 | -1.35 |
| ss | 0.700 | 1.2471 | -1.15 | -1.73 |
| ff | 0.700 | 2.2163 | -1.54 | -1.35 |

`signoff run signoff/medro_rarray.toml` passes (DRC, LVS, rarray_vref, both faults caught),
and the array's area is 86,840 um2 against 56,122 um2 before the change.

With C(63)/C(32) of 1.305 at ff, code 63 locks near 0.975 MHz at the ff corner, a mean
headroom of about 2.5% against a 3 sigma of about 1.7%.

## Conclusion

The spread between ss and ff at fixed passives falls from 9.4 to 10.0% to 6.7 to 7.1%, and
no locked row is lost. The 1% of the first attempt is out of reach with this trim DAC: with
the CD shift gone the locked corners sit 1.77:1 apart at code 100000, and a DAC whose every
step is at or under 1.0% spans only about 1.775 between them (trim span attempts), which
leaves nothing for 3 sigma of mismatch at ff. A coarse range on a seventh trim input would
take the whole CD shift out.
