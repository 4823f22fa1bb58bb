* MEDRO drawn core

.subckt medro_core vdd vss vx vctrl vbn vbp
xbias vdd vss rb_top rb_bot vbn vbp medro_bias
xota vdd vss vref vx vctrl rc_a rc_b vbn medro_ota
xarray vdd vss rb_top rb_bot rc_a rc_b vref vx medro_rarray
.ends medro_core
