Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in
it and worked cases by hand from the kit's model cards. A second reading of the plan
against the specification added cases 9 to 12. Every fix below is in the design. The last
column names the sign-off row or bench that covers the case, or the part that will.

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
       span is lopsided (about 0.80 to 1.30 of typical), so trim5 also selects a 1.76 times
       larger unit for the lower five bits above code 32, with binary steps within each range
       and code 100000 near 1.00 MHz at tt
     - osc_typ, trim_range, trim_residual (see case 9)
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
     - A linear 6-bit C-DAC spanning 1.76:1 has a largest step of 1.2% of the smallest
       C_S, so the error after trim can reach 0.6%. A single die per corner can hide this.
     - Breaks trim_residual on some dies
     - trim reports as residual_pct the larger of the error at the chosen code and half
       the larger step to its neighbours, so the row bounds every die at that code. The
       two-range DAC of case 5 keeps that under 0.5% where each corner trims; its largest
       step, just above code 32, is still about 1.1%
     - trim_residual
   * - 10
     - The temperature retune has no defined direction, base or end stops, so 1 - 2 can
       wrap to code 63.
     - Breaks freq in the field
     - The trim output is the stored code plus a signed correction, clamped to 0 to 63,
       and a higher code lowers the frequency
     - Not built yet: comes with the trim logic and its bench
   * - 11
     - startup, lock and supply ran untrimmed at code 100000, where ss locks near
       0.8 MHz, so tau and the start-up time read short.
     - Hides a startup or fll_tau miss
     - supply, startup and lock search their own corner's trim code at 27 C and 1.8 V
       first, as trim does
     - supply_sens, startup, fll_tau
   * - 12
     - The temperature budget omits the 0.5% trim residual, which the freq row includes.
     - Breaks freq by 0.1% on paper
     - The budget carries the residual, and the resistor pair's share is held to -1.7%
     - freq at every corner
