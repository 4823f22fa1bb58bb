# Trim DAC corner tracking, attempt 2: fixed part of small units

The fixed part of C_S is built from 159 MIM units of 1.75 um, so that it moves with the cap
corner like the trim units (C_S and osc benches, 2026-12-25, not committed).

| Figure | Result |
|---|---|
| cs_span over tt, ss, ff (12 samples) | 1.712 to 1.722 |
| cs_step_max over tt, ss, ff (12 samples) | 0.884 to 0.900% |
| Code 100000 at ss and ff (osc bench) | 0.738 and 1.328 MHz, against 0.797 and 1.256 MHz with one plate |

The C_S rows then hold, but C_S as a whole moves by +21% and -18% with the cap corner, so
the untrimmed spread grows from 1.58:1 to 1.80:1, past what 63 steps of at most 0.9% can
cover, and the locked trim_range row fails at ss and ff.
