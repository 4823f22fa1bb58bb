# Frequency mismatch, attempt 2: longest mirror, wider pair

The mirror was taken to W/L 30/20, the longest that the lvt model's last bin allows at the
ratio M7 needs, which puts its pole-zero doublet well below the unity-gain frequency. The
input pair went to W/L 32/8, twice its area at twice its W/L, so its gm rises nearer weak
inversion and cuts the mirror's share of the offset. Schematic runs as in attempt 1
(2026-12-26):

| Pair W/L | Mirror W/L | Offset sigma (uV) | ota_pm tt 1.4 / 1.98 V (deg) | ss | ff |
|---|---|---|---|---|---|
| 16/8 | 30/20 | 660 | 67.0 / 67.0 | 67.3 / 65.3 | 68.9 / 69.5 |
| 32/8 | 30/20 | 499 | 64.5 / 64.5 | 64.2 / 62.3 | 66.8 / 67.4 |

The second line was drawn. It was clean in Magic and KLayout DRC and matched in LVS, and
`signoff run signoff/medro_ota.toml` passed, but the OTA alone as a buffer
(ota_buffer_pm) kept only 55.48 degrees at ss and 1.4 V (extracted, 2026-12-26) and 54.46
degrees on the schematic. The pair's gate capacitance on the buffer's output is the cause,
as in attempt 1. That margin is too thin to keep, so the pair was made smaller again.
