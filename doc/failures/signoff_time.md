# Sign-off time of the oscillator's lock runs

Most of the oscillator's spec check is lock runs: transients of the whole oscillator, with
the extracted core, from a warm start to a locked frequency. The trim, supply, startup and
lock benches each begin with their own trim search at 27 C and 1.8 V, because no bench may
read another's result, and the range bench makes two lock runs for each of its 12 mismatch
samples at every corner.

## Symptom

The osc bench at tt took 150 s with the extracted core and the segmented trim DAC, against
56 s for the first cut (one thread, 2026-12-25). Every lock run of the trim, range, supply,
startup and lock benches grew alike, and a whole sign-off run spent 40 to 64 minutes in its
spec check on 8 cores (3826 s in the CI run of 2026-12-25), against the 30 minute aim.

A lock run of 40 us took 57 to 113 s on one thread, 77 s on average over the 21 runs of the
trim bench at the six points of tt. The trim search at 27 C and 1.8 V took 2 lock runs at
tt, 3 at ss and 5 at ff (`signoff sim` of the trim bench, extracted core, 2026-12-25), and
the trim bench took 230 s at tt, 284 s at ss and 552 s at ff for one point.

## Cause

Two changes added devices that ngspice evaluates at every time step. The resistor array is
now 123 unit strips, and each res_high_po strip is a subcircuit with two voltage-dependent
resistors and two capacitors, so the array went from 10 behavioural resistors to 164. The
segmented DAC added its switches and a static decoder (see the design note on the decoder's
cost).

Each run also spent much of its record on its own start:

- Released from its operating point, the relaxation core sat at its Schmitt trigger's
  balance point for about 1.3 us before its first edge. With no dump in that time the
  integrator ran vctrl up by about 0.1 V, and the loop needed 10 to 20 us to come back,
  which is what the 40 us record paid for.
- The mid-code run started every corner from vctrl = 0.83 V, and later runs started from
  the mid-code run's vctrl, up to 60 mV from their own lock at ss.
- The first code guess used the design's code 0 capacitance, 1249 fF, while the corners'
  runs fit 1278 fF at tt, 1176 fF at ss and 1372 fF at ff. The guess was one or two codes
  off at ss and ff, and each miss cost a run.
- With the step capped at 10 ns, some codes show a spurious period pattern of up to 1%
  (ff codes 32 and 61 at 27 C, tt code 27 at -40 C and 1.98 V). A spread above 0.05% made
  the run start again, which never cured it, and the mean of 20 periods still moved by up
  to 0.15% with the window.

## Fix

The lock runs use the KLU solver. A looser reltol of 1e-3 was tried and refused, because
the spread of a lock run rose to 0.19%. The osc and lock benches keep their 2 ns step: at
10 ns the drift figure read 0.0043% of numerical noise at ss, and after the lock bench's
trim step the spurious pattern never settled, so its time-constant fit failed.

Each lock run now works as follows:

- The relaxation core starts charging halfway up its ramp (initial conditions on ramp,
  swb, sch and osc), so its first dump comes a quarter period after release and vctrl
  starts at its mean.
- vctrl starts from a table of lock points for each process corner (vctrl at 1.00 MHz, 27 C
  and 1.8 V, with its change per MHz, per kelvin and per volt of supply), or from the last
  run, moved by the same coefficients. At 27 C and 1.8 V the warm start lands within 2 mV of
  the lock, and at the other points within 9 mV.
- The first code guess uses the corner's own code 0 capacitance. The search then takes two
  runs at every corner (the mid code and the predicted code) and a third only when the
  refit moves the code.
- The step is capped at 5 ns. For 18 us at 27 C this took 43.0 s at tt, 37.0 s at ss and
  36.3 s at ff, against 43.8, 31.6 and 40.8 s at 10 ns, with no period pattern, and at ff
  code 61 the frequency matched a 2 ns run within 0.002%.
- A run averages 8 periods after 10 us for the loop to settle, 20 us at 1 MHz. The supply
  bench's runs settle for 16 us, because its slope takes the difference of two runs. With
  no period pattern, 8 periods give the same mean as 12 within 0.01%, and a run of 20 us
  took 32 to 49 s.
- A run whose window halves differ by more than 0.05% is run again from the lock it
  reached, settling for 25 us. At ss, 125 C and 1.4 V the period creeps by 1% with a time
  constant of about 4.5 us even from the lock's own vctrl, and only the longer record
  settles it (see below).
- Only the three written vectors are saved.

Running the range bench's two codes in one ngspice session was not done. Parsing and the
operating point take 1.3 s of a 70 s run, so it would save under 2%.

## Lock runs of a whole sign-off run

The counts below are per sign-off run: the trim bench at 6 points of 3 corners, the range
bench for 12 samples at 3 corners, and the supply, startup and lock benches at 3 corners.
The times are the counts multiplied by the run times measured with `signoff sim` on one
thread (2026-12-25, extracted core), with the retries that those runs showed.

| Bench | Lock runs before | CPU before | Lock runs after | CPU after |
|---|---|---|---|---|
| trim | 86 | 6600 s | 70, with 12 retune runs | 2700 s |
| range | 90 | 6900 s | 72 | 2700 s |
| supply | 23 | 1800 s | 15 | 720 s |
| startup | 10, and 3 ramps of 80 us | 1200 s | 6, and 3 ramps | 650 s |
| lock | 10, and 3 steps of 60 us | 1200 s | 6, and 3 steps | 650 s |
| All | 225 | 17700 s | 175 | 7400 s |

The trim bench at the six points of tt took 1626 s before and 878 s after, with a retune
run at the four points away from 27 C. The oscillator's lock runs take 41% of the CPU time
of before. If the other benches of the spec check take about 3000 s, the whole check needs
half its former CPU time, and scaled from the measured 40 to 64 minutes it takes about 20
to 32 minutes. This is an estimate, not a sign-off run. The 30 minute aim is not met at the
top of that range, and the model bench (two lock runs at each corner) and its fault, which reruns it at
every corner, come on top. The range bench is now the largest share, and its 72 runs can
only get shorter, not fewer.

## Figures before and after

All figures are from `signoff sim` runs of 2026-12-25 on the extracted core, before on the
committed benches and after on the changed ones. The trim code and residual are at 27 C and
1.8 V. The startup and lock figures after come from runs whose trim search still averaged
12 periods. It found the same codes, and their long runs do not depend on it.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| trim code | 27 | 27 | 6 | 6 | 61 | 61 |
| error at the code (%) | -0.352 | -0.348 | -0.086 | -0.071 | -0.070 | -0.094 |
| trim_residual (%) | 0.429 | 0.430 | 0.458 | 0.454 | 0.408 | 0.407 |
| range headroom, no samples (%) | 25.563 | 25.573 | 5.666 | 5.682 | 1.690 | 1.690 |
| supply_sens (%/V) | 0.275 | 0.295 | 0.161 | 0.305 | 0.712 | 0.720 |
| startup t_settle (us) | 20.0 (CI) | 19.98 | 26.8 (CI) | 26.83 | 17.0 (CI) | 17.0 |
| fll_tau (us) | 1.76 | 1.74 | 3.79 | 3.77 | 1.05 | 1.02 |

The ss residual moved because code 5 is no longer measured: its step now comes from the
fit, as code 7's did before. At ff the error at the code moved by 0.02%, inside the spread
of the 10 ns runs of code 61 (0.99905 to 1.00008 MHz). At ss the range moved by 0.016%,
because code 63 at 0.597 MHz never settled in 40 us before (a spread of 2.6% on its second
run), and at tt by 0.01%, with code 0 reading 1.25573 MHz against 1.25563 MHz.

The supply bench's runs before carried the 10 ns pattern. At tt the 1.98 V run read
0.99686 MHz at 10 ns and 0.99704 MHz at 5 ns, and a 2 ns run read 0.99706 MHz, so the
steeper segment is now 1.8 to 1.98 V. At ss (-40 C, code 6) the bench before read 0.98839,
0.98903 and 0.98916 MHz at 1.4, 1.8 and 1.98 V, the last two with a spread of about 1%. At
5 ns it reads 0.98838, 0.98843 and 0.98897 MHz, and 2 ns runs read 0.98850 MHz at 1.8 V and
0.98902 MHz at 1.98 V, so the sensitivity at ss is 0.29 to 0.31 %/V, and the 0.16 %/V of
before was the pattern's. At ff the runs before were clean, and the figure moved by
0.01 %/V.

The error after trim at the six points of tt:

| Point | Before (%) | After (%) |
|---|---|---|
| -40 C, 1.4 V | -1.986 | -1.980 |
| -40 C, 1.98 V | -1.812 | -1.787 |
| 27 C, 1.4 V | -0.462 | -0.448 |
| 27 C, 1.98 V | -0.314 | -0.296 |
| 125 C, 1.4 V | -1.842 | -1.832 |
| 125 C, 1.98 V | -1.731 | -1.729 |

Both points at 1.98 V ran into the 10 ns pattern before (a spread of 1.2% at -40 C, and a
second run at 27 C), and at 125 C and 1.4 V the run before was repeated with a spread of
0.07%. At 27 C and 1.4 V the loop settles slowly even from a warm start within 1 mV: the
run after drifted by 0.012% over its window, and the supply bench's longer run at that point
read 0.99541 MHz, -0.459%.

At ss, 125 C and 1.4 V, the worst point of ss, the bench before read 0.97901 MHz (-2.099%)
from its 40 us record. With 8 periods after 10 us the run after read 0.97846 MHz with a
drift of 0.064%, and its rerun, settled for 25 us, read 0.97916 MHz (-2.084%) with a drift
of 0.003%. The rerun makes this point cost as much as before (292 s against 285 s). A 20 us
run from the lock's own vctrl (0.8389 V) shows why: the mean of vctrl over the first period
is already 0.8421 V, and it decays to 0.8392 V by 19 us, while vx, vref, the OTA's first
stage and the bias stay within 0.2 mV. The first dump there comes late enough for the
integrator to run 3 mV away, and the loop is slow at this point. Starting the ramp at 0.6
vdd instead of 0.525 vdd turned the kick to -1.3 mV there but to -3.4 mV at tt, 27 C and 1.8
V (from +1.4 mV), so a start near 0.56 vdd might cut it to a third at both. It is not taken,
because it was not run at every point.

## Result
The CI run of 2026-12-25 on a clean clone (8 cores) took 1783 s from setup to the last
configuration. signoff reported 1248 s for the oscillator's spec check, which now also holds
the model bench, and 516 s for its three faults. That is within the 30 minute aim, with no
row dropped.

## CI time after the wider array and trim DAC (2026-12-26)

### Symptom
The CI run that landed the every-die work took 6036 s from setup to the end, against 1662 s
for 956a336, and its CPU time was not on record. A lock run of 18 us (range bench, code 0,
tt, sample 9, extracted core) took 60 s alone on one core, against the 43 s above.

### Cause
Not the wider array or the DAC's wire loads: `signoff sim` of the range bench at tt with
no samples (two lock runs) took 123 s on 956a336 and 126 s on the new cells, side by side on
the same machine. The machine itself runs slower than on 2026-12-25, and runs side by side
slow each other down: a 4 us lock run took 13.2 s of CPU alone, 16.3 s with two runs at a
time, 20.8 s with four and 29.4 s with eight. The CPU time that CI prints therefore grows
with the runs that it starts side by side, not only with the work.

Looser step control was tried on the same run and refused, since the period pattern that
the 5 ns cap removed came back:

| Options added (18 us, code 0) | CPU time, side by side | f (MHz) | spread |
|---|---|---|---|
| none | 107 s | 1.25166 | 0.019% |
| trtol=14 | 100 s | 1.25160 | 0.022% |
| trtol=28 | 85 s | 1.25157 | 0.857% |
| chgtol=1e-13 | 81 s | 1.25267 | 0.232% |
| method=trap in place of gear | 60 s alone | 1.25170 | 0.045% |

### Fix
- A lock run averages 4 periods, not 8, and holds two more to spare (a fifth to spare, 0.8
  of a period, let the window start inside the settling time and forced a second run). Cut
  to 10 us and 4 periods, the 132 trim and range records of the sign-off run of c96f5e8
  read within 0.02% rms of their 8-period figures, 0.15% at worst at ss and 1.4 V. A run
  at 1 MHz is now 16 us long, against 20 us.
- The trim bench trims each corner once. Its six points used to run the same search at
  27 C and 1.8 V six times; now the first point to start runs it and leaves its record in
  the bench's folder, keyed by the corner, the netlist and the header less its temperature
  and supply, and the other points read it (tests factory-1 to factory-5). The trim bench
  takes 2 or 3 search runs and 10 point and retune runs at each corner, against 12 to 18
  and 10.
- CI runs at most four simulations at a time.

`signoff sim` of the trim bench after the change (2026-12-26, extracted core):

| Corner | trim_residual | freq, worst | retune, worst | Lock runs | Runs made again |
|---|---|---|---|---|---|
| ss | 0.457% | -2.185% (125 C, 1.4 V) | -0.296% (-40 C, 1.98 V) | 13 | 3 (1.4 V at 27 and 125 C, 1.98 V at 125 C) |
| ff | 0.435% | -1.339% (-40 C, 1.4 V) | +0.689% (-40 C, 1.98 V) | 12 | 0 |

The CI run of c96f5e8 read trim_residual 0.46% at ss and 0.44% at ff, and freq -2.19% at
ss, 125 C, 1.4 V. The ss run above was made before the two periods to spare, with a fifth.

### Result
The CI run of 2026-12-26 on a clean clone of 69a4ecd (8 cores, four simulations at a time)
took 6163 s and 327.6 core-minutes of CPU, against the 180 core-minutes that CI may spend,
so the cut is not enough. signoff reported 4703 s for the oscillator's spec check and
1212 s for its three faults. The benches' own folders give this share of the spec check,
as the sum of each run folder's time from its first file to its last (the trim bench's
figure holds the time that its points waited for the factory trim):

| Bench | Runs | Minutes |
|---|---|---|
| range | 36 (72 lock runs) | 100 |
| trim | 18 (37 lock runs) | 63 |
| supply | 3 | 28 |
| lock | 3 | 26 |
| startup | 3 | 25 |
| osc | 3 | 24 |
| model | 3 | 17 |
| jitter | 3 | 14 |
| cs | 39 | 7 |

The trim bench made 37 lock runs, against 72 or more before, and the range bench made none
of its runs twice. The fault that reruns the model bench at every corner (divider_miscount) took most of
the faults' 1212 s, one corner after another. Lock runs now settle by the corner's loop
time constant, 8 us at tt, 10 us at ss and 7 us at ff (doc/attempts/ci_time_1.md), which
shortens the records by about a tenth. Two ways remain untried: the range bench's two
codes of a sample from one warm start that carries the sample's own offset, and a cheaper
row for the divider fault. The CPU time is listed in
signoff/pending as ci_cpu.

With the settling by corner and the non-overlap generator's own configuration added, the CI
run of 2026-12-26 on a clean clone of 9704ca7 took 6249 s and 324.5 core-minutes.
