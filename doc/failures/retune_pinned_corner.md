# Retune table stuck at zero with a corner at the end of the trim range

## Symptom
The first generated retune table held 0 in fifteen of its sixteen bins, although tt and ss
drift by more than 1% at both ends of the temperature range in the model.

## Cause
With the model's provisional parameters the ff corner trims to code 63 and still runs
1.8% fast at 27 C. A positive correction leaves ff at code 63 and a negative one makes it
faster, so ff set the worst error of every correction at or above zero, and the tie went to
the smallest correction.

## Fix
The generator breaks a tie on the worst error with the next worst error, so the other
corners choose among the corrections that leave the pinned corner alone. With the
provisional parameters the table is still zero in every bin but 125 C, because wherever a
correction would help tt and ss, it pushes ff's error above theirs. The table can only
improve once the model's ff corner trims inside the range, as the transistor-level trim
search of the first cut did (ff at code 59).

## Later
With the model's next parameters (commit 9ce7952, still provisional) ff still trims to code
63 but runs only +0.10% fast at 27 C. The table then takes -1 or -2 at both ends of the
range, and every corner holds within 1% (make retune, 2026-12-25: worst -0.69% at tt,
-0.57% at ss and +0.83% at ff, model).
