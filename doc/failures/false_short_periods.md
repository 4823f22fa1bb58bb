# False short periods from the time step

## Symptom
The locked period at tt stayed at 1.0296 us for several cycles and then dropped to
1.0201 us every eight to ten periods.

## Cause
The transient ran with a 10 ns maximum step. The ramp crosses the Schmitt trigger's
threshold slowly, and a long step across that crossing fires the trigger early. A rerun
with a 2 ns maximum step showed no short period at all.

## Fix
Every oscillator transient runs with a 2 ns maximum step.
