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

The resistor array is written as the unit strips that the layout draws, because every strip
keeps its own two contact heads, which have no temperature coefficient. Every res_high_po
strip is 1.41 um by 96.5 um (22.5 kohm) and every res_generic_po strip 1 um by 100 um
(5.1 kohm). R_T and R_D have 12 and 28 strips, so vref is 0.700 vdd by count. R_G has 41
generic strips and R_H 13 high strips, which sets I_G/I_H to 0.60 at 27 C. The rpair bench
measures the pair's difference current on these strips over temperature at every corner,
and 0.60 keeps the worst drift of the pair alone between -1.1 and -1.8% (schematic, rpair
at tt, ss and ff, 2026-12-25). The array also holds C_REF on vref, four 30 um MIM units of
about 7.4 pF in all, which hold the reference against the input pair's kick at each dump.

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
63. At tt the steps lie between 0.84% and 0.90% of C_S over a span C(63)/C(0) of 1.72, and
codes 0 and 63 lock at 1.253 and 0.731 MHz (schematic, cs and range benches, 2026-12-25). Code 100000 is the start of
segment 4 and locks near 0.955 MHz at typical, low in the osc_typ window, because nearly all
of the range's margin is needed on the fast side.

No node of C_S floats in any code. Every unit has its own select NMOS to vss and its own
bypass PMOS to the top plate. An idle unit keeps both plates on the sampling node, so it
adds only its switch parasitics, and those scale with each group's weight exactly as its
capacitance does. The select NMOS is long, because it is an idle unit's leakage path from vx
at 125 C. The segment decoder is static CMOS logic inside medro_sc and switches only when
the code changes.

The cs bench measures the sampling capacitance of both halves at all 64 codes in one
ngspice session and gives the effective span C(63)/C(0), the largest and smallest step and
the sampling node's leakage held at vx. The unit sizes come from those measured effective
values, not from the drawn capacitance. The trim search reads the same segment table from
the generator. The kit's cap corners move the small units by about 18% and the one-plate
fixed part by 12%, so the span falls to 1.67 at ff and the largest step grows to 0.98% at
ss, which leaves two of the C_S rows unmet (see `signoff/pending`).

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
| medro_bias | 3,778 | 339 | clean | match | bias_cell_start 6.0, 8.5, 5.5 us (at most 20) |
| medro_ota | 7,383 | 340 | clean | match | ota_buffer_pm 66.0, 70.4, 62.3 deg at the worse supply (at least 55) |
| medro_rarray | 56,122 | 607 | clean | match | rarray_vref 0.700 at every corner (0.693 to 0.707) |

These figures are from `signoff run` on each cell's configuration (2026-12-25, SIGNOFF PASS
each). The picture below is `doc/medro_core.png`, made by `make layout-png`.

![Drawn core](doc/medro_core.png)

## Results

Two runs of 2026-12-25 stand behind the table. The extracted column is `.ci/run` from a clean
clone (signoff 1.6c, 8 cores), with medro_bias, medro_ota and medro_rarray extracted
(capacitance only) and the other cells as schematics. The schematic column is one
`signoff sim --schematic` run of the short benches (ota_pm, bias, restart, cs and jitter)
on the same design. The osc, lock and long benches (trim, range, supply, startup) were not
run on schematics with the committed benches in this revision, and their cells say so. freq takes the worst of -40, 27 and 125 C at 1.4 and 1.98 V, each corner trimmed
once at 27 C and 1.8 V. trim_range and the C_S span and steps are the mean less 3 sigma, or
the worst, of 12 fixed-seed mismatch samples.

After that CI run the osc and lock benches went back from a 10 ns to a 2 ns time step (see
the design failure note on sign-off time). Their rows below come from single `signoff sim`
runs of the committed benches on the extracted core, osc and lock at every corner.

| Row | Limit | tt sch | tt ext | ss sch | ss ext | ff sch | ff ext |
|---|---|---|---|---|---|---|---|
| osc_typ, code 100000 | 0.95 to 1.05 MHz | not run | 0.955 | | | | |
| osc_lock, spread of 20 periods | at most 0.2 % | not run | 0.009 | not run | 0.014 | not run | 0.007 |
| osc_drift | at most 0.005 % | not run | 0.0002 | not run | 0.0002 | not run | 0.0002 |
| idd, supply current | at most 30 uA at tt | not run | 21.4 | | (13.9) | | (40.4) |
| freq, error after trim | within 3 % | not run | -1.99 | not run | -2.10 | not run | -1.87 |
| freq_tight (stretch) | within 1 % | not run | -1.99 | not run | -2.10 | not run | -1.87 |
| trim_residual | at most 0.5 % | not run | 0.43 (code 27) | not run | 0.46 (code 6) | not run | 0.41 (code 61) |
| trim_range, headroom | at least 0 % | not run | 23.35 | not run | 3.65 | not run | 0.04 |
| supply_sens | at most 1 %/V | not run | 0.28 | not run | 0.16 | not run | 0.71 |
| startup, 10 us ramp | at most 50 us | not run | 20.0 | not run | 26.8 | not run | 17.0 |
| bias_start | at most 20 us | 6.35 | 8.82 | 9.27 | 15.15 | 7.22 | 7.42 |
| bias_restart | at most 20 us | 2.56 | 2.67 | 3.63 | 3.72 | 0.92 | 1.07 |
| startup_current | at most 100 nA | 28.8 | 28.8 | 0.44 | 0.44 | 67.2 | 67.2 |
| fll_tau | at most 10 us | not run | 1.76 | not run | 3.79 | not run | 1.05 |
| ota_pm at 1.4 / 1.98 V | at least 55 deg | 75.5 / 73.4 | 75.3 / 73.3 | 80.0 / 78.8 | 79.9 / 78.6 | 71.0 / 68.9 | 71.1 / 69.1 |
| cs_span, C(63)/C(0), worst sample | at least 1.70 | 1.724 | (schematic cell) | 1.785 | | 1.667 | |
| cs_step_max, worst sample | at most 0.9 % | 0.895 | | 0.979 | | 0.858 | |
| cs_step_min, worst sample | at least 0.1 % | 0.838 | | 0.875 | | 0.764 | |
| cs_leak | at most 4 nA | 0.034 | | 0.026 | | 0.79 | |
| jitter estimate (stretch) | at most 0.1 % | 0.060 | 0.060 | 0.053 | 0.053 | 0.073 | 0.073 |
| model_agree, logic and flow rows | | not built | | | | | |

The switched-capacitor network is a schematic in both columns, so its C_S rows have one
value a corner (12 samples at each corner, from a `signoff sim` run of the cs bench after
the rows were extended to ss and ff). cs_span at ff and cs_step_max at ss are unmet and
stand in `signoff/pending`. The supply current at ss and ff is in parentheses because its
row is defined at typical only.

Other figures of the CI run (extracted):

| Figure | tt | ss | ff |
|---|---|---|---|
| Untrimmed frequency at code 100000, corner's own supply and temperature (MHz) | 0.955 | 0.778 | 1.251 |
| Frequency at codes 0 and 63, 27 C and 1.8 V, mean of 12 samples (MHz) | 1.254, 0.732 | 1.055, 0.597 | 1.630, 0.982 |
| vctrl at lock (V) | 0.810 | 0.870 | 0.777 |
| vctrl ripple (mV peak to peak) | 96 | 63 | 104 |
| OTA open-loop gain at 1.4 / 1.98 V (dB) | 77.3 / 78.8 | 78.1 / 78.4 | 68.0 / 73.3 |
| OTA unity-gain frequency at 1.4 V (MHz) | 2.24 | 1.71 | 2.91 |
| Input pair V_DS margin at 1.4 V (V) | 0.35 | 0.27 (-40 C) | 0.42 (125 C) |
| k'-generator current I_B (uA) | 0.442 | 0.274 | 0.729 |

The fast corner's range headroom at 3 sigma is only 0.04%. The trim DAC is pinned there
between code 100000 at or above 0.95 MHz, code 0 at or above 1.25 MHz and every step under
0.9% at tt, which leave 0.2 to 0.5% each. The OTA's gain falls short of the plan's 80 dB at
ff and at 1.4 V. The supply row holds all the same, because the V-to-I keeps vctrl away from
the supply. Extraction slows the bias's start-up on a supply ramp at ss from 9.3 to 15.1 us,
and at the crossing of slow transistors with low passives it reads 20.3 us, just over the
row's limit (see `doc/crossings.md` and `signoff/pending`).

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, xschem, Magic, netgen,
KLayout, tclsh 8.6 with tcllib, and `signoff`, the sign-off command installed on this
machine. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off,
and SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`. The
Debian packages are installed by `scripts/setup.sh`, which both commands below call.

Run the oscillator at typical (1.8 V, 27 C, code 100000) through `signoff sim` and print
its frequency, supply current and drift:

    make run

Run the tests of the measurement code:

    make test

`make run CORNER=ss` runs another corner of `signoff/medro.limits.toml`. `make layout`
draws the core into `build/layout/`, `make layout-png` redraws `doc/medro_core.png`, and
`make crossings` runs each block's shortest bench at the crossings and writes
`doc/crossings.md`. CI (`.ci/run`) builds every netlist and layout from source, runs
`make test`, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending` and its own elapsed time.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| osc | deck, code 100000, warm start | f_mhz, spread_pct, duty_pct, idd_ua, vctrl_v, ripple_mv, drift_pct |
| trim | command: trim search at 27 C and 1.8 V, then the corner's point | err_pct, residual_pct, code |
| range | command: codes 0 and 63 at 27 C and 1.8 V | headroom_pct, f_code0_mhz, f_code63_mhz |
| supply | command: trim, then 1.4, 1.8 and 1.98 V | sens_pct_per_v |
| startup | command: trim, then a 10 us supply ramp from zero | t_settle_us |
| lock | command: trim, then a 4 LSB step | tau_us |
| cs | command: C_S of both halves at all 64 codes, and the sampling node's leakage | cs_span, step_max_pct, step_min_pct, leak_na |
| bias | deck: k'-generator from zero current on a 10 us ramp | t_start_us, ib_ua |
| restart | deck: ten copies of the bias released from stalled states with the supply up | t_restart_us, i_startup_na |
| ota_pm | deck: unity-gain buffer with the switched-capacitor network and the core as load | pm_deg, ugf_mhz, gain_db, vds_margin_v |
| rpair | deck: I_H - I_G of the array with vx held at vref, at -40, 27 and 125 C (no row) | vref_ratio, isc_ua, drift_cold_pct, drift_hot_pct |
| jitter | deck: .noise estimate of the core's charging current and the OTA | jit_pct |
| relax | deck: the core alone at several vctrl levels (no row) | f_mhz, k_mhz_per_v, dead_ns |
| ota_buffer, bias_cell, rarray_ratio | decks of the drawn cells' own configurations | pm_deg, t_start_us, vref_ratio |

The trim search runs code 32, predicts the code from the segment table, and refits 1/f
against the capacitance on every measured code before it confirms the code, in at most five
lock runs. residual_pct is the larger of the error at the chosen code and half the larger
step to its neighbours, so it bounds every die that lands on that code. The lock runs cap
their time step at 10 ns and use the KLU solver. The jitter figure is an estimate from
.noise, because ngspice has no periodic noise analysis, and it leaves out the Schmitt
trigger's own input noise.

## Open items

Everything not yet met or built is listed, with its reason, in `signoff/pending`, which CI
prints. Design failures met on the way are described in `doc/failures/`, the plan's review
findings with their coverage in `doc/design_review.rst`, and the crossings runs in
`doc/crossings.md`.
