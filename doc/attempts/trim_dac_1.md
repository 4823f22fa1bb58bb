# Trim DAC corner tracking, attempt 1: one fixed plate

The fixed part of C_S is one 23.845 um MIM plate in each half, and the segment units (2.3 to
2.9 um) are sized from the effective capacitance at tt. C_S bench, schematic cell, 12
mismatch samples at each corner, 2026-12-25:

| Corner | cs_span (at least 1.70) | cs_step_max (at most 0.9%) |
|---|---|---|
| tt | 1.724 | 0.895 |
| ss | 1.785 | 0.979 |
| ff | 1.667 | 0.858 |

Both rows miss, cs_span at ff and cs_step_max at ss, because the cap corners move the small
units by about 18% and the plate by 12%. This is the committed design. The analysis is in
the design failure note on trim span and steps that move with the cap corner.
