# CI time, attempt 1: settle by the corner's loop time constant

A lock run settles for 8 us at tt and 7 us at ff, and keeps 10 us at ss, whose loop time
constant is 3.8 us against 1.7 us at tt and 1.0 us at ff.

Cutting the range and trim records of the CI run of 2026-12-26 (69a4ecd) short gave the worst
drift of the window halves and the worst error against the 10 us figure:

| Corner | Settle | Worst drift | Worst error |
|---|---|---|---|
| tt | 8 us | 0.045% | 0.042% |
| ff | 7 us | 0.039% | 0.054% |
| ss | 8 us | 0.087% | 0.065% |

The drift check reruns a record above 0.05%, so ss keeps 10 us.

`signoff sim` of the range bench with 12 samples (2026-12-26, extracted core) then read:

| Corner | trim_range, 10 us (CI run) | trim_range, this attempt | Lock runs | Records |
|---|---|---|---|---|
| tt | 24.479% | 24.509% | 24, none repeated | 13 and 17 us, against 15 and 19 us |
| ff | 1.632% | 1.635% | 24, none repeated | 11 and 14 us, against 14 and 17 us |

The records are 12% shorter at tt and 19% shorter at ff, about a tenth of the lock runs'
time over the three corners. The CPU time of those runs could not be compared, because
other simulations ran beside them. It is kept, and it is not enough for 180 core-minutes.
