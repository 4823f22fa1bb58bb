# Temperature retune on transistors, attempt 3: a row for each group of the factory code

The table was made two-dimensional. medro_trim now looks up its correction by the factory
code's group (factory_code[5:4]) as well as by the temperature code, and `make retune` picks
each group's row over the corners whose factory codes lie in it. The factory code tells the
corners apart because it compensates the same process spread that sets their drift.

A first table of this shape, generated from the model as it stood, picked -1 for the tt group
at 125 C. On transistors that read -0.99% at tt, 125 C and 1.4 V (trim bench, extracted
core, 2026-12-25), inside the row by 0.005%. The model then held C_S, the OTA's offset and
kick and the core at each corner's own temperature, so its drift from 27 to 125 C at tt was
-1.23% against -1.43% on transistors. The model bench was therefore run at -40, 27 and
125 C at every corner (`make records`), and the model now takes those blocks straight
between the three temperatures. Its drift at tt became -1.37%, and at ss -1.94% against
-1.90% on transistors.

The table regenerated from that model (`make retune`, commit 5f7bdd4) corrects by -2 at
125 C in groups 0 and 1 (ss and tt) and by -1 in group 3 (ff), and by -1, -2 and -2 at
-40 C. The trim bench was run at every corner at -40 and 125 C and at 1.4 and 1.98 V
(extracted core, `signoff sim` of 2026-12-25).

| Corner | Group | Factory code | -40 C, 1.4 V (%) | -40 C, 1.98 V (%) | 125 C, 1.4 V (%) | 125 C, 1.98 V (%) |
|---|---|---|---|---|---|---|
| tt | 1 | 27 | -0.26 | -0.08 | -0.14 | -0.03 |
| ss | 0 | 6 | -0.21 | -0.19 | -0.22 | -0.10 |
| ff | 3 | 61 | -0.24 | +0.06 | +0.32 | +0.05 |

Every point lies within -0.26 to +0.32%, so the row retune is met.
