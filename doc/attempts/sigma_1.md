# Frequency mismatch, attempt 1: pair and mirror scaled by area

The OTA's offset is most of the frequency's mismatch sigma at the mid code (Frequency
mismatch by source, section Results). Of its 816 uV sigma, the mirror (lvt, W/L 7.5/5) gave 979 uV and the input
pair (W/L 16/8) 443 uV, each measured alone (vx_level bench, tt, 12 samples, extracted
core, 2026-12-26). The first attempt kept both W/L ratios, because M7's current density
must match the mirror's and the bias and headroom were set at those ratios, and scaled the
areas.

The sizes were edited into the schematic netlist of the ota_pm runs (`signoff sim
signoff/medro.toml ota_pm --corner tt,ss,ff --schematic`, 2026-12-26), and each deck was run
again. The offset is the sigma over 12 fixed seeds at tt from the same deck's operating
point. The drawn sizes give 1338 uV on the schematic, against 816 uV extracted, because the
extracted netlist draws every finger on its own, so the two sets of draws differ. Twelve
samples leave about 20% of uncertainty on any sigma.

| Pair W/L | Mirror W/L | Offset sigma (uV) | ota_pm tt 1.4 / 1.98 V (deg) | ss | ff |
|---|---|---|---|---|---|
| 16/8 | 7.5/5 | 1338 | 75.5 / 73.4 | 80.0 / 78.8 | 71.0 / 68.9 |
| 32/16 | 7.5/5 | 1168 | 59.6 / 57.7 | 64.1 / 63.8 | 54.3 / 51.9 |
| 32/16 | 15/10 | 665 | 50.8 / 49.7 | 55.3 / 54.2 | 47.8 / 47.1 |
| 32/16 | 22.5/15 | 506 | 51.1 / 50.9 | 53.4 / 51.9 | 50.9 / 51.3 |

The offset halves as expected, but ota_pm falls below 55 degrees at every corner. The cause
is described in the design failure note on phase margin lost to a larger OTA. This attempt
was not drawn.
