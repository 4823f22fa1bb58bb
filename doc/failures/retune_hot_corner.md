# Temperature retune one step too far at the fast corner, 125 C

## Symptom
The retune table holds every corner within 1% from -40 to 125 C in the model, but on
transistors the retuned code gave +1.08% at ff, 125 C and 1.4 V (code 59, trim bench on the
extracted core, 2026-12-25). The other eleven retuned points lay between -0.26% and +0.84%.

## Cause
The factory trim alone errs at 125 C by -1.83% at tt, -2.08% at ss and only -0.52% at ff
(1.4 V) on transistors. The table is indexed by the temperature code alone, so one
correction serves all three corners, and a code step moves the frequency by about 0.85%.
With that step and a spread of 1.56% no correction puts all three inside 1%: two codes
leave ff at +1.08%, and one leaves ss at about -1.2%.

The model chose two codes because it saw a smaller spread. Its parameters are measured at
each corner's own temperature, and only the resistors are measured over temperature, so
the drift of the OTA, the dump response and the leakage between 27 C and the corner's
temperature is missing. Against the transistors the model's drift from 27 C is off by 0.4
to 0.6% at the hot and cold ends.

## Fix
One step less at 125 C was tried on transistors and moved the miss to ss (-1.19% at 1.4 V),
as the spread predicts (doc/attempts/retune_2.md). The table is now indexed by the factory
code's group as well as by the temperature code, so each corner's group gets its own row,
and the model bench is run at -40, 27 and 125 C for the records, so the model's blocks drift
with temperature. The regenerated table gives -0.26 to +0.32% at -40 and 125 C on
transistors at every corner (doc/attempts/retune_3.md).

The model still misses a drift at the fast corner's high codes. At ff, 125 C and 1.98 V it
reads 0.49% below the transistors at code 61, against 0.02% above at code 40 (model bench
on a scratch copy with codes 61 and 40, 2026-12-25), so its drift from 27 to 125 C at the
factory code 61 is -1.20% against -0.71% on transistors. The group's pick at 125 C (-1) is
the one the transistors need, but with 0.35% of margin in the model rather than the 0.5% of
a step. The cause of the high codes' lead at ff is not found.

## Later
The array and the trim DAC changed on 2026-12-26, and `make retune` on the new model records
moved group 3 to -2 at 114 and 125 C. On transistors the retuned code 58 then read +1.47% at
ff, 125 C and 1.4 V, and +1.21% at 1.98 V, while the factory code 60 read only -0.24% and
-0.51% (trim bench, extracted core, clean-clone CI run of c96f5e8). The model reads the hot
drift at the high codes about 1.2% too low there, which is the same gap as at code 61
before, grown with the wider units. The cause is not found; the model agrees within 0.4% at
codes 24 and 40 at the same corner. The table of 2026-12-25, with -1 for group 3 at 125 C,
is kept until the model follows the high codes at ff, 125 C.
With the kept table, ff at 125 C takes code 59 and reads +0.56% at 1.4 V and +0.31% at
1.98 V (trim bench at ff, `signoff sim`, 2026-12-26).
