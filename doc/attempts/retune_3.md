# Temperature retune on transistors, attempt 3: a row for each group of the factory code

The table was made two-dimensional: medro_trim now looks up its correction by the factory
code's group (factory_code[5:4]) as well as by the temperature code, and `make retune` picks
each group's row over the corners whose factory codes lie in it. The model puts ss, tt and
ff in groups 0, 1 and 3, and at 125 C it picks -2 for group 0 and -1 for groups 1 and 3.
The -40 C corrections are -2 in every group, as in attempt 1.

The trim bench was run at 125 C at every corner (extracted core, `signoff sim` of
2026-12-25).

| Corner | Group | Retuned code | 1.4 V (%) | 1.98 V (%) |
|---|---|---|---|---|
| tt | 1 | 26 | -0.99 | -0.89 |
| ss | 0 | 4 | -0.22 | -0.10 |
| ff | 3 | 60 | +0.32 | +0.05 |

Every point holds within 1%, but tt at 1.4 V holds by only 0.005%. The transistors favour
-2 for tt at 125 C (attempt 1), while the model picks -1 with a worst error of 0.43%, so
the model's drift at tt from 27 to 125 C is still about 0.5% short of the transistors'.
