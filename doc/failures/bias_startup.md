# k'-generator slow to start at ss

## Symptom
From a 10 us supply ramp at ss, -40 C, 1.4 V, the bias took 22 us to reach 95% of its
current, against 20 us for the bias_start row.

## Cause
In the zero-current state rb_bot sits about one threshold below vdd. The start-up sensor
of the first cut had its source on rb_bot, so at ss and -40 C it never turned on, and the
injector waited for leakage.

## Fix
A 50 fF MIM from vdd to the injector's gate first kicked it during the supply ramp, which
started the bias in 5.6 to 8.1 us over the corners but left a stall with the supply up
undetected. That kick has been replaced by the rail-referenced sensor described in
"k'-generator stalls with the supply up". Its sense node rises with the supply through
the PMOS stack, so the ramp starts the bias without a capacitor: bias_start is 7.07 us at
tt, 9.63 us at ss and 8.41 us at ff (bias testbench, schematic, 2026-12-25).
