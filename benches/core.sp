KATRO core bench at mid code
.include netlist/katro_bias.spice
.include netlist/katro_dac.spice
.include netlist/katro_core.spice
.param code=32

xbias vdd vss iref katro_bias
xdac vdd vss iref trim0 trim1 trim2 trim3 trim4 trim5 ichg idis io ii ifold ib1 ib2 isink katro_dac
xcore vdd vss ichg idis io ii ifold ib1 ib2 isink clk katro_core
cload clk 0 20f

* coin cell with its series resistance, rising in 2 us
vsupply supply 0 pwl 0 0 2u {vdd}
rsupply supply vdd 10
vground vss 0 0

* trim pins from a tie cell, bit k of the code
vtrim0 trim0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim5 trim5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
rtrim0 trim0_source trim0 10k
rtrim1 trim1_source trim1 10k
rtrim2 trim2_source trim2 10k
rtrim3 trim3_source trim3 10k
rtrim4 trim4_source trim4 10k
rtrim5 trim5_source trim5 10k

* measurement window, written beside the waveform and set as in the osc bench, on a
* 10 ns grid since tran reads $&window_stop to six digits
.param window_start=11u
.param window_stop={window_start + 10n*(floor(6*(125.4u/(64 + code) + 0.04u)/10n) + 1)}
.csparam window_stop={window_stop}
vstart nstart 0 {window_start}
vstop nstop 0 {window_stop}

.save v(clk) v(nstart) v(nstop)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
* largest step 10 ns, as in benches/macro.py
tran 1n $&window_stop 0 10n
wrdata core.txt v(clk) v(nstart) v(nstop)
.endc
.end
