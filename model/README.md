# MEDRO real-number model

`medro_model.sv` is a real-number SystemVerilog model of the locked oscillator. It runs in
Icarus Verilog (`iverilog -g2012`) and in Verilator 5 (`--binary --timing`), and both give
the same settled frequency. Its parameters come from block simulations at one corner, so a
parameter file belongs to the corner that it was measured at. The resistors are fitted over
temperature, and the other blocks are measured at one temperature or at several.

## Operation

Locked, the model follows the lock equation

    f = (I_H - I_G) / (C_S(code) (VDD - vx)),   I_H = (a VDD + V_os) / R_H(T),
    I_G = ((1 - a) VDD - V_os) / R_G(T),   R(T) = R0 (1 + TC1 dT + TC2 dT^2) + R_head

with a = 0.70, the divider ratio that the design's strip counts set. The model keeps that
ratio whatever the circuit does, so a divider that has moved shows as disagreement with the
transistors.

The loop runs one half period at a time. The ramp frequency of the core is
K (vctrl - v_0), and each half period lasts until the ramp has run half a cycle, plus twice
the comparator delay t_d, because the ramp overshoots its threshold for t_d and takes as
long to come back. At each half period one sampling half (C_S/2) dumps into vx, and vctrl
falls by its charge over C_int. Between dumps the resistors' net current raises vctrl.

vx is taken when each dump ends. The integrating OTA holds the mean of vx at vref + V_os,
but vx sags below vref while the OTA ramps vctrl, and each dump kicks vx up. The kick is
modelled as a fast rise that decays and a slower sag of the opposite sign, both measured
from one dump into the held loop. This sag sets about 1.4% of the frequency at tt, and the
lock equation with vx at vref alone reads that much high.

A trim step, a supply step or a temperature step takes effect at once in the model, and the
loop then settles through these dynamics. With vctrl at zero the core is stalled, and vctrl
rises at (I_H - I_G)/C_int until the core runs.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| vdd | input | real | supply (V) |
| temp_c | input | real | die temperature (C) |
| trim | input | logic [5:0] | trim5 to trim0, a higher code lowers the frequency |
| clk_out | output | logic | oscillator output |
| freq_hz | output | real | frequency of the last whole period (Hz), zero until two rising edges |

The parameter file is named by the plusarg `+medro_params=PATH`. The optional plusarg
`+medro_vctrl=V` sets vctrl at time zero (zero by default, which is a start-up).

## Parameter file

Each line holds a name and a value in SI units, and `#` starts a comment. The model stops
with `$fatal` if the file is missing, if a name is unknown, if a line is garbled, or if any
parameter or code is missing.

The parameters of the whole part (tnom, the resistor fits and cint) come first. The block
parameters (vos, the kick and tail, the core) and the cs lines either follow once, and then
hold at every temperature, or follow each of two to four lines `temp T`, in rising order,
for the blocks measured at T C. Between two such temperatures the model takes every block
parameter and C_S on a straight line, and beyond the ends it holds the end values. The model
bench writes a file of one temperature, and `make records` one of three.

| Name | Unit | Meaning | Source in the model bench |
|---|---|---|---|
| tnom | C | reference temperature of the resistor fits | 27 |
| rh_r0, rh_tc1, rh_tc2 | ohm, 1/K, 1/K2 | R_H(T) fitted at -40, 27 and 125 C | I_H with vx at 0.7 vdd and the pair's top at vx |
| rg_r0, rg_tc1, rg_tc2 | ohm, 1/K, 1/K2 | R_G(T) fitted the same way | I_H - I_G with vx at 0.7 vdd |
| rh_head, rg_head | ohm | contact heads without a TC | zero, because the heads are folded into the fits |
| vos | V | OTA input offset, vx - vref | DC sweep of vx with the loop open, where vctrl crosses the middle of the core's levels |
| cint | F | C_int | 20 pF from the design |
| kick_gain, kick_tau | V/C, s | fast part of vx's response to one dump | one dump into the held loop, fitted |
| tail_gain, tail_tau | V/C, s | slow sag of vx's response, opposite in sign | the same run |
| core_gain, core_zero | Hz/V, V | ramp frequency K (vctrl - v_0) | the core alone at vctrl of 0.78 and 0.92 V |
| core_delay | s | comparator delay t_d | the growth of the ramp's swing with its slope |
| cs CODE | F | C_S of both halves at each of the 64 codes | the C_S bench's measurement |

`params/tt.txt`, `ss.txt` and `ff.txt` are written by `make records` from the model bench
at each corner at -40, 27 and 125 C, each run at the corner's own supply.

## Running it

`make model` builds the model in both simulators and compares them at code 32 on each
corner's parameters. The testbench `medro_model_tb.sv` takes `+mode=settle` (the mean
frequency of 20 periods after `+settle_us`), `+mode=sweep` (temperature from `+first_temp`
to `+last_temp` in `+temp_step`) and `+mode=trace` (every period, with an optional trim step
to `+step_code` at `+step_us`), with `+code`, `+vdd` and `+temp`. The Tcl package
`medro::model` in `tcl/medro/model.tcl` builds and runs it and reads its output.

For example, to settle the model at code 27 at typical:

    iverilog -g2012 -o medro_model.vvp model/medro_model.sv model/medro_model_tb.sv
    vvp -n medro_model.vvp +medro_params=model/params/tt.txt +code=27

## Model bench

The command bench `model` in `signoff/medro.toml` measures the parameters through the
corner's header and netlist, writes them to `medro_params.txt` in its run folder and to
its log, runs the model in Icarus and in Verilator and fails if they differ by more than
1e-4 %, and then runs the transistor oscillator at codes 24 and 40 (segments 3 and 5) at
the corner's temperature and supply. It prints agree_pct, the larger difference between the
model's settled frequency and the transistors' in percent, which the row model_agree holds
to 1%, and every parameter as a figure. Nothing is cached between runs.

The long records (frequency against temperature at each corner's factory code and the lock
transients) are made by `make records` and described in `doc/records.md`.
