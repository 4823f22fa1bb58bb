# Frequency mismatch by source

Every die needs three sigma of mismatch inside its trim range, so the mismatch sigma of the
untrimmed frequency takes up part of the range that the trim DAC spans. At the mid code
(32) at tt, 27 C and 1.8 V, most of that sigma came from the OTA's offset, and the OTA's
input pair and mirror were resized to cut it.

## How a source is switched

The kit draws a device's mismatch from `AGAUSS` scaled by `MC_MM_SWITCH`, `mismatch_factor`
and one matching constant per device family (`sw_mm_vth0_sky130_fd_pr__nfet_01v8`,
`sw_mm_sky130_fd_pr__res_high_po`, `sw_mm_cmim` and so on, in the combined models' global
parameters), divided by `sqrt(w l mult)`. With `--samples`, signoff writes a header with
`MC_MM_SWITCH=1` and a fixed `.option seed` for each sample. A family's constant cannot
isolate one source, because R_H, R_T, R_D, R_B and R_C are all res_high_po and the OTA's
transistors share their families with every other block.

The benches below therefore switch each instance instead. In the models used here `mult`
enters nothing but that square root, so a copy of the netlist with `mult=1e12` on every
instance outside the chosen source silences their mismatch without moving any value. Every
instance still draws its numbers in the same order, so within a sample each source keeps
the same draws as in the run with every source on, and the shifts add. The array's strips
are told apart by the ports that their chain joins (R_H from vx to vss, R_G from vdd to vx,
R_T from vdd to vref, R_D from vref to vss), which works on the extracted netlist as on the
schematic. C_S here means every MIM unit of medro_sc, which also holds C_int and C_VX.

| Bench | Kind | Prints |
|---|---|---|
| sigma | command: one lock run at code 32 for each source (settled for 6 us, 4 periods averaged) | f_SOURCE_mhz for ota, rh, rg, rt, rd, cs and all |
| vx_level | command: operating point of the bias, the array and the OTA as a unity-gain buffer on vref | offset_SOURCE_uv and vref_SOURCE_mv for ota, pair, mirror, rt, rd and all |
| vx_gain | command: vref moved by 5 nA injected into it, then two lock runs at code 32 | vref_step_mv, gain_pct_per_mv |

Locked, the loop holds vx at vref plus the OTA's offset, so the OTA, R_T and R_D move the
frequency only through the level of vx. vx_gain measured that gain as 0.640% per mV
(extracted core, tt, 2026-12-26), against 0.66% per mV from the lock equation. Those three
sources are read from vx_level and multiplied by it, which costs seconds instead of twelve
lock runs each. The other sources are locked.

Run every bench with

    make sigma

which uses `benches/sigma.toml` (every row of `signoff/medro.toml` plus the three benches
and a stretch row for each figure) and takes more than an hour of one core.

## Results

All figures are at tt, 27 C and 1.8 V with 12 fixed-seed samples on the extracted core
(bias, OTA and array drawn, the other cells from schematics), run on 2026-12-26. Twelve
samples leave about 20% of uncertainty on each sigma.

| Source | Measured by | Before | After |
|---|---|---|---|
| OTA, every device | vx_level, offset times 0.640%/mV | 816 uV, 0.52% | 490 uV, 0.31% |
| OTA input pair alone | vx_level | 443 uV, 0.28% | 438 uV, 0.28% |
| OTA mirror alone | vx_level | 979 uV, 0.63% | 241 uV, 0.15% |
| R_H | sigma, lock | 0.115% | unchanged |
| R_G | sigma, lock | 0.229% | unchanged |
| R_T | vx_level, vref times 0.640%/mV | 0.220 mV, 0.141% | unchanged |
| R_D | vx_level, vref times 0.640%/mV | 0.127 mV, 0.081% | unchanged |
| C_S | sigma, lock | 0.006% | unchanged |
| Root sum of squares | | 0.60% | 0.44% |
| All together | sigma, lock | 0.588% | 0.464% |

Before means the OTA of 2026-12-25 (input pair W/L 16/8, mirror 7.5/5), which is the OTA
in the design today. After means the pair at W/L 32/4 and the mirror at W/L 30/20, drawn
and extracted, which was not kept, because its ringing response to each dump took the
model out of agreement (design failure note on the lock point moved by the OTA's mirror).
The resistor array was since redrawn with R_H at 2.85 um and R_G at 1.13 um, whose shares
scale to about 0.06% and 0.20% by their areas (an estimate, not run). The passive sources
were not run again, because the OTA change leaves them alone. The OTA, R_T and R_D were
not locked on their own, and the sigma bench runs them if `SIGMA_SOURCES` names them.

At ff the trim range is limited by code 63, which must lock below 1.00 MHz. The range
bench there gives a headroom of 0.461% as the mean less three sigma of 12 samples
(extracted core, 2026-12-26), against 0.060% in the CI run of 2026-12-25. Code 63's own
sigma is 0.47% of its frequency. Part of that gain comes from the lock point, which the
long mirror moved down by about 0.4% at tt (the design failure note on the lock point
moved by the OTA's mirror).

The pair is now the largest source. It cannot grow further at this W/L, because its gate
capacitance loads the output of both OTA benches and takes ota_buffer_pm below 55 degrees
(the second attempt recorded under Frequency mismatch). Chopping the first stage from phi1 and phi2 would remove
both the pair's and the mirror's share, but it needs the phases at the OTA's ports and so
a change of the core's netlist.
