OTA loop gain as a unity-gain buffer

* supply through its source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* Feed the core through its own 10 ohm. At the operating point its Schmitt trigger
* rests at the switching point and draws crowbar current, which in a shared source
* resistance moves vref with vctrl and caps the measured gain near 74 dB.
rcore vsrc vdd_core 10

* bias, resistor array and OTA
xbias vdd 0 rb_top rb_bot vbn vbp medro_bias
xarray vdd 0 rb_top rb_bot rc_a rc_b vref vx medro_rarray
xota vdd 0 vref inn out rc_a rc_b vbn medro_ota

* break the loop at the gate of inn
vinj inn out dc 0 ac 1

* real load: the switched-capacitor network with half A dumping into vx at code 100000,
* and the core's vctrl input
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vcode5 trim5 0 {vdd}
vcode0 trim0 0 0
xsc vdd 0 vx out phi1 phi1b phi2 phi2b trim5 trim0 trim0 trim0 trim0 trim0 medro_sc
xrelax vdd_core 0 out vbn vbp osc medro_relax

* Replica of M1's bias, read for its saturation voltage. An extracted netlist renames
* the OTA's devices, so M1's own vdsat cannot be probed.
brep_g rep_g 0 v=v(inn)
brep_d rep_d 0 v=min(v(xota.mirror), v(rc_a))
brep_s rep_s 0 v=v(xota.tail)
xrep rep_d rep_g rep_s 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
save vdd out inn vref rc_a xota.mirror xota.tail vsup#branch @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]

* find the operating point
op
let offset_uv = (v(out) - v(vref)) * 1e6
let idd_ua = -i(vsup) * 1e6
echo "offset_uv = $&offset_uv"
echo "idd_ua = $&idd_ua"

* margin of the input pair from the edge of saturation
let vds_low = min(v(xota.mirror), v(rc_a)) - v(xota.tail)
let vds_margin_v = vds_low - @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
echo "vds_margin_v = $&vds_margin_v"

* sweep the loop gain
ac dec 40 0.1 1e9
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_db loop_deg
meas ac gain_db find loop_db at=0.1
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
