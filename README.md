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
C_C = 1.5 pF, the ratio is 0.162, so R_C is 91 kohm against R_B of 562 kohm. The zero then
follows the load pole at every corner and supply, which a triode-MOS nulling resistor cannot
do as the supply sags.

## Blocks

The leaf cells are xschem schematics in `xschem/`, netlisted by `make` into
`build/netlist/`. The two parents are hand-written SPICE in `spice/`.
`xschem/medro_sc.sch` is typed out by its generator `xschem/medro_sc.tcl`, and sign-off
checks that the committed file equals a fresh one.

| Block | File | Ports |
|---|---|---|
| k'-generator bias | xschem/medro_bias.sch | vdd vss rb_top rb_bot vbn vbp |
| OTA | xschem/medro_ota.sch | vdd vss inp inn out rc_a rc_b vbn |
| Resistor array | xschem/medro_rarray.sch | vdd vss rb_top rb_bot rc_a rc_b vref vx |
| Switched-capacitor network | xschem/medro_sc.sch | vdd vss vx vctrl phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0 |
| Relaxation core | xschem/medro_relax.sch | vdd vss vctrl vbn vbp osc |
| Non-overlap generator | xschem/medro_nonovl.sch | vdd vss osc phi1 phi1b phi2 phi2b |
| Output buffer | xschem/medro_buf.sch | vdd vss osc clk_out |
| Core (bias, OTA, array) | spice/medro_core.spice | vdd vss vx vctrl vbn vbp |
| Oscillator | spice/medro_osc.spice | vdd vss trim5 trim4 trim3 trim2 trim1 trim0 clk_out |

A few ports carry more than the plan gave them. The resistor array also holds an 8 pF MIM on
vref (C_REF), which holds the reference against the input pair's kick at each dump. The
switched-capacitor network also holds C_int (20 pF, vctrl to vx) and a 10 pF shunt on vx
(C_VX). The relaxation core filters vctrl with R_F and C_F before its V-to-I and
degenerates the V-to-I with 100 kohm, and it does not use vbp (the port is kept for the
bias).

### Top-level ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.98 V |
| trim5 to trim0 | input | trim code, CMOS levels; a higher code lowers the frequency |
| clk_out | output | 1.00 MHz clock, about 53% duty, into up to 1 pF |

### Trim

The trim is a 6-bit code on pins, and a higher code lowers the frequency. trim5 selects one
of two unit arrays for the lower five bits. Below code 32 each LSB adds 10.9 fF to each
sampling half. From code 32 on, a base of 32 low units is switched in and each LSB adds
17.3 fF, so the upper range has steps 1.6 times larger. That covers the fast corner's wider
span while code 100000 stays near 0.97 MHz at typical and the typical die trims inside the
low range. Within each range the steps are binary. The step from code 31 to 32 crosses
between the arrays and is about half a unit. A deselected group floats behind its off NMOS
switches.

## Results

Figures below are from `signoff run signoff/medro.toml -j 8` (signoff 1.6c) on the
schematic netlists of this design, run on 2026-12-25 (SIGNOFF OPEN, 16 minutes). Every figure
is schematic: no block is drawn yet. freq takes the worst of -40, 27 and 125 C at 1.4 and
1.98 V, each corner trimmed once at 27 C and 1.8 V. trim_range is the mean less 3 sigma of
12 fixed-seed mismatch samples.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| osc_typ, code 100000 | 0.95 to 1.05 MHz | 0.972 | | |
| osc_lock, spread of 20 periods | at most 0.2 % | 0.006 | 0.009 | 0.009 |
| idd, supply current | at most 30 uA at tt | 21.5 | (14.0) | (36.9) |
| freq, error after trim | within 3 % | -1.58 | -1.88 | -1.92 |
| freq_tight (stretch) | within 1 % | -1.58 | -1.88 | -1.92 |
| trim_residual | at most 0.5 % | 0.37 (code 27) | 0.45 (code 4) | 0.42 (code 59) |
| trim_range, headroom | at least 0 % | 20.8 | 1.9 | 0.82 |
| supply_sens | at most 1 %/V | 0.24 | 0.19 | 0.78 |
| startup, 10 us ramp | at most 50 us | 20.0 | 26.1 | 16.7 |
| bias_start | at most 20 us | 6.8 | 9.7 | 5.9 |
| fll_tau | at most 10 us | 1.57 | 3.48 | 1.28 |
| ota_pm at 1.4 / 1.98 V | at least 55 deg | 75.7 / 73.6 | 80.3 / 79.2 | 71.1 / 69.0 |
| jitter estimate (stretch) | at most 0.1 % | 0.060 | 0.053 | 0.073 |
| model_agree, logic and flow rows | | not built | | |

Other figures of the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Untrimmed frequency at code 100000, corner's own supply and temperature (MHz) | 0.972 | 0.797 | 1.256 |
| Frequency at codes 0 and 63, 27 C and 1.8 V, mean of 12 samples (MHz) | 1.234, 0.732 | 1.041, 0.601 | 1.600, 0.973 |
| vctrl at lock (V) | 0.814 | 0.875 | 0.778 |
| vctrl ripple (mV peak to peak) | 95 | 62 | 104 |
| OTA open-loop gain at 1.4 / 1.98 V (dB) | 78.5 / 81.4 | 79.0 / 80.8 | 69.9 / 75.9 |
| OTA unity-gain frequency at 1.4 V (MHz) | 2.41 | 1.85 | 3.14 |
| Input pair V_DS margin at 1.4 V (V) | 0.33 | 0.26 (-40 C) | 0.41 (125 C) |
| k'-generator current I_B (uA) | 0.447 | 0.279 | 0.733 |

The OTA's gain falls short of the plan's 80 dB at ff and at 1.4 V. The supply row holds all
the same, because the V-to-I keeps vctrl away from the supply.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, xschem, tclsh 8.6 with
tcllib, and `signoff`, the sign-off command installed on this machine. `signoff` is the
project's sign-off: only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that every failure is on the pending list `signoff/pending`. The Debian packages are
installed by `scripts/setup.sh`, which both commands below call.

Run the oscillator at typical (1.8 V, 27 C, code 100000) and print its frequency and
supply current:

    make run

Run the tests of the measurement code and the run command:

    make test

`tclsh tcl/medro.tcl run --corner ss` runs another corner of `signoff/medro.limits.toml`.
CI (`.ci/run`) builds every netlist from source, runs `make test`, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending` and its own elapsed time.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| osc | deck, code 100000, warm start | f_mhz, spread_pct, duty_pct, idd_ua, vctrl_v, ripple_mv |
| trim | command: trim search at 27 C and 1.8 V, then the corner's point | err_pct, residual_pct, code |
| range | command: codes 0 and 63 at 27 C and 1.8 V | headroom_pct, f_code0_mhz, f_code63_mhz |
| supply | command: trim, then 1.4, 1.8 and 1.98 V | sens_pct_per_v |
| startup | command: trim, then a 10 us supply ramp from zero | t_settle_us |
| lock | command: trim, then a 4 LSB step within the code's range | tau_us |
| bias | deck: k'-generator from zero current on a 10 us ramp | t_start_us, ib_ua |
| ota_pm | deck: unity-gain buffer with the switched-capacitor network and the core as load | pm_deg, ugf_mhz, gain_db, vds_margin_v |
| jitter | deck: .noise estimate of the core's charging current and the OTA | jit_pct |
| relax | deck: the core alone at several vctrl levels (no row) | f_mhz, k_mhz_per_v, dead_ns |

The trim search runs code 32, predicts the code from the design's unit share, and fits 1/f
against the capacitance on two codes of the same array before it confirms the code, in at
most five lock runs. residual_pct is the larger of the error at the chosen code and half the
larger step to its neighbours, so it bounds every die that lands on that code. The jitter
figure is an estimate from .noise, because ngspice has no periodic noise analysis, and it
leaves out the Schmitt trigger's own input noise.

## Open items

Everything not yet met or built is listed, with its reason, in `signoff/pending`, which CI
prints. Design failures met on the way are described in `doc/failures/`, and the plan's
review findings with their coverage in `doc/design_review.rst`.
