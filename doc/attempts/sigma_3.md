# Frequency mismatch, attempt 3: longest mirror, pair at its old area

The mirror stayed at W/L 30/20 and the input pair went back to its old area at W/L
22.4/5.6, so its gm still rises nearer weak inversion without the gate capacitance of
attempt 2. Drawn and extracted, 2026-12-26:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| ota_buffer_pm, 1.4 / 1.98 V (deg) | 62.2 / 62.8 | 59.4 / 60.0 | 65.1 / 65.8 | `signoff run signoff/medro_ota.toml`, SIGNOFF PASS |
| ota_pm, 1.4 / 1.98 V (deg) | 69.2 / 69.0 | 68.9 / 66.8 | 71.6 / 72.0 | ota_pm bench |
| vds_margin_v at 1.4 V | 0.319 | 0.242 | 0.387 | ota_pm bench |

The OTA's offset fell from 816 to 336 uV sigma (vx_level bench, tt, 12 samples, extracted
core), with 379 uV from the pair and 220 uV from the mirror alone. The frequency at code 32,
however, fell from 0.9552 MHz (osc bench, tt, CI run of 2026-12-25) to 0.94955 MHz (osc
bench, tt, extracted core, 2026-12-26), which misses osc_typ (at least 0.95 MHz).

Lock runs at code 32 on the schematic (sigma bench without mismatch, `--schematic
--samples 0`, 6 us of settling and 4 periods, 2026-12-26) show where the shift comes from:

| Pair W/L | Mirror W/L | f at code 32 (MHz) |
|---|---|---|
| 16/8 | 7.5/5 | 0.95608 |
| 16/8 | 30/20 | 0.94814 |
| 22.4/5.6 | 15/10 | 0.95832 |
| 22.4/5.6 | 30/20 | 0.95037 |
| 32/4 | 30/20 | 0.95192 |

The long mirror lowers the lock point by 0.8%, and a wider pair raises it again. The cause
is described in the design failure note on the lock point moved by the OTA's mirror. The
mirror at 15/10 keeps the lock point but leaves ota_buffer_pm at 54.2 degrees at ff and
1.98 V on the schematic, so the pair was widened instead (attempt 4).
