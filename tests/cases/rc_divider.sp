* RC divider of kit devices for the run command
vsup sup 0 {vdd} ac 1
rsource sup top 10
xrtop top mid 0 sky130_fd_pr__res_high_po W=1 L=20
xrbottom mid 0 0 sky130_fd_pr__res_high_po W=1 L=20
xcload mid 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.control
op
let idd_ua = -i(vsup) * 1e6
echo "idd_ua = $&idd_ua"

* Corner frequency, 3 dB below the response at 1 MHz
ac dec 50 1meg 10g
let response_db = db(v(mid))
let gain_db = response_db - response_db[0]
meas ac f3db when gain_db=-3.0103 fall=1
let f_mhz = f3db / 1e6
echo "f_mhz = $&f_mhz"
.endc
.end
