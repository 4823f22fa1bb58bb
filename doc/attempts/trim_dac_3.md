# Trim DAC corner tracking, attempt 3: half the fixed part in small units

Half of each fixed plate is moved into 80 separate MIM units of 1.75 um, next to a 16.78 um
plate (C_S bench, schematic cell, no mismatch samples, 2026-12-25, on a scratch copy that
was not committed).

| Corner | cs_span | cs_step_max (%) | C_S at code 0 (pF) | C_S at code 0 with one plate (pF) |
|---|---|---|---|---|
| tt | 1.725 | 0.892 | 1.248 | 1.249 |
| ss | 1.752 | 0.933 | 1.455 | 1.392 |
| ff | 1.697 | 0.879 | 1.063 | 1.112 |

Both rows still miss before any mismatch, and C_S moves by +16.5% and -14.8% with the
corner against +11.5% and -11.0% with one plate. At ff that costs about 2.6% of frequency at
code 63, more than the fast corner's whole trim range headroom, so the locked trim_range row
would fail. With these three results the two C_S rows are out of reach for a 6-bit DAC of
steps of at most 0.9% on this kit's MIM model.
