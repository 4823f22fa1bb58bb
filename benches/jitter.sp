* MEDRO period jitter estimate

* supplies, one for each of the two unconnected circuits
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
vsup2 vsrc2 0 {vdd}
rsup2 vsrc2 vdd2 10
rcore2 vsrc2 vdd2_core 10

* core bias
xbias vdd 0 rb_top rb_bot vbn vbp medro_bias
xarray vdd 0 rb_top rb_bot 0 0 vref vx medro_rarray

* vctrl from a 10k source
* The source resistance is noiseless because the OTA's output noise is added from
* the second circuit.
vctl vcs 0 0.75 ac 0
rctl vcs vctrl 10k noisy=0

* core and its loads
xrelax vdd 0 vctrl vbn vbp osc medro_relax
xnonovl vdd 0 osc phi1 phi1b phi2 phi2b medro_nonovl
xbuf vdd 0 osc clk_out medro_buf
cclk clk_out 0 1p
xl1a vdd phi1b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1b vdd phi1b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1c vdd phi1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1d vdd phi1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2a vdd phi2b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2b vdd phi2b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2c vdd phi2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2d vdd phi2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n 0 phi1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n 0 phi2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the core charging with the ramp at mid-supply
* swb low turns MPW on and MNW off. The charging current flows through vcharge,
* and its noise is read across the noiseless rsense.
vswb xrelax.swb 0 0
vmid mid 0 {vdd/2} ac 1
rsense mid sense 1k noisy=0
vcharge xrelax.ramp sense 0

* OTA as a unity-gain buffer with its real loads, on its own supply
xbias2 vdd2 0 rb_top2 rb_bot2 vbn2 vbp2 medro_bias
xarray2 vdd2 0 rb_top2 rb_bot2 rc_a rc_b vref2 vx2 medro_rarray
xota vdd2 0 vref2 inn out rc_a rc_b vbn2 medro_ota
vinj inn out 0 ac 0
vsc_phi1 sc_phi1 0 {vdd}
vsc_phi1b sc_phi1b 0 0
vsc_phi2 sc_phi2 0 0
vsc_phi2b sc_phi2b 0 {vdd}
vcode5 trim5 0 {vdd}
vcode0 trim0 0 0
xsc vdd2 0 vx2 out sc_phi1 sc_phi1b sc_phi2 sc_phi2b trim5 trim0 trim0 trim0 trim0 trim0 medro_sc
xrelax2 vdd2_core 0 out vbn2 vbp2 osc2 medro_relax

* Schmitt trigger with its feedback held, on its own supply
* The ramp is forced and osc is held at its level before the trip, so the trigger's
* first stage stays linear at its threshold. The charging devices are off.
vsup3 vdd3 0 {vdd}
vhalf half 0 {vdd/2}
vramp3 ramp3 0 0 ac 0
vosc3 osc3 0 {vdd}
xcmp vdd3 0 0 0 vdd3 osc3 medro_relax
vforce xcmp.ramp ramp3 0

.control
set num_threads=1
save mid sense vctrl vcharge#branch

* measure the ramp capacitance (plot ac1)
ac lin 1 1meg 1meg
let c_ramp_pf = real(1e12 * imag(-i(vcharge)) / (2 * pi * frequency))
echo "c_ramp_pf = $&c_ramp_pf"

* set vctrl for the 1 MHz charging current (plot dc1)
* I = 2 C_R dV f, with C_R as measured and dV = 0.61 V between the tt Schmitt
* thresholds of 0.65 and 1.26 V. The swing is wider at ss and narrower at ff, so
* there the current is set low and high.
dc vctl 0.4 1.2 5m
let i_design = 2e-12 * ac1.c_ramp_pf * 0.61 * 1e6
meas dc vctrl_v when i(vcharge)=$&i_design
alter vctl dc = $&vctrl_v

* charging-current noise across rsense (plot noise1)
* Clear the save list before each .noise, because ngspice runs no noise
* analysis while one is set.
delete all
noise v(mid, sense) vctl dec 20 1k 100meg

* transfer from vctrl to the charging current, through R_F and C_F (plot ac2)
save mid sense vctrl vcharge#branch
alter @vmid[acmag] = 0
alter @vctl[acmag] = 1
ac dec 20 1k 100meg
let gain_sq = mag(i(vcharge) / v(vctrl))^2

* OTA noise at vctrl (plot noise3)
delete all
noise v(out) vinj dec 20 1k 100meg

* trigger thresholds by bisection on the held trigger
* A DC sweep of this deck steps gmin at every point and takes minutes. Each threshold
* ends with the ramp's gain to the trigger's output at 1 kHz and the noise there,
* integrated from 50 kHz, the loop bandwidth, and referred to the ramp by that gain.
* upper threshold, osc high (plots ac3, noise5)
set low = 0
set high = 2
repeat 15
  let middle = ($low + $high) / 2
  alter vramp3 dc = $&middle
  op
  let middle = ($low + $high) / 2
  if v(xcmp.sch) < v(half)
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
let threshold = ($low + $high) / 2
echo "threshold_upper_v = $&threshold"
alter vramp3 dc = $&threshold
alter @vramp3[acmag] = 1
save xcmp.sch
ac lin 1 1k 1k
let gain = mag(v(xcmp.sch))
set gain = "$&gain"
delete all
noise v(xcmp.sch) vramp3 dec 20 50k 1g
let noise_uv = 1e6 * onoise_total / $gain
echo "trigger_noise_upper_uv = $&noise_uv"
echo "trigger_gain_upper = $gain"
set upper = "$&noise_uv"
alter @vramp3[acmag] = 0

* lower threshold, osc low (plots ac4, noise7)
alter vosc3 dc = 0
set low = 0
set high = 2
repeat 15
  let middle = ($low + $high) / 2
  alter vramp3 dc = $&middle
  op
  let middle = ($low + $high) / 2
  if v(xcmp.sch) < v(half)
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
let threshold = ($low + $high) / 2
echo "threshold_lower_v = $&threshold"
alter vramp3 dc = $&threshold
alter @vramp3[acmag] = 1
save xcmp.sch
ac lin 1 1k 1k
let gain = mag(v(xcmp.sch))
set gain = "$&gain"
delete all
noise v(xcmp.sch) vramp3 dec 20 50k 1g
let noise_uv = 1e6 * onoise_total / $gain
echo "trigger_noise_lower_uv = $&noise_uv"
echo "trigger_gain_lower = $gain"
set lower = "$&noise_uv"
alter @vramp3[acmag] = 0

* combine over one period
* sigma^2 = integral of [S_i + |G|^2 S_v] sinc^2(pi f T) f^2 / (f^2 + fL^2) df,
* with T = 1 us and fL = 50 kHz, the loop bandwidth below which the lock tracks
* out slow wander. This is an estimate, because ngspice has no periodic noise
* analysis and its devices are silent in transient. The charging current is sensed
* at mid-ramp only, and the discharge half period is taken to carry the same noise.
* Poly resistors do make noise in .noise (res_high_po and res_generic_po each give
* exactly 4kTR at 27 C), so R_F and the bias resistors are counted.
setplot noise1
let s_core = (onoise_spectrum / 1e3)^2
let s_ota = noise3.onoise_spectrum^2
let x = pi * frequency * 1e-6
let weight = (sin(x) / x)^2 * frequency^2 / (frequency^2 + 2.5e9)
let variance = integ((s_core + ac2.gain_sq * s_ota) * weight)
let i_charge = dc1.i_design

* add the trigger's input noise at both thresholds
* Each half period ends where the ramp crosses a threshold, so the trigger's noise
* at that instant, over the ramp's slope, is a timing error of that half period alone.
let slope = i_charge / (1e-12 * ac1.c_ramp_pf)
let t_trigger_ps = 1e6 * sqrt($upper^2 + $lower^2) / slope
let jit_pct = 100 * sqrt(vecmax(variance) / i_charge^2 + (1e-12 * t_trigger_ps / 1e-6)^2)
let jit_current_pct = 100 * sqrt(vecmax(variance)) / i_charge
let i_charge_ua = 1e6 * i_charge
let vctrl_v = dc1.vctrl_v
let ota_noise_uv = 1e6 * sqrt(vecmax(integ(s_ota)))
let core_noise_na = 1e9 * sqrt(vecmax(integ(s_core)))
echo "i_charge_ua = $&i_charge_ua"
echo "vctrl_v = $&vctrl_v"
echo "ota_noise_uv = $&ota_noise_uv"
echo "core_noise_na = $&core_noise_na"
echo "t_trigger_ps = $&t_trigger_ps"
echo "jit_current_pct = $&jit_current_pct"
echo "jit_pct = $&jit_pct"
.endc
.end
