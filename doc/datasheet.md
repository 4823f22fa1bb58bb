# MEDRO 1.00 MHz frequency-locked RC oscillator

MEDRO is a 1.00 MHz clock for the sleep and wake-up timer of a duty-cycled radio in SKY130.
It needs no crystal and no external part. You trim it once at 27 C and 1.8 V with a 6-bit
code, and it then holds its frequency from 1.4 to 1.98 V and from -40 to 125 C. A small
trim register, medro_trim, can retune the code in the field from a temperature code that
the radio supplies.

A switched-capacitor resistor is balanced against two poly resistors by an integrating
OTA, and the OTA steers a current-controlled relaxation core. Locked, the frequency is

    f = (I_H - I_G) / (C_S (1 - a) vdd),   I_H = a vdd / R_H,   I_G = (1 - a) vdd / R_G

with a = 0.70 set by a resistor divider. vdd cancels, so the frequency depends on two poly
resistors and the sampling capacitor C_S, which the trim code selects. The two resistor
types have different positive temperature coefficients, and their difference current
cancels the first-order drift.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.4 to 1.98 V |
| vss | supply | ground |
| trim5 to trim0 | input | trim code, CMOS levels from vdd. A higher code lowers the frequency |
| clk_out | output | 1.00 MHz clock, about 53% duty, into up to 1 pF |

The oscillator is the SPICE subcircuit `medro_osc` in `spice/medro_osc.spice`. Its core
(bias, OTA and resistor array) is drawn, and the other cells are schematics.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.40 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Load on clk_out | | | 1 | pF |
| Supply ramp from zero (start-up row) | | 10 | | us |
| Trim point | | 27 C, 1.8 V | | |

## Trimming

Measure clk_out at 27 C and 1.8 V and choose the code nearest 1.00 MHz. Code 100000 locks
near 0.953 MHz at typical, and each code step moves the frequency by 0.74 to 1.0%, so a
search from code 100000 needs two or three measurements. The code is monotonic by design.

### Dies that the trim covers

The kit's passive corners move resistors and capacitors together, and its transistor
corner also moves the poly CD, which shifts the locked frequency by about +3.4% at ss and
-3.3% at ff transistors with the passives held. The trim range covers the dies in the table
at 27 C and 1.8 V, with its headroom on the narrower side of 1.00 MHz. The locked corners
take the mean less 3 sigma of 12 mismatch samples (trim_range), and the other dies the
nominal sample, which must leave the 1.7% that 3 sigma needs.

| Die | Transistors | Passives | Headroom (%) | Covered | Figure's run |
|---|---|---|---|---|---|
| ss corner | ss | high | trim_range in Results | yes, row trim_range | CI run, mean less 3 sigma |
| ff corner | ff | low | trim_range in Results | yes, row trim_range | CI run, mean less 3 sigma |
| tt with high passives | tt | high | 2.25 | yes, row die_range | `make crossings`, nominal |
| tt with low passives | tt | low | -1.26 | no | `make crossings`, nominal |
| ff with high passives | ff | high | -1.14 | no | `make crossings`, nominal |
| ss with low passives | ss | low | -4.77 | no | `make crossings`, nominal |

The crossings runs are from 2026-12-26, on the extracted core with the other cells
schematic. Before the array's R_H and R_G were widened the same dies read +0.91, -3.29,
-3.84 and -8.27%.

Dies with low passives and typical or slow transistors, and dies with high passives and
fast transistors, lie outside the range by up to 4.3%. The passives alone spread the
frequency at code 100000 by 1.75:1, and a 6-bit DAC whose every step stays at or under
1.0%, so that the trim residual stays within 0.5%, spans about 1.775:1 from the slow to the
fast corner, which leaves no room for the CD shift and 3 sigma of mismatch on every die.
Such a die trims to code 0 or 63 and keeps the error that the table gives.

## Trim register medro_trim

medro_trim (`rtl/medro_trim.sv`) is clocked by clk_out. It passes the factory code to the
trim pins, and with the retune enabled it adds the signed correction that a 64-entry table
gives for the factory code's group and the radio's temperature code, clamped to 0 to 63.
The group is factory_code[5:4], so codes 0 to 15, 16 to 31, 32 to 47 and 48 to 63 each have
a row of their own, and the temperature code n stands for -40 + 11 n C. The correction is
always added to the factory code, never to the register's own last output, so a change of
temperature code never walks the trim.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_out | input | 1 | oscillator output; every flop runs on its rising edge |
| rst_n | input | 1 | asynchronous active-low reset; while it is low, trim equals factory_code |
| factory_code | input | 6 | factory trim from the non-volatile store, static after power-up; bits 5 and 4 select the table's group |
| temp_code | input | 4 | temperature code from the radio, synchronised inside |
| retune_en | input | 1 | retune enable, synchronised inside; low gives trim equal to factory_code |
| trim | output | 6 | to trim5 to trim0 of the oscillator |

| Register | Bits | Function |
|---|---|---|
| reset_sync | 2 | reset synchroniser, set at once by rst_n and released on a clock edge |
| temp_meta, temp_sync | 4 + 4 | two-flop synchroniser of temp_code |
| temp_last | 4 | last synchronised code, which selects the entry within the group's row |
| enable_sync | 2 | synchroniser of retune_en |
| trim_q | 6 | clamp(factory_code + table[factory_code[5:4]][temp_last], 0, 63) |
| running | 1 | cleared by reset, selects factory_code until trim_q has been loaded |

A new temperature code reaches the trim pins on the fourth rising edge of clk_out, and
only after it has been the same on two edges, so a code caught while it changes never
reaches the pins. A change of retune_en takes effect on the third edge. While rst_n is low
and until the first edge after its release, the pins follow factory_code. The table is the
parameter CORRECTIONS (64 signed 6-bit entries, the entry of group g and temperature code n
in bits 6(16g + n) + 5 to 6(16g + n)), whose default is generated from the model by
`scripts/retune_table.tcl` into `rtl/medro_retune_table.svh`.

The register has 23 flops and 160 cells (30 of them tap cells and 37 timing-repair buffers)
and occupies 1,529 um2, 63% of the core of a 60 um by 60 um block on sky130hd. The stock
OpenROAD flow (`flow/run.sh`, `make flow`) routes it with no violation. The clock is
constrained at 100 ns, ten times faster than clk_out, and with a 5% derate the worst setup
slack is 55.4 ns and the worst hold slack 0.49 ns over the slow (-40 C, 1.40 V) and fast
corners (flow bench in the CI run of 2026-12-26 on a clean clone of 69a4ecd). The flow's own
LVS step fails as installed and is not run.

## Temperature retune

With retune_en high and the radio's temperature code in bin n (the nearest of -40 + 11 n C),
the entry of the factory code's group for that bin is added to the factory code. The
table is generated from the model's frequency against temperature, and `doc/retune.md`
lists all 64 entries. Groups 0, 1 and 3 hold the factory codes of ss, tt and ff (6, 27 and
61 in the model), and each of their rows is picked over its own corner. Group 2 holds no
corner's factory code, so its row is picked over tt and ff together. The ends of the range
need the largest corrections:

| Group | Corner | -40 C | -29 to -18 C | 92 C | 103 to 114 C | 125 C |
|---|---|---|---|---|---|---|
| 0 | ss | -1 | 0 | -1 | -1 | -2 |
| 1 | tt | -2 | -1 | -1 | -1 | -2 |
| 2 | tt and ff | -2 | -1 | -1 | -1 | -2 |
| 3 | ff | -2 | -1 | 0 | -1 | -1 |

This table was generated by `make retune` on 2026-12-25, from the model's records of the
design before the array and the trim DAC changed. Generated again from the new records, it
moves group 3 to -2 at 114 and 125 C, and the transistors reject that: at ff, 125 C the
retuned code 58 read +1.47% at 1.4 V and +1.21% at 1.98 V, against -0.24% and -0.51% at the
factory code 60 (trim bench, extracted core, the clean-clone CI run of c96f5e8 on
2026-12-26). The model reads the drift at the high codes at ff, 125 C about 1.2% too low
(design failure note on the retune at the hot fast corner), so the earlier table stays. In
that run the retuned codes of the other corners and ends read -0.36 to +0.69%. The row
retune holds the error to 1% at -40 and 125 C. With this table ff at 125 C takes code 59
and reads +0.56% at 1.4 V and +0.31% at 1.98 V (trim bench, extracted core, `signoff sim`
at ff, 2026-12-26).

## Error budget

The frequency error over temperature and supply after the trim at 27 C and 1.8 V is set
mostly by the resistor pair. Its difference current cancels the first-order TC of the two
poly types, but their TC2 terms leave a curvature of -1.6 to -1.7% at the ends of the
temperature range. The table takes each block out of the model in turn, with each corner's
parameters measured by the model bench from block runs at -40, 27 and 125 C (`tclsh
scripts/budget.tcl`, 2026-12-26, model). Each entry is the worst error from the trim point
over -40, 27 and 125 C at 1.4 and 1.98 V. Block drift is the change when C_S, the OTA's
offset and dump response and the core are held at their 27 C values. The next three
columns take the offset, the dump response and the comparator delay out in turn.

| Corner | Factory code | All (%) | Resistor pair alone (%) | Block drift (%) | OTA offset (%) | Dump response (%) | Comparator delay (%) |
|---|---|---|---|---|---|---|---|
| tt | 27 | -1.50 | -1.54 | +0.01 | -0.01 | -0.03 | +0.00 |
| ss | 6 | -1.95 | -1.73 | -0.25 | +0.00 | +0.00 | +0.00 |
| ff | 61 | -1.46 | -1.54 | +0.06 | -0.02 | +0.06 | +0.00 |

The comparator delay drops out because the loop sets the frequency from the switched
capacitor, not from the ramp. The blocks' drift matters only at ss, where it adds -0.25%. The
other terms come from transistor runs:

| Term | Source | tt | ss | ff |
|---|---|---|---|---|
| Trim residual, bound at the factory code (%) | trim bench, 27 C, 1.8 V | 0.44 | 0.46 | 0.43 |
| Supply, 0.4 V at the steeper slope (%) | supply bench, 0.28, 0.32 and 0.78 %/V | 0.11 | 0.13 | 0.31 |
| Sampling node leakage against the SC current (%) | cs bench leak_na, 125 C at ff | 0.00 | 0.00 | 0.08 |
| Model against transistors, same code (%) | model bench agree_pct in the CI run of 2026-12-26 | 0.36 | 0.60 | 0.40 |

| Corner | All + residual + supply + leakage (%) | Measured worst freq error (%) | Where |
|---|---|---|---|
| tt | 2.05 | -1.94 | -40 C, 1.4 V |
| ss | 2.54 | -2.27 | 125 C, 1.4 V |
| ff | 2.28 | -1.34 | -40 C, 1.4 V |

The measured worst case (trim bench on the extracted core, CI run of 2026-12-26) lies inside
the budget at every corner and inside the 3% row. The same terms are why the 1% stretch row
is missed without the retune. Note that the budget takes the residual as its bound, while a
given die keeps only its error at its code. The model's drift from 27 C at the factory code
lies within 0.1% of the transistors' at tt and ss, but at ff it reads -1.20% at 125 C
against -0.71% on transistors, because the model runs low at the high codes there (see the
design failure note on the retune at the hot fast corner).

## Plots

![Frequency error against temperature](plots/freq_temp.png)

The model's frequency against temperature at each corner's factory code and own supply,
with the factory trim alone and with the retune (`doc/records/retune_*.csv`, `make
retune`). The dotted lines are the 1% stretch limit.

![OTA loop gain and phase](plots/ota_loop.png)

The OTA's loop gain as a unity-gain buffer with its real load at the corner with the least
phase margin, from the ota_pm bench on the extracted core. The dotted line on the phase is
-125 degrees, the 55 degree margin of the row.

![Start-up](plots/startup.png)

The frequency of each period after a 10 us supply ramp from zero at tt, from the startup
bench on the extracted core. The dotted lines are the 2% band of the row.

`make plots` reruns both benches into `build/plots/` and redraws the three pictures with
`scripts/plots.tcl`.

## Drawn core

The k'-generator, the OTA and the resistor array are drawn in Magic by
`layout/medro_core.tcl` from the kit's own device generators. Each is clean in Magic's and
KLayout's DRC and matches in netgen LVS, and every bench simulates its extracted netlist
(capacitance only). The other cells are schematics with estimated wire loads.

| Cell | Area (um2) | Wiring (fF) | Own row at tt, ss, ff |
|---|---|---|---|
| medro_bias | 3,778 | 336 | bias_cell_start 6.06, 8.53, 5.50 us (at most 20) |
| medro_ota | 7,383 | 340 | ota_buffer_pm at least 62.3 deg (at least 55) |
| medro_rarray | 86,840 | 800 | rarray_vref 0.700 (0.693 to 0.707) |

These figures are from the CI run of 2026-12-26 on a clean clone of 69a4ecd (SIGNOFF PASS
for each cell's own configuration, with Magic and KLayout DRC clean and netgen LVS
matched). The
wiring of the array is the sum of its extracted capacitors.

The non-overlap generator is also drawn, by `layout/medro_nonovl.tcl`, and signed off alone
by `signoff/medro_nonovl.toml`: 989 um2, 69 fF of wiring, and a dead time between phi1 and
phi2 of 6.75, 14.13 and 5.50 ns at tt, ss and ff on the extracted cell (at least 3 ns;
`signoff run` of 2026-12-26, SIGNOFF PASS). The oscillator's rows below still simulate its
schematic.

![Drawn core](medro_core.png)

## Results

Every row of the sign-off configuration at each corner is listed below. The extracted core
means that the bias, the OTA and the resistor array are simulated from their drawn layout
(capacitance only), and the other cells from their schematics with estimated wire loads.
freq, freq_tight, trim_residual and retune take the worst of -40, 27 and 125 C at 1.4 and
1.98 V, each corner trimmed once at 27 C and 1.8 V. The rows with mismatch samples give the
worst sample, except trim_range, whose row takes the mean less 3 sigma of 12 samples.

<!-- Generated by scripts/results_table.tcl from the CI run of 2026-12-26 (.ci/run on a clean clone of 69a4ecd, 6163 s). Do not edit. -->

| Row | Limit | Unit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| osc_typ | at least 0.95, at most 1.05 | MHz | 0.9535 |  |  | extracted core |
| osc_lock | at most 0.2 | % | 0.0075 | 0.01213 | 0.005632 | extracted core |
| idd | at most 30 | uA | 21.42 |  |  | extracted core |
| freq | at least -3, at most 3 | % | -1.941 | -2.273 | -1.339 | extracted core |
| freq_tight | at least -1, at most 1 | % | -1.941 | -2.273 | -1.339 | extracted core |
| trim_residual | at most 0.5 | % | 0.4438 | 0.4618 | 0.4348 | extracted core |
| trim_range | at least 0 | % | 24.48 | 4.42 | 1.632 | extracted core |
| supply_sens | at most 1 | %/V | 0.2805 | 0.3165 | 0.7802 | extracted core |
| startup | at most 50 | us | 20.79 | 27.36 | 16.93 | extracted core |
| bias_start | at most 20 | us | 8.689 | 14.59 | 7.328 | extracted core |
| fll_tau | at most 10 | us | 1.732 | 3.84 | 1.012 | extracted core |
| ota_pm | at least 55 | deg | 73.17 | 78.38 | 69.02 | extracted core |
| jitter | at most 0.1 | % | 0.06231 | 0.05399 | 0.08003 | extracted core |
| model_agree | at most 1 | % | 0.3619 | 0.5951 | 0.4028 | model against extracted core |
| logic_bench | at most 0 |  | 0 |  |  | logic simulation |
| logic_reset | at most 0 |  | 0 |  |  | logic simulation |
| flow_route | at most 0 |  | 0 |  |  | flow |
| flow_setup | at least 0 | ns | 55.42 |  |  | flow |
| flow_hold | at least 0 | ns | 0.4889 |  |  | flow |
| bias_restart | at most 20 | us | 2.671 | 3.74 | 1.05 | extracted core |
| startup_current | at most 100 | nA | 28.85 | 0.4439 | 67.17 | extracted core |
| cs_span | at least 1.70 |  | 1.757 | 1.833 | 1.682 | schematic (medro_sc) |
| cs_step_max | at most 0.9 | % | 0.9523 | 0.9981 | 0.9073 | schematic (medro_sc) |
| cs_step_min | at least 0.1 | % | 0.8348 | 0.9307 | 0.7412 | schematic (medro_sc) |
| cs_leak | at most 4 | nA | 0.03387 | 0.02632 | 0.7922 | schematic (medro_sc) |
| osc_drift | at most 0.005 | % | 0.0004279 | 0.000121 | 0.0001002 | extracted core |
| retune | at least -1, at most 1 | % | -0.1693 | -0.3092 | 0.6889 | extracted core |

Each figure is the worst of the row's points and samples at that corner, from the CI run of 2026-12-26 (.ci/run on a clean clone of 69a4ecd, 6163 s).

## Limitations

The following rows are not met. freq_tight is a stretch row, which the sign-off reports
without failing on it, and `signoff/pending` lists the other two with their reasons.

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| freq_tight (stretch) | within 1% | -2.27% at ss, 125 C, 1.4 V | the resistor pair's TC2 curvature with the factory code alone; the retune (row retune) holds it within 0.69% at -40 and 125 C, but not in between: at the slow corner near -30 C it misses 1% |
| cs_span | at least 1.70 | 1.682 at ff | the kit's cap corners move the small trim units more than the fixed plate; out of reach after three attempts |
| cs_step_max | at most 0.9% | 0.998% at ss | the steps are held to the 1.0% that trim_residual allows, for the widest span; out of reach after three attempts |

Three dies off the locked corners lie outside the trim range (see Dies that the trim
covers): ss transistors with low passives (-4.77%), typical transistors with low passives
(-1.26%) and ff transistors with high passives (-1.14%). They are listed in
`signoff/pending`.

