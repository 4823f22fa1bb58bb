* MEDRO oscillator fixture

* Trim pins from a logic driver on the same supply: bit k of code, then of next_code
* after a 2 ns edge at step_time
btrim5 trim_source5 0 v={v(vdd)*((floor(code/32)-2*floor(code/64))+((floor(next_code/32)-2*floor(next_code/64))-(floor(code/32)-2*floor(code/64)))*min(max((time-step_time)/2n,0),1))}
btrim4 trim_source4 0 v={v(vdd)*((floor(code/16)-2*floor(code/32))+((floor(next_code/16)-2*floor(next_code/32))-(floor(code/16)-2*floor(code/32)))*min(max((time-step_time)/2n,0),1))}
btrim3 trim_source3 0 v={v(vdd)*((floor(code/8)-2*floor(code/16))+((floor(next_code/8)-2*floor(next_code/16))-(floor(code/8)-2*floor(code/16)))*min(max((time-step_time)/2n,0),1))}
btrim2 trim_source2 0 v={v(vdd)*((floor(code/4)-2*floor(code/8))+((floor(next_code/4)-2*floor(next_code/8))-(floor(code/4)-2*floor(code/8)))*min(max((time-step_time)/2n,0),1))}
btrim1 trim_source1 0 v={v(vdd)*((floor(code/2)-2*floor(code/4))+((floor(next_code/2)-2*floor(next_code/4))-(floor(code/2)-2*floor(code/4)))*min(max((time-step_time)/2n,0),1))}
btrim0 trim_source0 0 v={v(vdd)*((floor(code/1)-2*floor(code/2))+((floor(next_code/1)-2*floor(next_code/2))-(floor(code/1)-2*floor(code/2)))*min(max((time-step_time)/2n,0),1))}
rtrim5 trim_source5 trim5 1k
rtrim4 trim_source4 trim4 1k
rtrim3 trim_source3 trim3 1k
rtrim2 trim_source2 trim2 1k
rtrim1 trim_source1 trim1 1k
rtrim0 trim_source0 trim0 1k

* Oscillator into its specified 1 pF load
xosc vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 clk_out medro_osc
cload clk_out 0 1p
