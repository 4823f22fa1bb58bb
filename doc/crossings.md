# Crossings

Each block's shortest bench at the crossings of the specification's ranges that the locked corners leave out, and the range and trim benches at the dies whose passives lie against their transistors, from `make crossings` (signoff sim on benches/crossings.toml, the drawn core extracted and the other cells schematic, nominal sample), run on 2026-12-26. The first line of each entry is what the bench printed, and the rows below it are signoff's table for that run. A run that failed is kept with its message. The rows that the specification gives at typical only (osc_typ and idd) are judged at each crossing too, because a corner named on the command line replaces each row's own corners, so their status there says nothing.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.4 V | -40 C | typical |
| fast_hot_low | ff | 1.4 V | 125 C | low |
| slow_rc_low | ss | 1.4 V | -40 C | low |
| fast_rc_high | ff | 1.98 V | 125 C | high |
| trim_ss_low | ss | 1.8 V | 27 C | low |
| trim_ff_high | ff | 1.8 V | 27 C | high |
| trim_tt_low | tt | 1.8 V | 27 C | low |
| trim_tt_high | tt | 1.8 V | 27 C | high |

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

slow_cold: `restart slow_cold: ib_final0=3.3929e-07, iota_final0=7.6084e-06, ib_final1=3.3929e-07, iota_final1=7.6084e-06, ib_final2=3.3929e-07, iota_final2=7.6084e-06, ib_final3=3.3929e-07, iota_final3=7.6084e-06, ib_final4=3.3929e-07, iota_final4=7.6084e-06, ib_final5=3.3929e-07, iota_final5=7.6084e-06, ib_final6=3.3929e-07, iota_final6=7.6084e-06, ib_final7=3.3929e-07, iota_final7=7.6084e-06, ib_final8=3.3929e-07, iota_final8=7.6084e-06, ib_final9=3.3929e-07, iota_final9=7.6084e-06, i_stack=3.6892e-10, ib_ua=0.33929, ota_ratio_min=22.425, i_startup_na=0.36892, t_drop0_us=3.2581, t_drop100_us=3.2581, t_drop200_us=3.2581, t_drop300_us=3.2581, t_drop400_us=3.2581, t_drop500_us=3.2581 and 5 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator released with the supply up from rb_top = rb_bot = vdd down to vdd - 0.9 V in 0.1 V steps and vbn = 0: last time any copy is more than 5% off its final current | at most 20 | 3.2581 | us | slow_cold | 3.2581 | 3.2581 | met |
| Current of the bias start-up once the bias runs, from the restart transient | at most 100 | 0.36892 | nA | slow_cold | 0.36892 | 0.36892 | met |

fast_hot_low: `restart fast_hot_low: ib_final0=7.1686e-07, iota_final0=1.5891e-05, ib_final1=7.1686e-07, iota_final1=1.5891e-05, ib_final2=7.1686e-07, iota_final2=1.5891e-05, ib_final3=7.1686e-07, iota_final3=1.5891e-05, ib_final4=7.1686e-07, iota_final4=1.5891e-05, ib_final5=7.1686e-07, iota_final5=1.5891e-05, ib_final6=7.1686e-07, iota_final6=1.5891e-05, ib_final7=7.1686e-07, iota_final7=1.5891e-05, ib_final8=7.1686e-07, iota_final8=1.5891e-05, ib_final9=7.1686e-07, iota_final9=1.5891e-05, i_stack=1.3436e-08, ib_ua=0.71686, ota_ratio_min=22.168, i_startup_na=13.436, t_drop0_us=1.2311, t_drop100_us=1.2311, t_drop200_us=1.2311, t_drop300_us=1.2311, t_drop400_us=1.221, t_drop500_us=1.221 and 5 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator released with the supply up from rb_top = rb_bot = vdd down to vdd - 0.9 V in 0.1 V steps and vbn = 0: last time any copy is more than 5% off its final current | at most 20 | 1.2311 | us | fast_hot_low | 1.2311 | 1.2311 | met |
| Current of the bias start-up once the bias runs, from the restart transient | at most 100 | 13.436 | nA | fast_hot_low | 13.436 | 13.436 | met |

slow_rc_low: `restart slow_rc_low: ib_final0=4.4167e-07, iota_final0=9.9104e-06, ib_final1=4.4167e-07, iota_final1=9.9104e-06, ib_final2=4.4167e-07, iota_final2=9.9104e-06, ib_final3=4.4167e-07, iota_final3=9.9104e-06, ib_final4=4.4167e-07, iota_final4=9.9104e-06, ib_final5=4.4167e-07, iota_final5=9.9104e-06, ib_final6=4.4167e-07, iota_final6=9.9104e-06, ib_final7=4.4167e-07, iota_final7=9.9104e-06, ib_final8=4.4167e-07, iota_final8=9.9104e-06, ib_final9=4.4167e-07, iota_final9=9.9104e-06, i_stack=2.8494e-10, ib_ua=0.44167, ota_ratio_min=22.439, i_startup_na=0.28494, t_drop0_us=2.747, t_drop100_us=2.747, t_drop200_us=2.747, t_drop300_us=2.727, t_drop400_us=2.727, t_drop500_us=2.727 and 5 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator released with the supply up from rb_top = rb_bot = vdd down to vdd - 0.9 V in 0.1 V steps and vbn = 0: last time any copy is more than 5% off its final current | at most 20 | 2.747 | us | slow_rc_low | 2.747 | 2.747 | met |
| Current of the bias start-up once the bias runs, from the restart transient | at most 100 | 0.28494 | nA | slow_rc_low | 0.28494 | 0.28494 | met |

fast_rc_high: `restart fast_rc_high: ib_final0=4.6818e-07, iota_final0=1.0306e-05, ib_final1=4.6818e-07, iota_final1=1.0306e-05, ib_final2=4.6818e-07, iota_final2=1.0306e-05, ib_final3=4.6818e-07, iota_final3=1.0306e-05, ib_final4=4.6818e-07, iota_final4=1.0306e-05, ib_final5=4.6818e-07, iota_final5=1.0306e-05, ib_final6=4.6818e-07, iota_final6=1.0306e-05, ib_final7=4.6818e-07, iota_final7=1.0306e-05, ib_final8=4.6818e-07, iota_final8=1.0306e-05, ib_final9=4.6818e-07, iota_final9=1.0306e-05, i_stack=7.3386e-08, ib_ua=0.46818, ota_ratio_min=22.013, i_startup_na=73.386, t_drop0_us=1.2955, t_drop100_us=1.2905, t_drop200_us=1.2905, t_drop300_us=1.2857, t_drop400_us=1.2806, t_drop500_us=1.275 and 5 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| k'-generator released with the supply up from rb_top = rb_bot = vdd down to vdd - 0.9 V in 0.1 V steps and vbn = 0: last time any copy is more than 5% off its final current | at most 20 | 1.2955 | us | fast_rc_high | 1.2955 | 1.2955 | met |
| Current of the bias start-up once the bias runs, from the restart transient | at most 100 | 73.386 | nA | fast_rc_high | 73.386 | 73.386 | met |

## ota_pm

slow_cold: `ota_pm slow_cold vdd=1.4: offset_uv=-5.661, idd_ua=14.622, vds_margin_v=0.25341, gain_db=78.117..78.117, ugf=2.2574e+06, phase_ugf=-103.03, ugf_mhz=2.2574, pm_deg=76.966`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA as a unity-gain buffer with its real load: phase margin | at least 55 | 76.138 | deg | slow_cold vdd=1.98 | 76.138 | 76.966 | met on the schematic |

fast_hot_low: `ota_pm fast_hot_low vdd=1.4: offset_uv=158.99, idd_ua=33.851, vds_margin_v=0.416, gain_db=67.978..67.978, ugf=2.8802e+06, phase_ugf=-109, ugf_mhz=2.8802, pm_deg=71.001`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA as a unity-gain buffer with its real load: phase margin | at least 55 | 69.016 | deg | fast_hot_low vdd=1.98 | 69.016 | 71.001 | met on the schematic |

slow_rc_low: `ota_pm slow_rc_low vdd=1.4: offset_uv=4.7371, idd_ua=18.064, vds_margin_v=0.23494, gain_db=77.961..77.961, ugf=3.1279e+06, phase_ugf=-106.81, ugf_mhz=3.1279, pm_deg=73.192`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA as a unity-gain buffer with its real load: phase margin | at least 55 | 73.079 | deg | slow_rc_low vdd=1.98 | 73.079 | 73.192 | met on the schematic |

fast_rc_high: `ota_pm fast_rc_high vdd=1.4: offset_uv=123.15, idd_ua=25.732, vds_margin_v=0.47737, gain_db=69.986, ugf=1.7138e+06, phase_ugf=-103.82, ugf_mhz=1.7138, pm_deg=76.182`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA as a unity-gain buffer with its real load: phase margin | at least 55 | 74.652 | deg | fast_rc_high vdd=1.98 | 74.652 | 76.182 | met on the schematic |

## rpair

slow_cold: `rpair slow_cold: vref_ratio=0.7, isc_ua=1.3942, drift_cold_pct=-1.2815, drift_hot_pct=-1.6036`

fast_hot_low: `rpair fast_hot_low: vref_ratio=0.7, isc_ua=1.5671, drift_cold_pct=-1.5395, drift_hot_pct=-1.3473`

slow_rc_low: `rpair slow_rc_low: vref_ratio=0.7, isc_ua=1.6895, drift_cold_pct=-1.0523, drift_hot_pct=-1.8281`

fast_rc_high: `rpair fast_rc_high: vref_ratio=0.7, isc_ua=1.6331, drift_cold_pct=-1.6592, drift_hot_pct=-1.2316`

## cs

slow_cold: `cs slow_cold: cs_span=1.7568, step_max_pct=0.94894, step_min_pct=0.83966, leak_na=0.02632, c0_pf=1.2439, c32_pf=1.6472, c63_pf=2.1852, lower_span=1.3243, upper_span=1.3266`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC leakage of a sampling node held at vx, worst half and code | at most 4 | 0.02632 | nA | slow_cold | 0.02632 | 0.02632 | met on the schematic |

fast_hot_low: `cs fast_hot_low: cs_span=1.6806, step_max_pct=0.90254, step_min_pct=0.7438, leak_na=0.70571, c0_pf=1.1226, c32_pf=1.4464, c63_pf=1.8867, lower_span=1.2884, upper_span=1.3044`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC leakage of a sampling node held at vx, worst half and code | at most 4 | 0.70571 | nA | fast_hot_low | 0.70571 | 0.70571 | met on the schematic |

slow_rc_low: `cs slow_rc_low: cs_span=1.6789, step_max_pct=0.90103, step_min_pct=0.74113, leak_na=0.02632, c0_pf=1.124, c32_pf=1.4473, c63_pf=1.8872, lower_span=1.2876, upper_span=1.3039`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC leakage of a sampling node held at vx, worst half and code | at most 4 | 0.02632 | nA | slow_rc_low | 0.02632 | 0.02632 | met on the schematic |

fast_rc_high: `cs fast_rc_high: cs_span=1.8369, step_max_pct=0.99638, step_min_pct=0.93796, leak_na=0.79223, c0_pf=1.3675, c32_pf=1.8627, c63_pf=2.5119, lower_span=1.3621, upper_span=1.3485`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC leakage of a sampling node held at vx, worst half and code | at most 4 | 0.79223 | nA | fast_rc_high | 0.79223 | 0.79223 | met on the schematic |

## relax

slow_cold: `relax slow_cold: t1=none, t2=none, t3=none, vdd_v=1.3999, tf=2.806e-05, idd=-1.2284e-06, d1=1.0514e-08, d2=1.0518e-08, d3=1.1624e-08, d4=1.1629e-08, clk_rise=2.5148e-09, clk_fall=1.0744e-09, f_mhz=1.0175, k_mhz_per_v=4.3282, vctrl_lock_v=0.89596, duty_pct=52.6, dead_ns=10.514, idd_ua=1.2284, clk_rise_ns=2.5148, clk_fall_ns=1.0744`

fast_hot_low: `relax fast_hot_low: t3=none, vdd_v=1.3999, t1=3.7867e-06..2.7423e-05, t2=5.1017e-06..2.7923e-05, tf=7.9449e-06, idd=-1.0008e-06, d1=6.4644e-09, d2=6.4662e-09, d3=8.3656e-09, d4=8.3654e-09, clk_rise=2.2203e-09, clk_fall=1.1999e-09, f_mhz=1.0207, k_mhz_per_v=5.205, vctrl_lock_v=0.69602, duty_pct=54.462, dead_ns=6.4644, idd_ua=1.0008, clk_rise_ns=2.2203, clk_fall_ns=1.1999`

slow_rc_low: `relax slow_rc_low: t1=none, t2=none, t3=none, vdd_v=1.3999, tf=2.3273e-05, idd=-1.0072e-06, d1=9.6455e-09, d2=9.6517e-09, d3=1.0608e-08, d4=1.0592e-08, clk_rise=2.5138e-09, clk_fall=1.0736e-09, f_mhz=0.92511, k_mhz_per_v=5.0515, vctrl_lock_v=0.86482, duty_pct=53.179, dead_ns=9.6455, idd_ua=1.0072, clk_rise_ns=2.5139, clk_fall_ns=1.0736`

fast_rc_high: `relax fast_rc_high: t2=none, t3=none, vdd_v=1.9799, t1=5.7635e-06..2.7133e-05, tf=1.8239e-05, idd=-1.8653e-06, d1=5.2333e-09, d2=5.233e-09, d3=5.3572e-09, d4=5.3537e-09, clk_rise=1.5124e-09, clk_fall=8.5997e-10, f_mhz=1.0401, k_mhz_per_v=4.0946, vctrl_lock_v=0.79021, duty_pct=51.858, dead_ns=5.233, idd_ua=1.8653, clk_rise_ns=1.5124, clk_fall_ns=0.85997`

## osc

slow_cold: `osc slow_cold: f_mhz=0.97439, spread_pct=0.0011453, duty_pct=52.591, idd_ua=16.684, vctrl_v=0.88931, ripple_mv=60.616, drift_pct=5.6782e-05, drift_signed_pct=-5.6782e-05, drift_start_us=48.709`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked frequency at mid trim code (100000), typical | at least 0.95, at most 1.05 | 0.97439 | MHz | slow_cold | 0.97439 | 0.97439 | met on the schematic |
| Locked: largest deviation of the last 20 periods from their mean, mid code | at most 0.2 | 0.0011453 | % | slow_cold | 0.0011453 | 0.0011453 | met on the schematic |
| Supply current, locked, mid code, typical, 1.8 V, 27 C | at most 30 | 16.684 | uA | slow_cold | 16.684 | 16.684 | met on the schematic |
| Locked frequency of the last 20 periods against the 20 before, ten loop time constants after the warm start | at most 0.005 | 5.6782e-05 | % | slow_cold | 5.6782e-05 | 5.6782e-05 | met on the schematic |

fast_hot_low (failed): `osc fast_hot_low: f_mhz=1.2563, spread_pct=0.026252, duty_pct=53.602, idd_ua=33.577, vctrl_v=0.74413, ripple_mv=65.151, drift_pct=0.0033326, drift_signed_pct=-0.0033326, drift_start_us=57.601`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked frequency at mid trim code (100000), typical | at least 0.95, at most 1.05 | 1.2563 | MHz | fast_hot_low | 1.2563 | 1.2563 | missed on the schematic |
| Locked: largest deviation of the last 20 periods from their mean, mid code | at most 0.2 | 0.026252 | % | fast_hot_low | 0.026252 | 0.026252 | met on the schematic |
| Supply current, locked, mid code, typical, 1.8 V, 27 C | at most 30 | 33.577 | uA | fast_hot_low | 33.577 | 33.577 | missed on the schematic |
| Locked frequency of the last 20 periods against the 20 before, ten loop time constants after the warm start | at most 0.005 | 0.0033326 | % | fast_hot_low | 0.0033326 | 0.0033326 | met on the schematic |

slow_rc_low (failed): `osc slow_rc_low: f_mhz=1.3465, spread_pct=0.0093596, duty_pct=52.541, idd_ua=21.234, vctrl_v=0.93248, ripple_mv=58.402, drift_pct=0.00032371, drift_signed_pct=0.00032371, drift_start_us=60.21`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked frequency at mid trim code (100000), typical | at least 0.95, at most 1.05 | 1.3465 | MHz | slow_rc_low | 1.3465 | 1.3465 | missed on the schematic |
| Locked: largest deviation of the last 20 periods from their mean, mid code | at most 0.2 | 0.0093596 | % | slow_rc_low | 0.0093596 | 0.0093596 | met on the schematic |
| Supply current, locked, mid code, typical, 1.8 V, 27 C | at most 30 | 21.234 | uA | slow_rc_low | 21.234 | 21.234 | met on the schematic |
| Locked frequency of the last 20 periods against the 20 before, ten loop time constants after the warm start | at most 0.005 | 0.00032371 | % | slow_rc_low | 0.00032371 | 0.00032371 | met on the schematic |

fast_rc_high (failed): `osc fast_rc_high: f_mhz=0.7174, spread_pct=0.0044106, duty_pct=52.388, idd_ua=29.544, vctrl_v=0.71701, ripple_mv=104.8, drift_pct=0.00036732, drift_signed_pct=0.00036732, drift_start_us=19.203`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked frequency at mid trim code (100000), typical | at least 0.95, at most 1.05 | 0.7174 | MHz | fast_rc_high | 0.7174 | 0.7174 | missed on the schematic |
| Locked: largest deviation of the last 20 periods from their mean, mid code | at most 0.2 | 0.0044106 | % | fast_rc_high | 0.0044106 | 0.0044106 | met on the schematic |
| Supply current, locked, mid code, typical, 1.8 V, 27 C | at most 30 | 29.544 | uA | fast_rc_high | 29.544 | 29.544 | met on the schematic |
| Locked frequency of the last 20 periods against the 20 before, ten loop time constants after the warm start | at most 0.005 | 0.00036732 | % | fast_rc_high | 0.00036732 | 0.00036732 | met on the schematic |

## range

trim_ss_low: `range trim_ss_low: headroom_pct=-4.7728, f_code0_mhz=1.7435, f_code63_mhz=1.0477`

trim_ff_high: `range trim_ff_high: headroom_pct=-1.1372, f_code0_mhz=0.98863, f_code63_mhz=0.54129`

trim_tt_low: `range trim_tt_low: headroom_pct=-1.2567, f_code0_mhz=1.6897, f_code63_mhz=1.0126`

trim_tt_high: `range trim_tt_high: headroom_pct=2.2466, f_code0_mhz=1.0225, f_code63_mhz=0.56116`

## trim

trim_ss_low (failed): `trim trim_ss_low temp=27.0 vdd=1.8: err_pct=4.772, residual_pct=4.7716, code=63, retune_err_pct=4.772, retune_code=63`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency error from 1.00 MHz after trim at 27 C, 1.8 V | at least -3, at most 3 | 4.772 | % | trim_ss_low temp=27.0 vdd=1.8 | 4.772 | 4.772 | missed on the schematic |
| Frequency error from 1.00 MHz after trim (stretch) | at least -1, at most 1 | 4.772 | % | trim_ss_low temp=27.0 vdd=1.8 | 4.772 | 4.772 | missed on the schematic (stretch) |
| Residual error after trim, at 27 C and 1.8 V | at most 0.5 | 4.7716 | % | trim_ss_low temp=27.0 vdd=1.8 | 4.7716 | 4.7716 | missed on the schematic |
| Frequency error after the temperature retune (factory code plus the table's correction), transistors | at least -1, at most 1 | 4.772 | % | trim_ss_low temp=27.0 vdd=1.8 | 4.772 | 4.772 | missed on the schematic |

trim_ff_high (failed): `trim trim_ff_high temp=27.0 vdd=1.8: err_pct=-1.1367, residual_pct=1.1363, code=0, retune_err_pct=-1.1367, retune_code=0`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency error from 1.00 MHz after trim at 27 C, 1.8 V | at least -3, at most 3 | -1.1367 | % | trim_ff_high temp=27.0 vdd=1.8 | -1.1367 | -1.1367 | met on the schematic |
| Frequency error from 1.00 MHz after trim (stretch) | at least -1, at most 1 | -1.1367 | % | trim_ff_high temp=27.0 vdd=1.8 | -1.1367 | -1.1367 | missed on the schematic (stretch) |
| Residual error after trim, at 27 C and 1.8 V | at most 0.5 | 1.1363 | % | trim_ff_high temp=27.0 vdd=1.8 | 1.1363 | 1.1363 | missed on the schematic |
| Frequency error after the temperature retune (factory code plus the table's correction), transistors | at least -1, at most 1 | -1.1367 | % | trim_ff_high temp=27.0 vdd=1.8 | -1.1367 | -1.1367 | missed on the schematic |

trim_tt_low (failed): `trim trim_tt_low temp=27.0 vdd=1.8: err_pct=1.2571, residual_pct=1.2576, code=63, retune_err_pct=1.2571, retune_code=63`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency error from 1.00 MHz after trim at 27 C, 1.8 V | at least -3, at most 3 | 1.2571 | % | trim_tt_low temp=27.0 vdd=1.8 | 1.2571 | 1.2571 | met on the schematic |
| Frequency error from 1.00 MHz after trim (stretch) | at least -1, at most 1 | 1.2571 | % | trim_tt_low temp=27.0 vdd=1.8 | 1.2571 | 1.2571 | missed on the schematic (stretch) |
| Residual error after trim, at 27 C and 1.8 V | at most 0.5 | 1.2576 | % | trim_tt_low temp=27.0 vdd=1.8 | 1.2576 | 1.2576 | missed on the schematic |
| Frequency error after the temperature retune (factory code plus the table's correction), transistors | at least -1, at most 1 | 1.2571 | % | trim_tt_low temp=27.0 vdd=1.8 | 1.2571 | 1.2571 | missed on the schematic |

trim_tt_high: `trim trim_tt_high temp=27.0 vdd=1.8: err_pct=0.27707, residual_pct=0.48782, code=2, retune_err_pct=0.27707, retune_code=2`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency error from 1.00 MHz after trim at 27 C, 1.8 V | at least -3, at most 3 | 0.27707 | % | trim_tt_high temp=27.0 vdd=1.8 | 0.27707 | 0.27707 | met on the schematic |
| Frequency error from 1.00 MHz after trim (stretch) | at least -1, at most 1 | 0.27707 | % | trim_tt_high temp=27.0 vdd=1.8 | 0.27707 | 0.27707 | met on the schematic (stretch) |
| Residual error after trim, at 27 C and 1.8 V | at most 0.5 | 0.48782 | % | trim_tt_high temp=27.0 vdd=1.8 | 0.48782 | 0.48782 | met on the schematic |
| Frequency error after the temperature retune (factory code plus the table's correction), transistors | at least -1, at most 1 | 0.27707 | % | trim_tt_high temp=27.0 vdd=1.8 | 0.27707 | 0.27707 | met on the schematic |

