Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in
it and worked cases by hand from the kit's model cards. The first landing was then read
as netlists and waveforms, and four of its benches were run longer or from other states
than their rows use, which found cases 9 to 12. The plan's revision that mends them was
reviewed once more, which found cases 13 to 17. Cases 18 to 21 came from reading the plan
against the specification. The built oscillator was later run longer, from other states and
on dies that the locked corners do not pair, and the plan for the whole macro was reviewed
by hand, which found cases 22 to 26. The last column names the sign-off row, bench or part
that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OTA first stage at ss, -40 C, 1.4 V. A standard pfet_01v8 mirror leaves the NMOS
       input pair in triode, and the k'-generator's NMOS mirror with 20 to 120 mV.
     - Breaks freq, supply_sens and ota_pm at 1.4 V
     - pfet_01v8_lvt for the OTA mirror, the second stage M7 and the k'-generator pair,
       so gm7 still tracks R_B
     - ota_pm at 1.4 V and 1.98 V at every corner, with vds_margin_v printed
   * - 2
     - PMOS V-to-I at 1.4 V. vctrl at lock falls below the OTA's sink and follows VDD,
       so the loop rails near 0.8 MHz and the finite-gain error acts as a supply offset.
     - Breaks freq and startup at ss, adds 0.4 %/V
     - Ground-referred NMOS V-to-I. R_G runs from VDD to vx, R_H from vx to VSS, and the
       switched capacitor is charged to VDD and dumped into vx
     - osc prints vctrl_v at every corner, freq at 1.4 V
   * - 3
     - The switch at vx at ss, -40 C, 1.4 V. An NMOS has 0.42 V of gate drive and a
       standard PMOS too little, so C_S stops short and I_SC is 30 to 40% low.
     - Breaks freq, trim_range and startup at ss
     - pfet_01v8_lvt dump switch with an NMOS half, at least 7 time constants a phase
     - trim and range at ss
   * - 4
     - Supply sensitivity. 2 mV of offset and 60 dB of gain give about 1.3 %/V.
     - Breaks supply_sens
     - Systematic offset under 0.5 mV, gain of at least 80 dB, the NMOS V-to-I of case 2,
       and input devices sized for a random offset sigma under 0.5 mV
     - supply_sens; gain_db from ota_pm; the mismatch samples of trim_range
   * - 5
     - Trim DAC. A linear 6-bit C-DAC over 1.8:1 has steps of 1.24% at the slow end.
     - Breaks osc_typ or trim_residual
     - The span was sized from the range bench's measured ss and ff figures. The process
       span is lopsided (about 0.80 to 1.30 of typical). The first cut's two-range DAC
       gave way to the segmented DAC of case 9
     - osc_typ, trim_range, trim_residual
   * - 6
     - Temperature at ff, -40 C, 1.4 V with minimum-width resistors. The poly CD shift
       moves I_G/I_H, so the resistor pair alone gives -3.0%, and the budget had no supply
       line.
     - Breaks freq
     - Both resistor types at least 1 um wide, the ratio set from the pair's measured TC,
       and a supply line in the budget
     - freq at -40, 27 and 125 C and 1.4 and 1.98 V at every corner
   * - 7
     - C_int against ripple, loop and start-up. One switched capacitor needs 16 to 19 pF
       for 100 mV of ripple, which makes tau 8 us and start-up 47 to 53 us at ss.
     - Breaks startup at ss, leaves fll_tau near its limit
     - Two sampling halves dumped on alternate half periods. C_int of 10 pF then proved too
       small (the loop ran faster than one period and fell into a limit cycle), so C_int is
       30 pF with a 10 pF shunt on vx and a degenerated V-to-I
     - startup and fll_tau at every corner, ripple_mv from osc
   * - 8
     - Sign-off time. About 243 full lock transients, plus faults, against a 30 minute aim.
     - Misses the aim, nears the CI limit
     - Warm starts from .ic near lock, a trim code computed from one mid-code run and
       confirmed with at most two more, faults on short rows
     - .ci/run prints its elapsed time
   * - 9
     - Trim step above code 32. The two-range DAC's upper unit is 1.07% of C_S at code 32,
       so a die that trims to codes 32 to 35 keeps up to 0.54% of error. The three corner
       dies trimmed to other codes and hid it.
     - Breaks trim_residual on some dies
     - Segmented DAC: trim5 to trim3 choose one of eight segments, and trim2 to trim0 add
       binary units of a fixed share of that segment's base, so every step stays under
       0.9% of C_S
     - cs bench over all 64 codes at every corner and on 12 mismatch samples (cs_step_max,
       cs_step_min), trim_residual
   * - 10
     - Floating trim units. A deselected group's bottom plates float behind off NMOS, are
       pumped below ground at each dump (-0.29 V at tt) and drift for hundreds of
       microseconds. At tt, code 32, the locked frequency rose 0.12% from 14 to 190 us.
     - A frequency that depends on the code's history
     - Every unit has its own switches, and an idle unit holds both plates on the sampling
       node, so no node of C_S floats in any code
     - osc_drift (last 20 periods against the 20 before them) at every corner
   * - 11
     - Bias stall with the supply up. At ss, -40 C, 1.4 V a bias released from
       rb_top = rb_bot = 0.9 V with vbn = 0 still carried 50 pA after 60 us. Only the
       supply ramp's kick started it.
     - A brown-out leaves the timer dead
     - A start-up sensor referenced to the rails: a stack of long lvt PMOS into a sense
       node that an NMOS copy of I_B pulls down, and an injector on rb_top while the node
       is high
     - bias_restart (ten stalled states) and startup_current at every corner
   * - 12
     - Devices that cannot be drawn. Magic draws res_high_po only at 0.35, 0.69, 1.41,
       2.85 and 5.73 um and cap_mim_m3_1 up to 30 um a side, and the array used 1 um
       res_high_po and two 45 um MIMs.
     - No drawn array can match its schematic
     - The array is written as the unit strips that the layout draws (res_high_po at
       1.41 um, res_generic_po at 1 um, each strip with its own heads) and C_REF as four
       30 um MIM units. The pair's drift was measured again on the strips, which kept
       I_G/I_H at 0.60
     - LVS of medro_rarray, rarray_vref, the rpair bench at every corner, and freq on the
       extracted core
   * - 13
     - Fast corner out of range. With code 100000 at the start of segment 4, the range is
       +32% and -24% about it, so a die at 1.00 MHz at code 100000 has -1.0% of headroom at
       ff with 3 sigma.
     - Breaks trim_range at ff
     - Code 100000 is aimed at 0.95 to 0.97 MHz at tt, which osc_typ allows
     - osc_typ, trim_range at ff (the range bench prints both ends)
   * - 14
     - Idle units shrink the span. Eight LSB arrays leave 1.28 C(0) idle at code 0 and
       0.55 C(0) at code 63, so with 10% of each unit as parasitic on the sampling node a
       drawn span of 1.73 falls to 1.58.
     - Breaks trim_range at ss or ff
     - The units are sized from the measured effective span and steps
     - cs_span at least 1.70 at every corner and on the mismatch samples
   * - 15
     - Idle-unit leakage at ff, 125 C. An off lvt PMOS from vdd for each idle unit leaks
       about 0.16 uA at V_SD = 0.3 VDD, four times the 2 uA that the loop balances.
     - Breaks freq at ff, 125 C
     - Idle units stay on the sampling node, and their select NMOS to vss is long
     - cs_leak at most 4 nA per half at every corner, freq at 125 C
   * - 16
     - The planted circuit fault escapes. R_C drawn as res_generic_po of the same value
       moves R_C/R_B by 2 to 3% over temperature and the passive corners, so the phase
       margin moves under 1 degree.
     - The specification's circuit fault is not caught
     - The planted slip is R_C at half its strips, in schematic and layout alike
     - ota_pm with the fault rc_half_strips
   * - 17
     - The planted layout fault cannot be seen. Exchanging two identical strips between R_T
       and R_D leaves each chain with its count, so the merged netlists are identical.
     - The specification's layout fault is not caught
     - The planted slip moves one strip from R_D's chain into R_T's (13 and 27 strips)
     - LVS of medro_rarray and rarray_vref, with the faults strip_moved_lvs and
       strip_moved_vref
   * - 18
     - A linear 6-bit C-DAC spanning 1.76:1 has a largest step of 1.2% of the smallest
       C_S, so the error after trim can reach 0.6%. A single die per corner can hide this.
     - Breaks trim_residual on some dies
     - trim reports as residual_pct the larger of the error at the chosen code and half
       the larger step to its neighbours, so the row bounds every die at that code
     - trim_residual, and the cs bench's step figures (case 9)
   * - 19
     - The temperature retune has no defined direction, base or end stops, so 1 - 2 can
       wrap to code 63.
     - Breaks freq in the field
     - The trim output is the stored code plus a signed correction, clamped to 0 to 63,
       and a higher code lowers the frequency
     - Not built yet: comes with the trim logic and its bench
   * - 20
     - startup, lock and supply ran untrimmed at code 100000, where ss locks near
       0.8 MHz, so tau and the start-up time read short.
     - Hides a startup or fll_tau miss
     - supply, startup and lock search their own corner's trim code at 27 C and 1.8 V
       first, as trim does
     - supply_sens, startup, fll_tau
   * - 21
     - The temperature budget omits the 0.5% trim residual, which the freq row includes.
     - Breaks freq by 0.1% on paper
     - The budget carries the residual, and the resistor pair's share is held to -1.7%
     - freq at every corner; the datasheet's budget is not written yet
   * - 22
     - Trim pins power the disabled domain. The segment decoder passes trim5 through lvt
       transmission gates whose bodies sit on vdd_core, so with ena low and trim5 high the
       pins forward-bias into the collapsed well and vdd_core settles near 1 V.
     - Off current of several uA against 200 nA; the supply ramp with ena low fails
     - The trim pins are gated with run on vdd in medro_enable, so they reach medro_sc low
       while disabled
     - Not built yet: comes with the enable input and medro_enable, with the off-current
       row at codes 0, 31, 32 and 63
   * - 23
     - lvt devices on the always-on supply. With clk_out held low, medro_buf's lvt PMOS are
       off across 1.98 V and leak about 8 uA at ff, 125 C.
     - Off current far above 200 nA at ff
     - pfet_01v8_hvt or long channels for every device that is off across the full supply
       while disabled, and an hvt header
     - Not built yet: comes with the enable input, with the off-current row at every corner
   * - 24
     - Idle-unit parasitics on the drawn C_S. A parasitic share p on an idle unit's switched
       plate lowers f at code 32 by about 0.31p against code 63, which re-sizing the fixed
       plate cannot recover.
     - osc_typ or trim_range at ff fails on the drawn network
     - Switches at each unit, and estimated wire loads in medro_sc's schematic now (72 fF on
       each sampling node, 0.85 fF on each unit's switched plate), with the units re-sized
       on them. The drawn network's own extraction comes when it is drawn
     - cs bench on the schematic with the wire loads (cs_span, cs_step_max, cs_step_min),
       osc_typ, trim_range
   * - 25
     - A stopped core holds osc high, and the enable's storage has no power-up state, so a
       supply ramp with ena low or a short ena pulse can put a long high pulse on clk_out.
     - A false clock edge to the radio's timer
     - run defined low after a supply ramp with ena low, and clk_out masked until the first
       falling edge of osc after each wake
     - Not built yet: comes with the enable input and its sequence benches
   * - 26
     - The transistor corner moves the locked frequency. The kit ties the poly CD to the
       transistor corner and moves the two poly types in opposite directions, so at fixed
       passives f at code 100000 moved 9.4 to 10.0% from ss to ff, and dies whose passives
       lie against their transistors fell outside the trim range.
     - Breaks trim_range and trim_residual on dies that the locked corners do not pair
     - R_H drawn at 2.85 um and R_G at 1.13 um, which cuts the spread to 6.7 to 7.1%, and
       the trim DAC widened to every step at or under 1.0%. The rest of the CD shift is kept,
       because the locked corners need it: a CD-neutral array put the fast corner's code 63
       above 1.00 MHz. Dies that stay outside the range are listed with their figures
     - `make sweep` (doc/sweep.md), range and trim at the crossing dies with `make crossings`,
       the row die_range in signoff/medro_dies.toml for the die it covers, and the dies
       left out in signoff/pending

   * - 27
     - The retune is checked on transistors at -40 and 125 C only; near -30 C, where group
       0's entry is 0, the slow corner runs over 1% low.
     - Misses freq_tight between bins
     - None; documents say so
     - Not covered
