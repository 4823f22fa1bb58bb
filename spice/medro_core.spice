* MEDRO drawn core

.subckt medro_core vdd vss vx vctrl vbn vbp
xbias vdd vss rb_top rb_bot vbn vbp medro_bias
xota vdd vss vref vx vctrl rc_a rc_b vbn medro_ota
xarray vdd vss rb_top rb_bot rc_a rc_b vref vx medro_rarray

* Estimated wire loads, removed once the core is drawn and extracted
cwire_vref vref vss 20f
cwire_vx vx vss 30f
cwire_rc rc_a vss 10f
.ends medro_core
