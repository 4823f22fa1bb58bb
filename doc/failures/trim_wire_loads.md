# Trim span lost to the estimated wire loads

## Symptom
With estimated wire loads added to medro_sc and the units left at the sizes of 2026-12-25,
the C_S bench (schematic, nominal, 2026-12-26) read the following.

| Figure | Without wire loads | With wire loads |
|---|---|---|
| C(32)/C(0) at ss | 1.348 | 1.301 |
| C(63)/C(32) at ff | 1.291 | 1.255 |
| Product M of the two | 1.740 | 1.633 |
| C(32) at tt (fF) | 1646.7 | 1745.0 |

By 1/C_S alone, code 100000 would have moved from 0.955 to about 0.90 MHz at tt (estimate,
not run on the osc bench).

## Cause
The wiring of a sampling node adds to every code alike, like a larger fixed plate. The load
on a unit's switched plate counts only while the unit is idle, because a selected unit holds
that plate at vss. It therefore shrinks every unit's effective share, from 1.26 to 2.11 fF
below its MIM at tt, and adds 63 such loads to C(0) and none to C(63).

## Fix
The units were re-sized from the measured effective values, the measured offset went into
the generator's switchOffset, and the fixed plate was cut from 23.845 to 22.435 um to bring
C(32) back. The trim span attempts record the figures.
