# k'-generator slow to start at ss

## Symptom
From a 10 us supply ramp at ss, -40 C, 1.4 V, the bias took 22 us to reach 95% of its
current, against 20 us for the bias_start row.

## Cause
In the zero-current state rb_bot sits about one threshold below vdd. The start-up sensor
MS3 has its source on rb_bot, so at ss and -40 C it never turns on, and the injector MS1
waits for leakage.

## Fix
A 50 fF MIM (CS) from vdd to the injector's gate kicks it during the supply ramp. The
bias then starts in 5.6 to 8.1 us over the corners. A stall that happens after the ramp,
with the supply already up, is still not detected at ss.
