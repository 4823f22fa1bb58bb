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
Not fixed. One step less at 125 C was tried on transistors and moved the miss to ss
(-1.19% at 1.4 V), as the spread predicts (doc/attempts/retune_2.md). The row stays on the
pending list with its best figure. A table indexed by the
temperature code and by the factory code's segment (which tells the fast corner from the
slow one) would remove the spread, and a model bench that measures the OTA and C_S at the
trim point as well as at the corner would predict it.
