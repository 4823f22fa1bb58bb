# Frequency loop in a limit cycle

## Symptom
With C_int of 10 pF the locked period wandered by 1% from one cycle to the next at tt
(osc bench, spread_pct 0.9 to 1.0), and the pattern never settled.

## Cause
The loop time constant is tau = C_int f / (K I_SC). With K near 8 MHz/V and I_SC near
1.7 uA, 10 pF gave 0.7 us, shorter than one period. A sampled loop whose correction per
period exceeds one period's worth, with the delay of the core's input filter and the OTA,
does not settle to a single period.

## Fix
C_int was raised to 30 pF, and later set to 20 pF once the V-to-I was degenerated (see
loop_speed.md), which holds tau at a few periods at every corner and under the
specification's 10 us.
