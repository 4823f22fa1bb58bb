# Trim DAC span, attempt 1: units sized at ss for steps of 0.985%

The estimated wire loads are in medro_sc: 72 fF on each sampling node and 0.85 fF on each
unit's switched plate. The segment units were sized from the C_S bench's effective values
at each corner so that the largest step of every segment reads 0.985% of C_S at ss, where
the steps are widest, and the fixed plate was cut to 22.47 um to hold C(32) at tt. Units:
2.395 to 3.110 um, extension units 2.475 to 3.095 um.

C_S bench, schematic medro_sc, 12 mismatch samples at each corner, 2026-12-26. C(0), C(32)
and C(63) are half A without mismatch; the ratios and steps are the worst of both halves
and every sample.

| Corner | C(0) (fF) | C(32) (fF) | C(63) (fF) | C(32)/C(0) | C(63)/C(32) | Largest step (%) | Smallest step (%) | Leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1246.1 | 1647.1 | 2180.1 | 1.3216 | 1.3233 | 0.944 | 0.829 | 0.034 |
| ss | 1374.3 | 1866.1 | 2509.0 | 1.3576 | 1.3441 | 0.990 | 0.925 | 0.026 |
| ff | 1123.5 | 1445.8 | 1882.3 | 1.2866 | 1.3016 | 0.898 | 0.735 | 0.79 |

M, the product of C(32)/C(0) at ss and C(63)/C(32) at ff, is 1.767, against 1.740 for the
design of 2026-12-25 without wire loads and 1.633 for that design with them. The largest
step at ss rose by 0.004% over mismatch. Every step stays under 1.0%, with room of about
0.01% left at ss, which the next attempt spends.
