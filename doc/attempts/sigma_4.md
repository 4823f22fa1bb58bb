# Frequency mismatch, attempt 4: longest mirror, pair at W/L 32/4

The mirror stays at W/L 30/20, and the input pair keeps its
old area at W/L 32/4, drawn as eight fingers of 8 um by 4 um in the order ABBA ABBA. The
wider pair moves the lock point back up (attempt 3), and its gate capacitance is no larger
than before. Drawn and extracted, 2026-12-26:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| ota_buffer_pm, 1.4 / 1.98 V (deg) | 62.7 / 63.4 | 59.6 / 60.3 | 65.7 / 66.4 | `signoff run signoff/medro_ota.toml`, SIGNOFF PASS |
| ota_pm, 1.4 / 1.98 V (deg) | 70.1 / 69.8 | 69.5 / 67.3 | 72.6 / 73.0 | ota_pm bench |
| vds_margin_v at 1.4 V | 0.308 | 0.231 | 0.375 | ota_pm bench |
| fll_tau (us) | 1.76 | not run | not run | lock bench |
| supply_sens (%/V) | 0.469 | not run | not run | supply bench |
| startup (us) | 20.2 | not run | not run | startup bench |
| trim_range, mean less 3 sigma of 12 samples (%) | not run | not run | 0.461 | range bench |

The trim search at tt now picks code 26 instead of 27. supply_sens at tt rose from 0.290 to
0.469 %/V (CI run of 2026-12-25 against the supply bench, extracted core, 2026-12-26), still
inside its limit of 1 %/V. fll_tau, supply_sens and startup were run at tt only, and the
other rows of the oscillator were not run again.

The cell is clean in Magic and KLayout DRC and matches in LVS, and its area grew from
7,383 to 8,372 um2. Code 32 locks at 0.9511 MHz at tt (osc bench), inside osc_typ, with
spread 0.0056%, idd 21.47 uA and drift 0.0007%. R_C at half its strips
(rc_half_strips, planted by hand in a scratch copy) still takes ota_pm to 45.8 to 50.2
degrees at every corner, so the fault is caught.

The OTA's offset fell from 816 to 490 uV sigma, 0.31% of frequency, and the pair alone
now gives 438 uV of it (vx_level bench, tt, 12 samples, extracted core). The frequency's
sigma with every source on is given in Frequency mismatch by source, section Results. It
does not reach 0.4%, because the pair cannot grow without losing ota_buffer_pm (attempt 2).

This OTA was not kept. Its ringing response to each dump took model_agree over 1% at ss
and stopped the model bench at tt and ff (design failure note on the lock point moved by
the OTA's mirror), so the OTA went back to the sizes of the "before" column.
