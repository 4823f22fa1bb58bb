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
.ic v(xosc.vctrl)={vdd < 1.5 ? 0.87 : 0.81} v(xosc.xrelax.vgate)={vdd < 1.5 ? 0.87 : 0.81} v(xosc.vx)={0.7*vdd}

* Record long enough that the two drift windows of 20 periods start ten loop time constants
* after the warm start: 3.5 us at ss (1.4 V), 1.6 us at tt, 1.3 us at ff. At 1.98 V the record
* must also hold them at 0.72 MHz, where fast transistors meet high passives.
.param stop={vdd < 1.5 ? 90u : (vdd < 1.9 ? 62u : 76u)}
.option klu

* Keep the 2 ns step that the lock runs give up. At 10 ns the drift figure read 0.004% of
* numerical noise at ss.
.tran 0.5n {stop} 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(clk_out) v(xosc.vctrl) i(vsupply)
.endc
