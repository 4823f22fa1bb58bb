* MEDRO oscillator

.subckt medro_osc vdd vss trim5 trim4 trim3 trim2 trim1 trim0 clk_out
xcore vdd vss vx vctrl vbn vbp medro_core
xsc vdd vss vx vctrl phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0 medro_sc
xrelax vdd vss vctrl vbn vbp osc medro_relax
xnonovl vdd vss osc phi1 phi1b phi2 phi2b medro_nonovl
xbuf vdd vss osc clk_out medro_buf

* Estimated wire loads
cwire_vctrl vctrl vss 30f
cwire_osc osc vss 10f
cwire_phi1 phi1 vss 20f
cwire_phi1b phi1b vss 20f
cwire_phi2 phi2 vss 20f
cwire_phi2b phi2b vss 20f
.ends medro_osc
