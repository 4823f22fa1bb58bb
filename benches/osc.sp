* MEDRO oscillator at mid trim code
.include ../spice/medro_core.spice
.include ../spice/medro_osc.spice

* Code 100000, no step
.param code=32 next_code=32 step_time=1

* Supply through 10 ohm
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 10
.include osc_fixture.spice

* Start near lock to save run time
.ic v(xosc.vctrl)=0.84 v(xosc.xrelax.vgate)=0.84 v(xosc.vx)={0.7*vdd}

.control
tran 0.5n 70u 0 2n
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(clk_out) v(xosc.vctrl) i(vsupply)
.endc
