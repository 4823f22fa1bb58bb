Resistor pair drift over temperature

* supply and the array, with vx held at vref as the locked OTA holds it
vsup vdd 0 {vdd}
xarray vdd 0 0 0 0 0 vref vx medro_rarray
evx vx 0 vref 0 1

.control
set num_threads=1
save vdd vref vx evx#branch

* the difference current I_H - I_G at the temperature ends and the trim point
option temp=-40
op
let isc_cold = -i(evx)
option temp=125
op
let isc_hot = -i(evx)
option temp=27
op
let isc_mid = -i(evx)
let vref_ratio = v(vref) / v(vdd)
let isc_ua = isc_mid * 1e6
let drift_cold_pct = 100 * (op1.isc_cold / isc_mid - 1)
let drift_hot_pct = 100 * (op2.isc_hot / isc_mid - 1)
echo "vref_ratio = $&vref_ratio"
echo "isc_ua = $&isc_ua"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
.endc
.end
