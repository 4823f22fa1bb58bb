k'-generator restart from stalled states with the supply up

* supply already up, through 10 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* Ten copies of the bias, each with its R_B and its OTA load. Copy k is released from
* rb_top = rb_bot = vdd - k x 0.1 V and vbn = 0. The .ic values are held through the
* operating point and let go at t = 0, so no supply edge kicks the start-up. vs<k> senses
* I_B where it leaves R_B, and vo<k> feeds the copy's OTA.
xb0 vdd 0 rt0 rb0 vbn0 vbp0 medro_bias
xa0 vdd 0 rt0 ra0 rca0 rcb0 vref0 vx0 medro_rarray
xo0 vdd_ota0 0 vref0 out0 out0 rca0 rcb0 vbn0 medro_ota
vo0 vdd vdd_ota0 dc 0
vs0 ra0 rb0 dc 0
.ic v(rt0)={vdd} v(rb0)={vdd} v(vbn0)=0

xb1 vdd 0 rt1 rb1 vbn1 vbp1 medro_bias
xa1 vdd 0 rt1 ra1 rca1 rcb1 vref1 vx1 medro_rarray
xo1 vdd_ota1 0 vref1 out1 out1 rca1 rcb1 vbn1 medro_ota
vo1 vdd vdd_ota1 dc 0
vs1 ra1 rb1 dc 0
.ic v(rt1)={vdd-0.1} v(rb1)={vdd-0.1} v(vbn1)=0

xb2 vdd 0 rt2 rb2 vbn2 vbp2 medro_bias
xa2 vdd 0 rt2 ra2 rca2 rcb2 vref2 vx2 medro_rarray
xo2 vdd_ota2 0 vref2 out2 out2 rca2 rcb2 vbn2 medro_ota
vo2 vdd vdd_ota2 dc 0
vs2 ra2 rb2 dc 0
.ic v(rt2)={vdd-0.2} v(rb2)={vdd-0.2} v(vbn2)=0

xb3 vdd 0 rt3 rb3 vbn3 vbp3 medro_bias
xa3 vdd 0 rt3 ra3 rca3 rcb3 vref3 vx3 medro_rarray
xo3 vdd_ota3 0 vref3 out3 out3 rca3 rcb3 vbn3 medro_ota
vo3 vdd vdd_ota3 dc 0
vs3 ra3 rb3 dc 0
.ic v(rt3)={vdd-0.3} v(rb3)={vdd-0.3} v(vbn3)=0

xb4 vdd 0 rt4 rb4 vbn4 vbp4 medro_bias
xa4 vdd 0 rt4 ra4 rca4 rcb4 vref4 vx4 medro_rarray
xo4 vdd_ota4 0 vref4 out4 out4 rca4 rcb4 vbn4 medro_ota
vo4 vdd vdd_ota4 dc 0
vs4 ra4 rb4 dc 0
.ic v(rt4)={vdd-0.4} v(rb4)={vdd-0.4} v(vbn4)=0

xb5 vdd 0 rt5 rb5 vbn5 vbp5 medro_bias
xa5 vdd 0 rt5 ra5 rca5 rcb5 vref5 vx5 medro_rarray
xo5 vdd_ota5 0 vref5 out5 out5 rca5 rcb5 vbn5 medro_ota
vo5 vdd vdd_ota5 dc 0
vs5 ra5 rb5 dc 0
.ic v(rt5)={vdd-0.5} v(rb5)={vdd-0.5} v(vbn5)=0

xb6 vdd 0 rt6 rb6 vbn6 vbp6 medro_bias
xa6 vdd 0 rt6 ra6 rca6 rcb6 vref6 vx6 medro_rarray
xo6 vdd_ota6 0 vref6 out6 out6 rca6 rcb6 vbn6 medro_ota
vo6 vdd vdd_ota6 dc 0
vs6 ra6 rb6 dc 0
.ic v(rt6)={vdd-0.6} v(rb6)={vdd-0.6} v(vbn6)=0

xb7 vdd 0 rt7 rb7 vbn7 vbp7 medro_bias
xa7 vdd 0 rt7 ra7 rca7 rcb7 vref7 vx7 medro_rarray
xo7 vdd_ota7 0 vref7 out7 out7 rca7 rcb7 vbn7 medro_ota
vo7 vdd vdd_ota7 dc 0
vs7 ra7 rb7 dc 0
.ic v(rt7)={vdd-0.7} v(rb7)={vdd-0.7} v(vbn7)=0

xb8 vdd 0 rt8 rb8 vbn8 vbp8 medro_bias
xa8 vdd 0 rt8 ra8 rca8 rcb8 vref8 vx8 medro_rarray
xo8 vdd_ota8 0 vref8 out8 out8 rca8 rcb8 vbn8 medro_ota
vo8 vdd vdd_ota8 dc 0
vs8 ra8 rb8 dc 0
.ic v(rt8)={vdd-0.8} v(rb8)={vdd-0.8} v(vbn8)=0

xb9 vdd 0 rt9 rb9 vbn9 vbp9 medro_bias
xa9 vdd 0 rt9 ra9 rca9 rcb9 vref9 vx9 medro_rarray
xo9 vdd_ota9 0 vref9 out9 out9 rca9 rcb9 vbn9 medro_ota
vo9 vdd vdd_ota9 dc 0
vs9 ra9 rb9 dc 0
.ic v(rt9)={vdd-0.9} v(rb9)={vdd-0.9} v(vbn9)=0

* Replica of copy 0's sensing stack, a bench instrument: eight lvt PMOS of the bias's
* size with their gates on its vbn0 and their end held at its sense node, so vrep reads
* the stack's current on an extracted bias as on the schematic.
brep_g rep_g 0 v=v(vbn0)
brep_s rep_s 0 v=v(xb0.sense)
xrep1 rep1 rep_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep2 rep2 rep_g rep1 vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep3 rep3 rep_g rep2 vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep4 rep4 rep_g rep3 vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep5 rep5 rep_g rep4 vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep6 rep6 rep_g rep5 vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep7 rep7 rep_g rep6 vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep8 rep8 rep_g rep7 vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vrep rep8 rep_s dc 0

.control
set num_threads=1
save vs0#branch vs1#branch vs2#branch vs3#branch vs4#branch vs5#branch vs6#branch
+ vs7#branch vs8#branch vs9#branch vo0#branch vo1#branch vo2#branch vo3#branch vo4#branch
+ vo5#branch vo6#branch vo7#branch vo8#branch vo9#branch vrep#branch

* release every copy at once
tran 10n 40u 0 20n

* The restart time of a copy is the last time its I_B is more than 5% off its own final
* value. A copy that never starts, or that settles in a false state, gets the whole record.
* A false state is told by the OTA's supply current, which vbn sets to 22 I_B when the
* bias is right, so a ratio far from 22 means vbn does not follow the current in R_B.
let t_restart = 0
let ratio_low = 1e3
foreach k 0 1 2 3 4 5 6 7 8 9
  let ib = i(vs$k)
  meas tran ib_final$k avg ib from=35u to=40u
  let iota = i(vo$k)
  meas tran iota_final$k avg iota from=35u to=40u
  let ratio = iota_final$k / ib_final$k
  let outside = abs(ib / ib_final$k - 1) gt 0.05
  let t_copy = vecmax(time * outside)
  if ib_final$k < 10n
    let t_copy = 40u
  end
  if ratio < 11
    let t_copy = 40u
  end
  if ratio > 44
    let t_copy = 40u
  end
  if ratio < ratio_low
    let ratio_low = ratio
  end
  let t_d$k = t_copy * 1e6
  if t_copy > t_restart
    let t_restart = t_copy
  end
end

* start-up current once the bias runs, through the replica of copy 0's stack
meas tran i_stack avg i(vrep) from=35u to=40u
let i_startup_na = abs(i_stack) * 1e9
let ib_ua = ib_final0 * 1e6
let t_restart_us = t_restart * 1e6
echo "ib_ua = $&ib_ua"
echo "ota_ratio_min = $&ratio_low"
echo "i_startup_na = $&i_startup_na"
echo "t_drop0_us = $&t_d0"
echo "t_drop100_us = $&t_d1"
echo "t_drop200_us = $&t_d2"
echo "t_drop300_us = $&t_d3"
echo "t_drop400_us = $&t_d4"
echo "t_drop500_us = $&t_d5"
echo "t_drop600_us = $&t_d6"
echo "t_drop700_us = $&t_d7"
echo "t_drop800_us = $&t_d8"
echo "t_drop900_us = $&t_d9"
echo "t_restart_us = $&t_restart_us"
.endc
.end
