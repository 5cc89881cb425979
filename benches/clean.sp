KATRO clean clock bench
.include netlist/katro.spice
.param code=32

xkatro vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk katro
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

* window after the bias start-up (3 to 4.5 us): nine periods at 1.3 MHz, so that
* vcap makes eight whole cycles between its first and last rise through mid level
.param window_start=4.5u window_stop=11.5u
.csparam window_stop={window_stop}

* the window as voltages, so that the waveform file records it as in the osc bench
vstart nstart 0 {window_start}
vstop nstop 0 {window_stop}

* only clk and the core's vcap, which the extraction labels in its top cell
.save v(clk) v(xkatro.xcore.vcap) v(nstart) v(nstop)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 1n $&window_stop 0 10n
wrdata clean.txt v(clk) v(xkatro.xcore.vcap) v(nstart) v(nstop)
.endc
.end
