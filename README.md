# MEDRO

MEDRO is a 1.00 MHz frequency-locked RC relaxation oscillator for SKY130, designed as the
sleep and wake-up timer of a duty-cycled sub-GHz radio. It holds its frequency from 1.4 to
1.98 V and from -40 to 125 C without a crystal, after one trim at 27 C and 1.8 V.

A switched-capacitor resistor is balanced against two poly resistors by an integrating OTA,
and the OTA steers a current-controlled relaxation core. Once locked, the frequency depends
on resistor ratios and MIM capacitors, not on transistors. Every block is at transistor level
on the kit's devices and is simulated in ngspice.

```
        vdd ------+-------------+--------------------+
                  |             |                    |
                 R_T           R_G (generic poly)   C_S halves A and B + trim DACs
                  |             | I_G                | precharged to vdd, dumped into vx
        vref <----+      vx <---+--------------------+------ C_int 20 pF ----+
         (0.7 vdd)|      (C_VX) | I_H                                        |
                 R_D           R_H (high poly)                               |
                  |             |                                            |
        vss ------+-------------+                                            |
                                                                             |
  vref -> OTA (+)   vx -> OTA (-)   OTA out = vctrl -------------------------+
                                         |
  R_F/C_F -> NMOS V-to-I -> ramp C_R -> Schmitt trigger -> osc -> non-overlap -> phi1, phi2
                                                             \-> output buffer -> clk_out
  k'-generator (R_B, start-up) -> vbn, vbp -> OTA, core
```

Locked, the OTA holds vx at vref = 0.7 vdd, and the switched capacitor delivers exactly the
difference of the two resistor currents:

    f = (I_H - I_G) / (C_S (1 - a) vdd),   I_H = a vdd / R_H,   I_G = (1 - a) vdd / R_G

vdd cancels. Both poly types have a positive TC1, so the first-order drift cancels in the
difference I_H - I_G, with I_G/I_H near 0.6.

## Tracking compensation

The OTA is a two-stage amplifier with an NMOS input pair and a pfet_01v8_lvt second stage
M7. Its Miller zero uses a nulling resistor R_C of res_high_po, the same device as the
k'-generator's R_B. The k'-generator sets gm7 = (2/R_B)(1/sqrt(S15) - 1/sqrt(S16))
sqrt(S7 I7/I_B), so R_C/R_B follows from the capacitor and aspect ratios alone
(Low-voltage Tracking RC Compensated OTA, section 3.3, equation 3.15, with the device types
swapped). With S15 = 1/13, S16 = 4/13, S7 = 8, I7 = 16 I_B, a load of about 8.4 pF and
C_C = 1.5 pF, the ratio is 0.162. R_C is 4 unit strips of res_high_po (90 kohm) against 25
strips for R_B (563 kohm), a ratio of 0.16. The zero then
follows the load pole at every corner and supply, which a triode-MOS nulling resistor cannot
do as the supply sags.

## Blocks

The leaf cells are xschem schematics in `xschem/`, netlisted by `make` into
`build/netlist/`. The two parents are hand-written SPICE in `spice/`. Two schematics are
typed out by generators committed beside them, `xschem/medro_sc.tcl` and
`xschem/medro_rarray.tcl`, and sign-off checks that each committed schematic equals a fresh
one.

| Block | File | Ports |
|---|---|---|
| k'-generator bias | xschem/medro_bias.sch | vdd vss rb_top rb_bot vbn vbp |
| OTA | xschem/medro_ota.sch | vdd vss inp inn out rc_a rc_b vbn |
| Resistor array | xschem/medro_rarray.sch (generated) | vdd vss rb_top rb_bot rc_a rc_b vref vx |
| Switched-capacitor network | xschem/medro_sc.sch (generated) | vdd vss vx vctrl phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0 |
| Relaxation core | xschem/medro_relax.sch | vdd vss vctrl vbn vbp osc |
| Non-overlap generator | xschem/medro_nonovl.sch | vdd vss osc phi1 phi1b phi2 phi2b |
| Output buffer | xschem/medro_buf.sch | vdd vss osc clk_out |
| Core (bias, OTA, array) | spice/medro_core.spice | vdd vss vx vctrl vbn vbp |
| Oscillator | spice/medro_osc.spice | vdd vss trim5 trim4 trim3 trim2 trim1 trim0 clk_out |
| Trim register | rtl/medro_trim.sv | clk_out rst_n factory_code[5:0] temp_code[3:0] retune_en trim[5:0] |
| Real-number model | model/medro_model.sv | vdd temp_c trim[5:0] clk_out freq_hz |

The resistor array is written as the unit strips that the layout draws, because every strip
keeps its own two contact heads, which have no temperature coefficient.

| Resistor | Device | Strip W x L (um) | Strips | Value at tt, 27 C |
|---|---|---|---|---|
| R_T | res_high_po | 1.41 x 96.5 | 12 | 270 kohm |
| R_D | res_high_po | 1.41 x 96.5 | 28 | 630 kohm |
| R_G | res_generic_po | 1.13 x 76.6 | 62 | 213 kohm |
| R_H | res_high_po | 2.85 x 94.97 | 27 | 296 kohm |
| R_B | res_high_po | 1.41 x 96.5 | 25 | 563 kohm |
| R_C | res_high_po | 1.41 x 96.5 | 4 | 90 kohm |

The kit ties the poly CD to the transistor corner. At ss it narrows res_generic_po and
widens res_high_po, so R_G rises and R_H falls, and both raise the frequency. With 1 um
generic strips and 1.41 um high strips the locked frequency at code 100000 moved by 9.4 to
10.0% from ss to ff transistors with the passives held. R_H is therefore drawn at 2.85 um
and R_G a little wider, which leaves a spread of 6.7 to 7.1% (midcode bench, extracted
core, 2026-12-26, and `make sweep`, doc/sweep.md). R_T and R_D
keep one width, so vref is 28/40 vdd whatever the CD. The shift that remains is kept on
purpose: a CD-neutral array (R_D narrower than R_T) moves the locked corners ss and ff
apart by 1.77:1 at code 100000, which the 6-bit trim DAC cannot span with every step at
or under 1.0% (design failure note on the poly CD and the locked corners, and the poly CD
attempts in doc/attempts/).

R_G and R_H set I_G/I_H to 0.595 at 27 C. The rpair bench measures the pair's difference
current over temperature at every corner, and 0.595 keeps the worst drift of the pair
alone between -1.2 and -1.7% at the three corners and within -1.8% at the low passives
(extracted, rpair, 2026-12-26). The array
also holds C_REF on vref, four 30 um MIM units of about 7.4 pF in all, which hold the
reference against the input pair's kick at each dump.

The switched-capacitor network also holds C_int (20 pF, vctrl to vx) and a 10 pF shunt on
vx (C_VX). The relaxation core filters vctrl with R_F and C_F before its V-to-I and
degenerates the V-to-I with 100 kohm, and it does not use vbp (the port is kept for the
bias).

The k'-generator's start-up senses the bias against the rails. A stack of eight long lvt
PMOS with their gates on vbn pulls a sense node toward vdd, and a copy of the NMOS unit
pulls it down once I_B runs. While the node is high, an injector pulls rb_top low, which
drives the M16 gates directly, so the injector cannot hold the loop in a false state. Once
the bias runs, the stack draws 0.3 to 73 nA over the corners and crossings.

### Top-level ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.98 V |
| trim5 to trim0 | input | trim code, CMOS levels; a higher code lowers the frequency |
| clk_out | output | 1.00 MHz clock, about 53% duty, into up to 1 pF |

### Trim

The trim is a 6-bit code on pins, and a higher code lowers the frequency. trim5 to trim3
choose one of eight segments and trim2 to trim0 add binary units within it. Each segment has
its own unit, about 0.89% of C_S at the segment's first code, with groups of 1, 2 and 4
units and one extension unit that stays on in every higher segment. Every code therefore
adds exactly one unit to the one below it or carries within one segment, so the code is
monotonic by construction and the relative step stays nearly constant from code 0 to code
63. The units are as large as a step of at most 1.0% of C_S allows at ss, where the cap
corner makes the steps widest, because trim_residual takes half the larger step next to the
chosen code. At tt the steps lie between 0.84% and 0.95% of C_S, and C(32)/C(0) and
C(63)/C(32) are 1.324 and 1.327 (schematic C_S bench with estimated wire loads, 12
samples, 2026-12-26). Code 100000 is the start of segment 4 and locks near 0.951 MHz at
typical, low in the osc_typ window, because the fast corner needs most of the range's
margin on the fast side.

No node of C_S floats in any code. Every unit has its own select NMOS to vss and its own
bypass PMOS to the top plate. An idle unit keeps both plates on the sampling node, so it
adds only its switch parasitics, and those scale with each group's weight exactly as its
capacitance does. The select NMOS is long, because it is an idle unit's leakage path from vx
at 125 C. The segment decoder is static CMOS logic inside medro_sc and switches only when
the code changes.

The cs bench measures the sampling capacitance of both halves at all 64 codes in one
ngspice session and gives the effective span C(63)/C(0), the largest and smallest step and
the sampling node's leakage held at vx. The unit sizes come from those measured effective
values, not from the drawn capacitance. The schematic carries the wire loads that the
floorplan gives: 72 fF on each sampling node and 0.85 fF on each unit's switched plate,
with each unit's switches beside it. The trim search reads the same segment table from the
generator. The kit's cap corners move the small units by about 18% and the one-plate
fixed part by 12%, so the span falls to 1.68 at ff and the largest step grows to 0.998% at
ss, which leaves two of the C_S rows unmet (see `signoff/pending`).

### Trim register and temperature retune

The trim register medro_trim in `rtl/` is synthesisable SystemVerilog clocked by clk_out.
It drives the trim pins with the factory code, and with the retune enabled it adds a signed
correction from a 64-entry table, clamped to 0 to 63. The table is indexed by the factory
code's group (factory_code[5:4], so codes 0 to 15, 16 to 31, 32 to 47 and 48 to 63) and by a
temperature code from the radio (code n stands for -40 + 11 n C), because the factory code
tells the process corners apart and they drift differently with temperature. The
correction is always added to the stored factory code, never to the last output, and the
pins change only on a clock edge. The table is generated from the real-number model by
`scripts/retune_table.tcl` (`make retune`), which picks each group's corrections over the
corners whose factory codes lie in it, at their own supply and at 1.8 V. A group that holds
no corner's factory code takes the corners of the nearest occupied groups below and above
it; `doc/retune.md` lists the table. The trim bench checks the retuned codes on transistors
at -40 and 125 C only (row retune, -0.31 to +0.69% at every corner on the extracted core
with the other cells from schematics, CI run of 2026-12-26). Between those ends the retune
does not hold every corner within 1%: at the slow corner near -30 C, where group 0's entry
is 0, the retuned frequency is more than 1% low. The register goes through the stock OpenROAD flow on sky130hd (`flow/run.sh`) and has a self-checking testbench around the model and a reset test in
Icarus (`tests/cases/`).

### Model

`model/medro_model.sv` is a real-number model that runs in Icarus and Verilator with the
same results. It follows the lock equation with the resistor pair's TC1, TC2 and head
resistance, the OTA's offset and its response to one dump, C_S at every code, and the loop
as an integrator into the core's gain K with the comparator delay in the period. The model
bench measures those parameters from block runs at the corner, runs the model, and compares
its settled frequency with the transistors' at codes 24 and 40 (row model_agree). `make
records` runs the model bench at each corner at -40, 27 and 125 C, writes each corner's
parameters at the three temperatures to `model/params/`, and records frequency against
temperature in 5 C steps and the lock transients in `doc/records.md`. Between the three
temperatures the model takes its block parameters and C_S on a straight line. `model/README.md`
describes the model.

## Drawn core

The core (medro_bias, medro_ota and medro_rarray) is drawn by one Magic Tcl script,
`layout/medro_core.tcl`, from the kit's own device generators, and `make layout` writes
each cell to `build/layout/`. The resistor array is common-centroid with a dummy strip at
each end of every row: R_T is interleaved symmetrically through R_D, R_H is spread through
R_G about the same axis, R_B lies beside R_C, and C_REF is a column of four MIM units. The
OTA's input pair is one row of eight 4 um fingers in the order ABBA ABBA, its mirror four
fingers in ABBA, and its tail and sink units share one row with dummies at the ends. The
bias has M15 between two M16 units on each side, its NMOS units in one row, and the start-up
devices apart.

Each drawn cell has a configuration of its own in `signoff/` with one row on that cell
alone, and its layout key in `signoff/medro.toml`, so every bench of the oscillator
simulates its extracted netlist (capacitance only). The remaining cells are schematics
with estimated wire loads.

| Cell | Area (um2) | Wiring (fF) | DRC (Magic, KLayout) | LVS | Own row at tt, ss, ff |
|---|---|---|---|---|---|
| medro_bias | 3,778 | 336 | clean | match | bias_cell_start 6.0, 8.5, 5.5 us (at most 20) |
| medro_ota | 7,383 | 340 | clean | match | ota_buffer_pm 66.0, 70.4, 62.3 deg at the worse supply (at least 55) |
| medro_rarray | 86,840 | 800 | clean | match | rarray_vref 0.700 at every corner (0.693 to 0.707) |

These figures are from `signoff run` on each cell's configuration in the CI run of
2026-12-26 (SIGNOFF PASS each). The picture below is `doc/medro_core.png`, made by `make layout-png`.

![Drawn core](doc/medro_core.png)

### Drawn non-overlap generator

The non-overlap generator is drawn by its own script, `layout/medro_nonovl.tcl`, which
`make layout` runs after the core. Each gate is a column of one PMOS over one NMOS, each
device in its own guard ring, which ties its well or the substrate. The PMOS rings hang
from the vdd rail at the top and the NMOS rings stand on the vss rail at the bottom, and
the gates' nets run on third-metal tracks in the channel between the rows. The delay MIMs
CD1 and CD2 stand beside their slow inverters, below the channel. The schematic's sizes
are drawn as they stand.

`signoff/medro_nonovl.toml` signs the cell off alone. Its bench (`benches/nonovl_cell.sp`)
drives osc with a 1 MHz square wave whose edges are those of the relaxation core at each
corner, loads each phase with the gate charge of the switched-capacitor network's switches,
and measures the dead time between phi1 and phi2 at half supply on both edges.

| Figure | tt | ss | ff |
|---|---|---|---|
| nonovl_dead, schematic (ns, at least 3) | 5.93 | 12.33 | 4.80 |
| nonovl_dead, extracted (ns, at least 3) | 6.75 | 14.13 | 5.50 |

The cell is 58.6 by 16.9 um (989 um2) with 69 fF of extracted wiring, clean in Magic's
and KLayout's DRC and matched in netgen LVS (`signoff run signoff/medro_nonovl.toml`,
SIGNOFF PASS, 2026-12-26, and `signoff sim ... --schematic` at each corner for the
schematic figures). The cell has no layout key in `signoff/medro.toml` yet, so the
oscillator's benches still simulate its schematic.

## Results

`doc/datasheet.md` is the user's guide. It lists every row at every corner, each figure
marked model, schematic or extracted and naming its run, with the error budget and the
plots in `doc/plots/`. `doc/records.md` holds the model's long records and `doc/retune.md`
the temperature retune, and `doc/crossings.md` the crossings runs.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, xschem, Magic, netgen,
KLayout, Icarus Verilog 13, Verilator 5, OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh 8.6
with tcllib, and `signoff`, the sign-off command installed on this
machine. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off,
and SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`. The
Debian packages are installed by `scripts/setup.sh`, which both commands below call.

Run the oscillator at typical (1.8 V, 27 C, code 100000) through `signoff sim` and print
its frequency, supply current and drift:

    make run

Run the tests of the measurement code:

    make test

`make run CORNER=ss` runs another corner of `signoff/medro.limits.toml`. `make layout`
draws the core and the non-overlap generator into `build/layout/`, `make layout-png`
redraws `doc/medro_core.png`, and `make crossings` runs each block's shortest bench at the
crossings, and the range and trim benches at the dies whose passives lie against their
transistors, and writes `doc/crossings.md`. `make sweep` writes `doc/sweep.md`, the locked
frequency at code 100000 at every transistor corner with the passives held, and `make
sigma` the mismatch by source (`doc/sigma.md`). `make model` checks the model in Icarus
against Verilator, `make records` rewrites the model's parameters and long records, `make
retune` regenerates the retune table, `make logic` and `make flow` run the trim register's
testbenches and its flow, and `make plots` redraws `doc/plots/` from recorded runs (it
needs rsvg-convert from the librsvg2-bin package). CI (`.ci/run`) builds every netlist and
layout from source, runs `make test`, runs `signoff run` on each configuration in
`signoff/` with at most four simulations at a time, and prints `signoff/pending`, its own
elapsed time and the CPU time of everything it ran, in core-minutes.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| osc | deck, code 100000, warm start | f_mhz, spread_pct, duty_pct, idd_ua, vctrl_v, ripple_mv, drift_pct |
| trim | command: the corner's factory trim search at 27 C and 1.8 V (once per corner, read by its other points), then the point with the factory code and with the retuned code | err_pct, residual_pct, code, retune_err_pct, retune_code |
| range | command: codes 0 and 63 at 27 C and 1.8 V | headroom_pct, f_code0_mhz, f_code63_mhz |
| supply | command: trim, then 1.4, 1.8 and 1.98 V | sens_pct_per_v |
| startup | command: trim, then a 10 us supply ramp from zero | t_settle_us |
| lock | command: trim, then a 4 LSB step | tau_us |
| cs | command: C_S of both halves at all 64 codes, and the sampling node's leakage | cs_span, lower_span, upper_span, step_max_pct, step_min_pct, leak_na |
| bias | deck: k'-generator from zero current on a 10 us ramp | t_start_us, ib_ua |
| restart | deck: ten copies of the bias released from stalled states with the supply up | t_restart_us, i_startup_na |
| ota_pm | deck: unity-gain buffer with the switched-capacitor network and the core as load | pm_deg, ugf_mhz, gain_db, vds_margin_v |
| rpair | deck: I_H - I_G of the array with vx held at vref, at -40, 27 and 125 C (no row) | vref_ratio, isc_ua, drift_cold_pct, drift_hot_pct |
| jitter | deck: .noise estimate of the core's charging current, the OTA and the Schmitt trigger at both thresholds | jit_pct |
| model | command: block runs for the model's parameters, the model in Icarus and Verilator, and two lock runs | agree_pct and the parameters |
| logic | command: medro_trim's testbench around the model and its reset test in Icarus | failures, unknown_outputs |
| flow | command: the stock OpenROAD flow on sky130hd, slack at the slow and fast corners with a 5% derate | route_violations, setup_slack_ns, hold_slack_ns |
| relax | deck: the core alone at several vctrl levels (no row) | f_mhz, k_mhz_per_v, dead_ns |
| midcode | command in benches/sweep.toml: one lock run at code 100000, 27 C and 1.8 V (no row) | f_mhz, vctrl_v |
| sigma, vx_level, vx_gain | commands in benches/sigma.toml: the frequency's mismatch by source (no row) | f_SOURCE_mhz, offset_SOURCE_uv, vref_SOURCE_mv |
| ota_buffer, bias_cell, rarray_ratio, nonovl_cell | decks of the drawn cells' own configurations | pm_deg, t_start_us, vref_ratio, dead_ns |

The trim search runs code 32 from a warm start, predicts the code from the segment table
and the corner's own code-0 capacitance, and confirms it, usually in two lock runs. A lock
run settles for 8 us at tt, 10 us at ss and 7 us at ff, and averages 4 periods. The trim
bench trims each corner once: the first of the corner's six points to start runs the
search, and the others read its record from the bench's folder and name the point that
made it. The supply, startup and lock benches run their own searches. residual_pct is the
larger of the error at the chosen code and half the larger step to its neighbours, so it
bounds every die that lands on that code. The lock runs use the KLU solver and start the
relaxation core halfway up its ramp (see the design failure note on sign-off time). The
jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis.
The Schmitt trigger's noise is taken with its feedback held at each threshold and referred
to its input by its gain there.

## Open items

Everything not yet met or built is listed, with its reason, in `signoff/pending`, which CI
prints. Design failures met on the way are described in `doc/failures/`, the plan's review
findings with their coverage in `doc/design_review.rst`, and the crossings runs in
`doc/crossings.md`.
