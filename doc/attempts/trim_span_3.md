# Trim DAC span, attempt 3: equal units at the step limit

This is the committed design. The segment units were sized as in attempt 1, from the C_S
bench's effective values at each corner, for a largest step of 0.994% at ss without
mismatch, which leaves the 0.004% that mismatch added in attempt 1. Units are 2.400 to
3.125 um, extension units 2.480 to 3.110 um, and the fixed plate is 22.435 um in each half.
The estimated wire loads are those of attempt 1.

C_S bench, schematic medro_sc, 12 mismatch samples at each corner, 2026-12-26. C(0), C(32)
and C(63) are half A without mismatch; the ratios and steps are the worst of both halves
and every sample.

| Corner | C(0) (fF) | C(32) (fF) | C(63) (fF) | C(32)/C(0) | C(63)/C(32) | Largest step (%) | Smallest step (%) | Leakage (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1242.9 | 1646.2 | 2184.0 | 1.3242 | 1.3265 | 0.952 | 0.835 | 0.034 |
| ss | 1370.8 | 1865.2 | 2513.7 | 1.3604 | 1.3473 | 0.998 | 0.931 | 0.026 |
| ff | 1120.7 | 1444.9 | 1885.6 | 1.2891 | 1.3047 | 0.907 | 0.741 | 0.79 |

M, the product of C(32)/C(0) at ss and C(63)/C(32) at ff, is 1.775. Every step stays at or
under 1.0% (0.998% at ss), cs_step_min and cs_leak hold, and cs_span reads 1.682 at ff and
cs_step_max 0.998% at ss, so both stay unmet.

At the trim point (27 C, 1.8 V) the largest step at ss is 0.991% without mismatch. The trim
bench at 27 C and 1.8 V (extracted core, schematic medro_sc, 2026-12-26) chooses codes 27, 7
and 59 at tt, ss and ff, with residuals of 0.445%, 0.483% and 0.437%, so trim_residual holds
with 0.017% to spare at ss. With the committed retune table the same bench reads +0.32% at
ss, -40 C, 1.4 V (code 6) and +0.42% at ff, 125 C, 1.4 V (code 58) after the retune. The
other points of the trim and retune rows were not run.

## What the passives need
The corner frequencies at code 32 that the passives give (0.786 F at ss and 1.392 F at ff
once the poly CD is cancelled) were found with the network of 2026-12-25. The wire loads are
not MIM, so C(32) now moves less with the cap corner: 1.1330 and 0.8777 times its tt value
at ss and ff, against 1.1394 and 0.8715 before. By 1/C_S those frequencies become about
0.790 F and 1.382 F (estimate from the C_S bench, not run on the osc bench), a ratio of
1.749, so the range needs M of at least 1.749 (1 + 3 sigma)^2.

| Frequency sigma | M needed | M reached | Shortfall |
|---|---|---|---|
| 0.55% | 1.806 | 1.775 | 1.7% |
| 0.40% | 1.791 | 1.775 | 0.9% |

With sigma at 0.4% the slow corner needs F of at least 0.941 MHz and the fast corner F of at
most 0.933 MHz, and at F = 0.95 MHz, the floor of the window that code 100000 may be
re-centred in, C(63)/C(32) at ff falls 1.8% short of the 1.329 needed. With every step at or
under 1.0% over the samples, the six-bit DAC cannot cover the passives' spread. A coarse
range on a seventh trim input would be needed for that.

## Oscillator with this network
The osc bench at tt (extracted core, schematic medro_sc, 2026-12-26) locks code 100000 at
0.9555 MHz with a drift of 0.0002% and a spread of 0.010%. With the fixed plates cut to
22.035 um, 35.8 fF less at tt, the same bench read 0.9765 MHz (scratch netlist, not
committed). At tt f at code 32 therefore rises by 0.061% (0.59 kHz) for every femtofarad
taken off the fixed plate, as 1/C(32) predicts, and 0.01 um of the plate's side is 0.90 fF.
Re-centring code 100000 on 1.00 MHz would take about 75 fF off each plate, a side of
about 21.59 um.

The range bench without mismatch samples (extracted core, schematic medro_sc, 2026-12-26)
gives a headroom of 7.30% at ss (code 0 at 1.073 MHz) and 3.37% at ff (code 63 at 0.966
MHz). These corners still hold the poly CD shift of today's kit.

## Shielded switched plates (not committed)
A metal 2 shield under each unit, tied to its sampling node, would turn most of the switched
plate's load into capacitance across the unit. As an estimate, each unit kept 0.26 fF to vss
and gained 1.6 fF across its plates (12 um of the metal 3 plate's edge over metal 2 at 0.070
fF/um and 9 um2 at 0.086 fF/um2), and each sampling node gained 47 fF of shield. With the
units re-sized to a largest step of 0.992% at ss, the C_S bench without samples (schematic,
scratch netlist, 2026-12-26) read M of 1.789, and C(32) at ss and ff moved to 1.1259 and
0.8843 of its tt value, which by 1/C_S lowers the need to 1.766 at a sigma of 0.40% and
1.781 at 0.55%. Note that most of the gain comes from metal capacitance, which the kit's
corners hold constant, so an extraction of the drawn network would have to confirm it. Even
so, at F = 0.95 MHz the fast corner would still need C(63)/C(32) of 1.319 at a sigma of
0.40% against 1.313 reached.