* MEDRO relaxation core with its loads
.include ../build/netlist/medro_bias.spice
.include ../build/netlist/medro_rarray.spice
.include ../build/netlist/medro_relax.spice
.include ../build/netlist/medro_nonovl.spice
.include ../build/netlist/medro_buf.spice

* bias from the k'-generator
xbias vdd 0 rb_top rb_bot vbn vbp medro_bias
xarray vdd 0 rb_top rb_bot 0 0 vref vx medro_rarray

* supplies with real edges
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 10
vcore vcsup 0 pwl(0 0 1u {vdd})
rcore vcsup vddc 10

* vctrl steps from a 10k source into the integrator capacitance
vctl vcs 0 pwl(0 0 1u 0.65 6u 0.65 6.05u 0.70 11u 0.70 11.05u 0.75 16u 0.75 16.05u 0.80 21u 0.80 21.05u 0.85 26u 0.85 26.05u 0.90 31u 0.90)
rctl vcs vctrl 10k
cint vctrl 0 10p

* core and its loads
xrelax vddc 0 vctrl vbn vbp osc medro_relax
xnonovl vdd 0 osc phi1 phi1b phi2 phi2b medro_nonovl
xbuf vdd 0 osc clk_out medro_buf
cclk clk_out 0 1p

* switch gates on each phase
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

.control
save v(osc) v(phi1) v(phi1b) v(phi2) v(phi2b) v(clk_out) v(vdd) i(vcore)
* Start from the unpowered state, because the operating point of the latch loop
* does not converge at ss.
tran 1n 31u 0 5n uic

* half-supply threshold
meas tran vdd_v find v(vdd) at=5u
let vh = vdd_v / 2
echo "measuring at $&vh V"

* frequency at each vctrl level, from the last 4 us of each step
let levels = vector(6) * 0.05 + 0.65
let freq = vector(6) * 0
let ta = vector(6) * 0
let tb = vector(6) * 0
let count = vector(6) * 0
let k = 0
while k < 6
  let start = 2e-6 + 5e-6 * k
  let stop = start + 4e-6
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t1 when v(osc)=$&vh rise=1 from=$&start to=$&stop
  meas tran t2 when v(osc)=$&vh rise=2 from=$&start to=$&stop
  meas tran t3 when v(osc)=$&vh rise=3 from=$&start to=$&stop
  if t3 > 0
    let freq[k] = 2e-6 / (t3 - t1)
    let ta[k] = t1
    let tb[k] = t3
    let count[k] = 2
  else
    if t2 > 0
      let freq[k] = 1e-6 / (t2 - t1)
      let ta[k] = t1
      let tb[k] = t2
      let count[k] = 1
    end
  end
  let level = levels[k]
  let fk = freq[k]
  let nk = count[k]
  echo "vctrl $&level V: $&fk MHz over $&nk periods"
  let k = k + 1
end

* pick the pair of levels around 1 MHz
let lo = -1
let k = 0
while k < 5
  if freq[k] > 0
    if freq[k] <= 1
      if freq[k + 1] > 1
        let lo = k
      end
    end
  end
  let k = k + 1
end
if lo < 0
  echo "no pair of vctrl levels brackets 1 MHz"
  let f_mhz = -1
  let k_mhz_per_v = -1
  let vctrl_lock_v = -1
  let near = 0
else
  let hi = lo + 1
  let k_mhz_per_v = (freq[hi] - freq[lo]) / (levels[hi] - levels[lo])
  let vctrl_lock_v = levels[lo] + (1 - freq[lo]) / k_mhz_per_v
  let near = lo
  if abs(freq[hi] - 1) < abs(freq[lo] - 1)
    let near = hi
  end
  let f_mhz = freq[near]
end

* duty, dead time and supply current at the level nearest 1 MHz
let tr = ta[near]
let te = tb[near]
let tf = -1
let idd = 1
meas tran tf when v(osc)=$&vh fall=1 from=$&tr
let duty_pct = 100 * (tf - tr) / ((te - tr) / count[near])
meas tran idd avg i(vcore) from=$&tr to=$&te
let idd_ua = -1e6 * idd

let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
meas tran d1 trig v(phi2) val=$&vh fall=1 from=$&tr targ v(phi1) val=$&vh rise=1 from=$&tr
meas tran d2 trig v(phi1) val=$&vh fall=1 from=$&tr targ v(phi2) val=$&vh rise=1 from=$&tr
meas tran d3 trig v(phi2b) val=$&vh rise=1 from=$&tr targ v(phi1b) val=$&vh fall=1 from=$&tr
meas tran d4 trig v(phi1b) val=$&vh rise=1 from=$&tr targ v(phi2b) val=$&vh fall=1 from=$&tr
let dead = vector(4)
let dead[0] = d1
let dead[1] = d2
let dead[2] = d3
let dead[3] = d4
let dead_ns = 1e9 * vecmin(dead)

* output buffer edges, 10 to 90%
let v10 = 0.1 * vdd_v
let v90 = 0.9 * vdd_v
let clk_rise = -1
let clk_fall = -1
meas tran clk_rise trig v(clk_out) val=$&v10 rise=1 from=$&tr targ v(clk_out) val=$&v90 rise=1 from=$&tr
meas tran clk_fall trig v(clk_out) val=$&v90 fall=1 from=$&tr targ v(clk_out) val=$&v10 fall=1 from=$&tr
let clk_rise_ns = 1e9 * clk_rise
let clk_fall_ns = 1e9 * clk_fall

echo "f_mhz = $&f_mhz"
echo "k_mhz_per_v = $&k_mhz_per_v"
echo "vctrl_lock_v = $&vctrl_lock_v"
echo "duty_pct = $&duty_pct"
echo "dead_ns = $&dead_ns"
echo "idd_ua = $&idd_ua"
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_fall_ns = $&clk_fall_ns"
.endc
.end
