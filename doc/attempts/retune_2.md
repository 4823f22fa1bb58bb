# Temperature retune on transistors, attempt 2: one step less at 125 C

The correction of code 15 (125 C) was set to -1 instead of -2 on a scratch copy that was not
committed, and the trim bench was run at 125 C at every corner (extracted core,
2026-12-25).

| Corner | 1.4 V (%) | 1.98 V (%) | Retuned code |
|---|---|---|---|
| tt | -0.99 | -0.89 | 26 |
| ss | -1.19 | -1.01 | 5 |
| ff | +0.32 | +0.05 | 60 |

ff now holds, but ss misses at both supplies. With a code step of about 0.85% and the
factory trim's errors at 125 C running from -2.08% (ss) to -0.52% (ff), no single correction
puts all three corners inside 1%, so a table indexed by the temperature code alone cannot
meet the row at 125 C.
