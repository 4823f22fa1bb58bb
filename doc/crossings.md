# Crossings

Each block's shortest bench at the crossings of the specification's ranges that the locked corners leave out, from `make crossings` (signoff sim on benches/crossings.toml, the drawn core extracted and the other cells schematic), run on 2026-12-25. The first line of each entry is what the bench printed, and the rows below it are signoff's table for that run. A run that failed is kept with its message. The rows that the specification gives at typical only (osc_typ and idd) are judged at each crossing too, because a corner named on the command line replaces each row's own corners, so their status there says nothing.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.4 V | -40 C | typical |
| fast_hot_low | ff | 1.4 V | 125 C | low |
| slow_rc_low | ss | 1.4 V | -40 C | low |
| fast_rc_high | ff | 1.98 V | 125 C | high |

## bias

slow_cold: `bias slow_cold: ib_final=3.3931e-07, t_start=1.4191e-05, ib_ua=0.33931, t_start_us=14.191`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator from zero current on a 10 us supply ramp: time to reach 95% of its final current | at most 20 | 14.191 | us | slow_cold | 14.191 | 14.191 | met |

fast_hot_low: `bias fast_hot_low: ib_final=7.1692e-07, t_start=9.5386e-06, ib_ua=0.71692, t_start_us=9.5386`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator from zero current on a 10 us supply ramp: time to reach 95% of its final current | at most 20 | 9.5386 | us | fast_hot_low | 9.5386 | 9.5386 | met |

slow_rc_low: `bias slow_rc_low: ib_final=4.4171e-07, t_start=1.0603e-05, ib_ua=0.44171, t_start_us=10.603`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator from zero current on a 10 us supply ramp: time to reach 95% of its final current | at most 20 | 10.603 | us | slow_rc_low | 10.603 | 10.603 | met |

fast_rc_high: `bias fast_rc_high: ib_final=4.682e-07, t_start=6.5323e-06, ib_ua=0.4682, t_start_us=6.5323`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator from zero current on a 10 us supply ramp: time to reach 95% of its final current | at most 20 | 6.5323 | us | fast_rc_high | 6.5323 | 6.5323 | met |

## restart

slow_cold: `restart slow_cold: ib_final0=3.3929e-07, iota_final0=7.6084e-06, ib_final1=3.3929e-07, iota_final1=7.6084e-06, ib_final2=3.3929e-07, iota_final2=7.6084e-06, ib_final3=3.3929e-07, iota_final3=7.6084e-06, ib_final4=3.3929e-07, iota_final4=7.6084e-06, ib_final5=3.3929e-07, iota_final5=7.6084e-06, ib_final6=3.3929e-07, iota_final6=7.6084e-06, ib_final7=3.3929e-07, iota_final7=7.6084e-06, ib_final8=3.3929e-07, iota_final8=7.6084e-06, ib_final9=3.3929e-07, iota_final9=7.6084e-06, i_stack=3.6889e-10, ib_ua=0.33929, ota_ratio_min=22.425, i_startup_na=0.36889, t_drop0_us=3.258, t_drop100_us=3.258, t_drop200_us=3.258, t_drop300_us=3.258, t_drop400_us=3.258, t_drop500_us=3.258 and 5 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator released with the supply up from rb_top = rb_bot = vdd down to vdd - 0.9 V in 0.1 V steps and vbn = 0: last time any copy is more than 5% off its final current | at most 20 | 3.258 | us | slow_cold | 3.258 | 3.258 | met |
| Current of the bias start-up once the bias runs, from the restart transient | at most 100 | 0.36889 | nA | slow_cold | 0.36889 | 0.36889 | met |

fast_hot_low: `restart fast_hot_low: ib_final0=7.1686e-07, iota_final0=1.5891e-05, ib_final1=7.1686e-07, iota_final1=1.5891e-05, ib_final2=7.1686e-07, iota_final2=1.5891e-05, ib_final3=7.1686e-07, iota_final3=1.5891e-05, ib_final4=7.1686e-07, iota_final4=1.5891e-05, ib_final5=7.1686e-07, iota_final5=1.5891e-05, ib_final6=7.1686e-07, iota_final6=1.5891e-05, ib_final7=7.1686e-07, iota_final7=1.5891e-05, ib_final8=7.1686e-07, iota_final8=1.5891e-05, ib_final9=7.1686e-07, iota_final9=1.5891e-05, i_stack=1.3436e-08, ib_ua=0.71686, ota_ratio_min=22.168, i_startup_na=13.436, t_drop0_us=1.2311, t_drop100_us=1.2311, t_drop200_us=1.2311, t_drop300_us=1.2311, t_drop400_us=1.2211, t_drop500_us=1.2211 and 5 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator released with the supply up from rb_top = rb_bot = vdd down to vdd - 0.9 V in 0.1 V steps and vbn = 0: last time any copy is more than 5% off its final current | at most 20 | 1.2311 | us | fast_hot_low | 1.2311 | 1.2311 | met |
| Current of the bias start-up once the bias runs, from the restart transient | at most 100 | 13.436 | nA | fast_hot_low | 13.436 | 13.436 | met |

slow_rc_low: `restart slow_rc_low: ib_final0=4.4167e-07, iota_final0=9.9104e-06, ib_final1=4.4167e-07, iota_final1=9.9104e-06, ib_final2=4.4167e-07, iota_final2=9.9104e-06, ib_final3=4.4167e-07, iota_final3=9.9104e-06, ib_final4=4.4167e-07, iota_final4=9.9104e-06, ib_final5=4.4167e-07, iota_final5=9.9104e-06, ib_final6=4.4167e-07, iota_final6=9.9104e-06, ib_final7=4.4167e-07, iota_final7=9.9104e-06, ib_final8=4.4167e-07, iota_final8=9.9104e-06, ib_final9=4.4167e-07, iota_final9=9.9104e-06, i_stack=2.8492e-10, ib_ua=0.44167, ota_ratio_min=22.439, i_startup_na=0.28492, t_drop0_us=2.7452, t_drop100_us=2.7452, t_drop200_us=2.7452, t_drop300_us=2.7452, t_drop400_us=2.7252, t_drop500_us=2.7252 and 5 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator released with the supply up from rb_top = rb_bot = vdd down to vdd - 0.9 V in 0.1 V steps and vbn = 0: last time any copy is more than 5% off its final current | at most 20 | 2.7452 | us | slow_rc_low | 2.7452 | 2.7452 | met |
| Current of the bias start-up once the bias runs, from the restart transient | at most 100 | 0.28492 | nA | slow_rc_low | 0.28492 | 0.28492 | met |

fast_rc_high: `restart fast_rc_high: ib_final0=4.6818e-07, iota_final0=1.0306e-05, ib_final1=4.6818e-07, iota_final1=1.0306e-05, ib_final2=4.6818e-07, iota_final2=1.0306e-05, ib_final3=4.6818e-07, iota_final3=1.0306e-05, ib_final4=4.6818e-07, iota_final4=1.0306e-05, ib_final5=4.6818e-07, iota_final5=1.0306e-05, ib_final6=4.6818e-07, iota_final6=1.0306e-05, ib_final7=4.6818e-07, iota_final7=1.0306e-05, ib_final8=4.6818e-07, iota_final8=1.0306e-05, ib_final9=4.6818e-07, iota_final9=1.0306e-05, i_stack=7.3385e-08, ib_ua=0.46818, ota_ratio_min=22.013, i_startup_na=73.385, t_drop0_us=1.2955, t_drop100_us=1.2905, t_drop200_us=1.2905, t_drop300_us=1.2858, t_drop400_us=1.2807, t_drop500_us=1.2751 and 5 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator released with the supply up from rb_top = rb_bot = vdd down to vdd - 0.9 V in 0.1 V steps and vbn = 0: last time any copy is more than 5% off its final current | at most 20 | 1.2955 | us | fast_rc_high | 1.2955 | 1.2955 | met |
| Current of the bias start-up once the bias runs, from the restart transient | at most 100 | 73.385 | nA | fast_rc_high | 73.385 | 73.385 | met |

## ota_pm

slow_cold: `ota_pm slow_cold vdd=1.4: offset_uv=-5.661, idd_ua=14.666, vds_margin_v=0.25341, gain_db=78.117..78.117, ugf=2.2829e+06, phase_ugf=-102.9, ugf_mhz=2.2829, pm_deg=77.102`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA as a unity-gain buffer with its real load: phase margin | at least 55 | 76.287 | deg | slow_cold vdd=1.98 | 76.287 | 77.102 | met on the schematic |

fast_hot_low: `ota_pm fast_hot_low vdd=1.4: offset_uv=158.99, idd_ua=33.891, vds_margin_v=0.416, gain_db=67.978..67.978, ugf=2.9063e+06, phase_ugf=-108.89, ugf_mhz=2.9063, pm_deg=71.112`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA as a unity-gain buffer with its real load: phase margin | at least 55 | 69.081 | deg | fast_hot_low vdd=1.98 | 69.081 | 71.112 | met on the schematic |

slow_rc_low: `ota_pm slow_rc_low vdd=1.4: offset_uv=4.7371, idd_ua=18.115, vds_margin_v=0.23494, gain_db=77.961..77.961, ugf=3.1608e+06, phase_ugf=-106.71, ugf_mhz=3.1608, pm_deg=73.291`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA as a unity-gain buffer with its real load: phase margin | at least 55 | 73.194 | deg | slow_rc_low vdd=1.98 | 73.194 | 73.291 | met on the schematic |

fast_rc_high: `ota_pm fast_rc_high vdd=1.4: offset_uv=123.15, idd_ua=25.762, vds_margin_v=0.47737, gain_db=69.986..69.986, ugf=1.7299e+06, phase_ugf=-103.7, ugf_mhz=1.7299, pm_deg=76.301`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA as a unity-gain buffer with its real load: phase margin | at least 55 | 74.702 | deg | fast_rc_high vdd=1.98 | 74.702 | 76.301 | met on the schematic |

## rpair

slow_cold: `rpair slow_cold: vref_ratio=0.7, isc_ua=1.4167, drift_cold_pct=-1.2729, drift_hot_pct=-1.6161`

fast_hot_low: `rpair fast_hot_low: vref_ratio=0.7, isc_ua=1.5484, drift_cold_pct=-1.682, drift_hot_pct=-1.211`

slow_rc_low: `rpair slow_rc_low: vref_ratio=0.7, isc_ua=1.7167, drift_cold_pct=-1.0439, drift_hot_pct=-1.8404`

fast_rc_high: `rpair fast_rc_high: vref_ratio=0.7, isc_ua=1.6126, drift_cold_pct=-1.8088, drift_hot_pct=-1.0884`

## cs

slow_cold: `cs slow_cold: cs_span=1.7246, step_max_pct=0.89183, step_min_pct=0.8421, leak_na=0.02632, c0_pf=1.2497, c32_pf=1.6477, c63_pf=2.1552`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC leakage of a sampling node held at vx, worst half and code | at most 4 | 0.02632 | nA | slow_cold | 0.02632 | 0.02632 | met on the schematic |

fast_hot_low: `cs fast_hot_low: cs_span=1.6652, step_max_pct=0.85416, step_min_pct=0.76611, leak_na=0.70571, c0_pf=1.1135, c32_pf=1.4365, c63_pf=1.8542`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC leakage of a sampling node held at vx, worst half and code | at most 4 | 0.70571 | nA | fast_hot_low | 0.70571 | 0.70571 | met on the schematic |

slow_rc_low: `cs slow_rc_low: cs_span=1.6635, step_max_pct=0.85276, step_min_pct=0.76454, leak_na=0.02632, c0_pf=1.1149, c32_pf=1.4374, c63_pf=1.8546`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC leakage of a sampling node held at vx, worst half and code | at most 4 | 0.02632 | nA | slow_rc_low | 0.02632 | 0.02632 | met on the schematic |

fast_rc_high: `cs fast_rc_high: cs_span=1.7884, step_max_pct=0.97888, step_min_pct=0.87894, leak_na=0.79223, c0_pf=1.389, c32_pf=1.8739, c63_pf=2.4841`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC leakage of a sampling node held at vx, worst half and code | at most 4 | 0.79223 | nA | fast_rc_high | 0.79223 | 0.79223 | met on the schematic |

## relax

slow_cold: `relax slow_cold: t1=none, t2=none, t3=none, vdd_v=1.3999, tf=2.8061e-05, idd=-1.2267e-06, d1=1.0515e-08, d2=1.052e-08, d3=1.1619e-08, d4=1.1626e-08, clk_rise=2.5127e-09, clk_fall=1.0743e-09, f_mhz=1.0174, k_mhz_per_v=4.3283, vctrl_lock_v=0.89598, duty_pct=52.59, dead_ns=10.515, idd_ua=1.2267, clk_rise_ns=2.5127, clk_fall_ns=1.0743`

fast_hot_low: `relax fast_hot_low: t3=none, vdd_v=1.3999, t1=3.7864e-06..2.7422e-05, t2=5.101e-06..2.7923e-05, tf=7.9443e-06, idd=-9.9919e-07, d1=6.4648e-09, d2=6.4545e-09, d3=8.3657e-09, d4=8.3533e-09, clk_rise=2.2197e-09, clk_fall=1.203e-09, f_mhz=1.0206, k_mhz_per_v=5.1978, vctrl_lock_v=0.69604, duty_pct=54.452, dead_ns=6.4545, idd_ua=0.99919, clk_rise_ns=2.2197, clk_fall_ns=1.203`

slow_rc_low: `relax slow_rc_low: t1=none, t2=none, t3=none, vdd_v=1.3999, tf=2.3272e-05, idd=-1.0064e-06, d1=9.6453e-09, d2=9.6459e-09, d3=1.0608e-08, d4=1.0585e-08, clk_rise=2.5138e-09, clk_fall=1.0738e-09, f_mhz=0.92512, k_mhz_per_v=5.0526, vctrl_lock_v=0.86482, duty_pct=53.184, dead_ns=9.6453, idd_ua=1.0064, clk_rise_ns=2.5138, clk_fall_ns=1.0738`

fast_rc_high: `relax fast_rc_high: t2=none, t3=none, vdd_v=1.9799, t1=5.7635e-06..2.7133e-05, tf=1.824e-05, idd=-1.866e-06, d1=5.2333e-09, d2=5.2346e-09, d3=5.3558e-09, d4=5.3521e-09, clk_rise=1.5202e-09, clk_fall=8.577e-10, f_mhz=1.0401, k_mhz_per_v=4.0957, vctrl_lock_v=0.79022, duty_pct=51.858, dead_ns=5.2333, idd_ua=1.866, clk_rise_ns=1.5202, clk_fall_ns=0.8577`

## osc

slow_cold: `osc slow_cold: f_mhz=0.98956, spread_pct=0.0068382, duty_pct=52.562, idd_ua=16.787, vctrl_v=0.89276, ripple_mv=61.295, drift_pct=0.0011795, drift_signed_pct=0.0011795, drift_start_us=49.022`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked frequency at mid trim code (100000), typical | at least 0.95, at most 1.05 | 0.98956 | MHz | slow_cold | 0.98956 | 0.98956 | met on the schematic |
| Locked: largest deviation of the last 20 periods from their mean, mid code | at most 0.2 | 0.0068382 | % | slow_cold | 0.0068382 | 0.0068382 | met on the schematic |
| Supply current, locked, mid code, typical, 1.8 V, 27 C | at most 30 | 16.787 | uA | slow_cold | 16.787 | 16.787 | met on the schematic |
| Locked frequency of the last 20 periods against the 20 before, ten loop time constants after the warm start | at most 0.005 | 0.0011795 | % | slow_cold | 0.0011795 | 0.0011795 | met on the schematic |

fast_hot_low (failed): `osc fast_hot_low: f_mhz=1.2518, spread_pct=0.027033, duty_pct=53.619, idd_ua=33.591, vctrl_v=0.74325, ripple_mv=65.83, drift_pct=0.00062071, drift_signed_pct=0.00062071, drift_start_us=57.787`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked frequency at mid trim code (100000), typical | at least 0.95, at most 1.05 | 1.2518 | MHz | fast_hot_low | 1.2518 | 1.2518 | missed on the schematic |
| Locked: largest deviation of the last 20 periods from their mean, mid code | at most 0.2 | 0.027033 | % | fast_hot_low | 0.027033 | 0.027033 | met on the schematic |
| Supply current, locked, mid code, typical, 1.8 V, 27 C | at most 30 | 33.591 | uA | fast_hot_low | 33.591 | 33.591 | missed on the schematic |
| Locked frequency of the last 20 periods against the 20 before, ten loop time constants after the warm start | at most 0.005 | 0.00062071 | % | fast_hot_low | 0.00062071 | 0.00062071 | met on the schematic |

slow_rc_low (failed): `osc slow_rc_low: f_mhz=1.3772, spread_pct=0.029629, duty_pct=52.509, idd_ua=21.398, vctrl_v=0.93858, ripple_mv=58.674, drift_pct=0.0028076, drift_signed_pct=0.0028076, drift_start_us=60.387`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked frequency at mid trim code (100000), typical | at least 0.95, at most 1.05 | 1.3772 | MHz | slow_rc_low | 1.3772 | 1.3772 | missed on the schematic |
| Locked: largest deviation of the last 20 periods from their mean, mid code | at most 0.2 | 0.029629 | % | slow_rc_low | 0.029629 | 0.029629 | met on the schematic |
| Supply current, locked, mid code, typical, 1.8 V, 27 C | at most 30 | 21.398 | uA | slow_rc_low | 21.398 | 21.398 | met on the schematic |
| Locked frequency of the last 20 periods against the 20 before, ten loop time constants after the warm start | at most 0.005 | 0.0028076 | % | slow_rc_low | 0.0028076 | 0.0028076 | met on the schematic |

fast_rc_high (failed): `osc fast_rc_high: f_mhz=0.70549, spread_pct=0.0036641, duty_pct=52.432, idd_ua=29.511, vctrl_v=0.71391, ripple_mv=107.14, drift_pct=0.00013483, drift_signed_pct=-0.00013483, drift_start_us=18.072`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked frequency at mid trim code (100000), typical | at least 0.95, at most 1.05 | 0.70549 | MHz | fast_rc_high | 0.70549 | 0.70549 | missed on the schematic |
| Locked: largest deviation of the last 20 periods from their mean, mid code | at most 0.2 | 0.0036641 | % | fast_rc_high | 0.0036641 | 0.0036641 | met on the schematic |
| Supply current, locked, mid code, typical, 1.8 V, 27 C | at most 30 | 29.511 | uA | fast_rc_high | 29.511 | 29.511 | met on the schematic |
| Locked frequency of the last 20 periods against the 20 before, ten loop time constants after the warm start | at most 0.005 | 0.00013483 | % | fast_rc_high | 0.00013483 | 0.00013483 | met on the schematic |

