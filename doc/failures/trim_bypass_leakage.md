# Trim bypass leakage during precharge at ff, 125 C

## Symptom
With a pfet_01v8_lvt of W/L 0.42/0.35 as each unit's bypass, the C_S bench at ff read
1.51 pF at code 63 with the sampling node held at vdd, against 1.85 pF at vx, and the probe
on the node drew 46 uA.

## Cause
A selected unit's bypass has its gate and its source at vdd while the half precharges, and
its drain on the grounded bottom plate. At 125 C the short lvt channel conducts 0.7 uA at
Vgs = 0 through drain-induced barrier lowering, which lifts every bottom plate by 34 mV and
draws tens of microamps from vdd. Lengthening the lvt device to L=1 cut the current to
9 nA, but its channel then put 3.6 fF on the sampling node for each idle unit, so the
parasitic swamped the steps and moved by a third between corners.

## Fix
The bypass is a standard pfet_01v8 of W/L 0.42/0.15. It leaks 15 nA at Vgs = 0 at ff,
125 C, and with its gate at vss it still conducts 40 nA at 10 mV at ss, -40 C, 1.4 V, where
the sampling node sits at 0.98 V, so an idle bottom plate follows its top plate within
nanoseconds. Note that pfet_01v8_lvt has no model below L=0.35.
