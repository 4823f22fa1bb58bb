# Sign-off time after the strip array and the segmented DAC

## Symptom
The osc bench at tt took 150 s with the extracted core and the segmented trim DAC, against
56 s for the first cut (one thread, 2026-12-25). Every lock run of the trim, range, supply,
startup and lock benches grew alike, and a whole sign-off run took far longer than its
30 minute aim.

## Cause
Two changes added devices that ngspice evaluates at every time step. The resistor array is
now 123 unit strips, and each res_high_po strip is a subcircuit with two voltage-dependent
resistors and two capacitors, so the array went from 10 behavioural resistors to 164. The
segmented DAC added its switches and a static decoder (see the design note on the decoder's
cost).

## Fix
The lock runs use the KLU solver and cap their time step at 10 ns instead of 2 ns. At tt
the larger step moved the locked frequency by 0.005%, the spread of 20 periods from 0.004%
to 0.011% and the drift figure from 0.00002% to 0.0003%, all far inside their rows, and cut
the run time by a quarter. A looser reltol of 1e-3 was tried and refused, because the
spread rose to 0.19% at reltol 1e-3 alone and to 1.3% with the larger step. The osc and
lock benches keep the 2 ns step. The drift figure compares two windows of one record to
0.005%, and at 10 ns it read 0.0043% at ss against 0.0002% at 2 ns. After the lock bench's
trim step to code 31 at tt, the 10 ns step left a spurious period pattern of 0.7% that
never settled, so the time-constant fit failed, while at 2 ns the spread was 0.002% and
tau 1.76 us. The mean period of the two runs differed by 0.05% (extracted core,
2026-12-25). The trim, range, supply and startup benches keep 10 ns, because they use only
mean frequencies or a 2% settling band. The same spurious pattern shows in some of their
lock runs (a spread of 0.9% at code 61 at the ff trim point), so a run's spread there is no
measure of its lock, and each such run is repeated once from where it ended, which costs
time.
The sign-off run is still longer than its aim. The next savings are the trim search's first
warm start, which is the same for every process corner today, so the fast corner's first
lock run often needs a second attempt, and shorter records where the loop has settled.
