MEDRO non-overlap generator alone: dead time between phi1 and phi2

vsup vdd 0 {vdd}

* osc as a 1 MHz square wave with the relaxation core's 10 to 90% edges at this corner
vosc osc 0 pulse(0 {vdd} 200n {osc_rise/0.8} {osc_fall/0.8} {500n - osc_rise/0.8} 1u)

xdut vdd 0 osc phi1 phi1b phi2 phi2b medro_nonovl

* Gate loads of the switched-capacitor network, the corner's cgate and cgate_b. Each is the
* charge that the network's switches draw over one full swing of the phase, divided by vdd,
* with vx at 0.7 vdd and the sampling plates at vdd: MDAN or MDBN (4/0.5) on phi1 and phi2,
* MDAP (2/1 lvt) with MCB (4/0.5), or MDBP with MCA, on phi1b and phi2b. The wiring to the
* network is left out, because more load on the phases only lengthens the dead time.
cwire_phi1 phi1 0 {cgate}
cwire_phi2 phi2 0 {cgate}
cwire_phi1b phi1b 0 {cgate_b}
cwire_phi2b phi2b 0 {cgate_b}

.control
set num_threads=1
save vdd osc phi1 phi1b phi2 phi2b
tran 0.05n 3.2u

* dead times at half supply over the last two periods
meas tran vdd_v find v(vdd) at=1u
let vh = vdd_v / 2
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
meas tran d1 trig v(phi2) val=$&vh fall=1 from=1.1u targ v(phi1) val=$&vh rise=1 from=1.1u
meas tran d2 trig v(phi1) val=$&vh fall=1 from=1.1u targ v(phi2) val=$&vh rise=1 from=1.1u
meas tran d3 trig v(phi2) val=$&vh fall=2 from=1.1u targ v(phi1) val=$&vh rise=2 from=1.1u
meas tran d4 trig v(phi1) val=$&vh fall=2 from=1.1u targ v(phi2) val=$&vh rise=2 from=1.1u

* the same for the complements, reported but not judged
let b1 = -1
let b2 = -1
meas tran b1 trig v(phi2b) val=$&vh rise=1 from=1.1u targ v(phi1b) val=$&vh fall=1 from=1.1u
meas tran b2 trig v(phi1b) val=$&vh rise=1 from=1.1u targ v(phi2b) val=$&vh fall=1 from=1.1u

let dead = vector(4)
let dead[0] = d1
let dead[1] = d2
let dead[2] = d3
let dead[3] = d4
let dead_ns = 1e9 * vecmin(dead)
let dead_rise_ns = 1e9 * d1
let dead_fall_ns = 1e9 * d2
let deadb = vector(2)
let deadb[0] = b1
let deadb[1] = b2
let dead_b_ns = 1e9 * vecmin(deadb)
echo "dead_phi1_ns = $&dead_rise_ns"
echo "dead_phi2_ns = $&dead_fall_ns"
echo "dead_b_ns = $&dead_b_ns"
echo "dead_ns = $&dead_ns"
.endc
.end
