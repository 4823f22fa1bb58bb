# Trim DAC span, attempt 2: a unit size for each group

Within a segment the relative step falls as C_S grows, because the groups of 1, 2 and 4
units hold one unit size. Here each group had its own unit, sized so that the step into
code 1, the step into code 2 and the carry into code 4 of each segment all read 0.992% at
ss. The group units of a segment differ by 0.005 to 0.015 um (2.395 to 3.135 um in all), the
fixed plate is 22.415 um, and the segment table and the trim search's map took one unit
size for each group (scratch copy, not committed).

C_S bench, schematic medro_sc, 12 mismatch samples, 2026-12-26. tt was not run.

| Corner | C(0) (fF) | C(32) (fF) | C(63) (fF) | C(32)/C(0) | C(63)/C(32) | Largest step (%) | Smallest step (%) |
|---|---|---|---|---|---|---|---|
| ss | 1368.7 | 1863.7 | 2513.2 | 1.3614 | 1.3481 | 1.001 | 0.928 |
| ff | 1119.1 | 1443.7 | 1885.2 | 1.2898 | 1.3055 | 0.917 | 0.739 |

M is 1.777, but one sample at ss read a step of 1.0013% (code 59 to 60, the carry of segment
7), over the 1.0% that the trim residual allows. The nominal largest step was 0.992%, so
mismatch added 0.009%, against 0.004% in attempt 1. A carry switches seven units, and with
more steps close to the limit more of them meet the tail of the samples. Held to 1.0% over
the samples, the group sizes would give M of about 1.774 (estimate from the effective
values), no more than equal units at the same worst step, so the segment table keeps one
unit size for each segment.
