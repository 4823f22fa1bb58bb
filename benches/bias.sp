k'-generator start-up from zero current

* supply ramp from 0 to vdd in 10 us through 10 ohm
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* bias with R_B from the array, and the OTA as its load
xbias vdd 0 rb_top rb_bot vbn vbp medro_bias
xarray vdd 0 rb_top rb_array rc_a rc_b vref vx medro_rarray
xota vdd 0 vref out out rc_a rc_b vbn medro_ota

* sense I_B where it leaves R_B
vsense rb_array rb_bot dc 0

.control
set num_threads=1
save vdd vbn vbp vsense#branch

* ramp the supply from the zero state
tran 20n 60u uic
let ib = i(vsense)

* take the final current and the time it is first within 5%
meas tran ib_final avg ib from=55u to=60u
let ib_ua = ib_final * 1e6
meas tran t_start when ib=0.95*ib_final cross=last
let t_start_us = t_start * 1e6
echo "ib_ua = $&ib_ua"
echo "t_start_us = $&t_start_us"
.endc
.end
