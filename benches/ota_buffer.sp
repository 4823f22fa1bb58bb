OTA alone as a unity-gain buffer: loop gain and phase margin

* supply, and the reference at 0.7 vdd as the array gives it
vsup vdd 0 {vdd}
vref inp 0 {0.7 * vdd}

* vbn from the corner's k'-generator current into one unit of the bias's NMOS mirror
ibias vdd vbn {ib}
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nulling resistor R_C, 91 kohm of high poly at the array's strip width
xrc rc_b rc_a 0 sky130_fd_pr__res_high_po w=1.41 l=392

xota vdd 0 inp inn out rc_a rc_b vbn medro_ota

* break the loop at the gate of inn
vinj inn out dc 0 ac 1

* load of the oscillator's size, about 8.5 pF of MIM units
xcl1 out 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 out 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 out 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl4 out 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl5 out 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=20

.control
set num_threads=1
save out inn inp rc_a rc_b vsup#branch

* operating point: offset as a buffer and supply current
op
let offset_uv = (v(out) - v(inp)) * 1e6
let idd_ua = -i(vsup) * 1e6
echo "offset_uv = $&offset_uv"
echo "idd_ua = $&idd_ua"

* sweep the loop gain
ac dec 40 0.1 1e9
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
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
