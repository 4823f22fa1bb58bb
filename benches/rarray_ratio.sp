Resistor array alone: reference divider ratio

vsup vdd 0 {vdd}
xarray vdd 0 0 0 0 0 vref vx medro_rarray

.control
set num_threads=1
save vdd vref vx
op
let vref_ratio = v(vref) / v(vdd)
let vx_ratio = v(vx) / v(vdd)
echo "vref_ratio = $&vref_ratio"
echo "vx_ratio = $&vx_ratio"
.endc
.end
