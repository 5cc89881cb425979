KATRO osc bench
.include netlist/katro.spice
.param code=32

xkatro vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk katro
cload clk 0 20f

* coin cell with its series resistance, rising in 2 us
vsupply supply 0 pwl 0 0 2u {vdd}
rsupply supply vdd 10
vground vss 0 0

* trim pins from a tie cell, bit k of the code, and every pin high for the second window
* from switch_at, as a tester sets the pins of a running part
.param switch_at={window_stop}
vtrim0 trim0_source 0 pwl 0 {vdd*(floor(code/1)-2*floor(code/2))} {switch_at} {vdd*(floor(code/1)-2*floor(code/2))} {switch_at + 10n} {vdd}
vtrim1 trim1_source 0 pwl 0 {vdd*(floor(code/2)-2*floor(code/4))} {switch_at} {vdd*(floor(code/2)-2*floor(code/4))} {switch_at + 10n} {vdd}
vtrim2 trim2_source 0 pwl 0 {vdd*(floor(code/4)-2*floor(code/8))} {switch_at} {vdd*(floor(code/4)-2*floor(code/8))} {switch_at + 10n} {vdd}
vtrim3 trim3_source 0 pwl 0 {vdd*(floor(code/8)-2*floor(code/16))} {switch_at} {vdd*(floor(code/8)-2*floor(code/16))} {switch_at + 10n} {vdd}
vtrim4 trim4_source 0 pwl 0 {vdd*(floor(code/16)-2*floor(code/32))} {switch_at} {vdd*(floor(code/16)-2*floor(code/32))} {switch_at + 10n} {vdd}
vtrim5 trim5_source 0 pwl 0 {vdd*(floor(code/32)-2*floor(code/64))} {switch_at} {vdd*(floor(code/32)-2*floor(code/64))} {switch_at + 10n} {vdd}
rtrim0 trim0_source trim0 10k
rtrim1 trim1_source trim1 10k
rtrim2 trim2_source trim2 10k
rtrim3 trim3_source trim3 10k
rtrim4 trim4_source trim4 10k
rtrim5 trim5_source trim5 10k

* measurement windows on a 10 ns grid, since tran reads $&stop to six digits: from the
* settled period, six periods at the slowest that the code can see, T = 125.4u/(64+code)
* + 0.04u, which is 0.5 MHz at code 0 against 0.59 MHz at ss, 1.4 V, 0 C
* (doc/notes/ci-transient-length.rst). At mid code a second window, at code 63 for the
* margin fit, starts once the period has settled from the switch of the pins.
.param window_start=11u
.param window_stop={window_start + 10n*(floor(6*(125.4u/(64 + code) + 0.04u)/10n) + 1)}
.param second_start={switch_at + 4u}
.param second_stop={second_start + 10n*(floor(6*(125.4u/127 + 0.04u)/10n) + 1)}
.param stop={abs(code - 32) < 0.5 ? second_stop : window_stop}
.csparam window_start={window_start}
.csparam window_stop={window_stop}
.csparam stop={stop}

* the codes and the windows as voltages, so that the waveform file records them
vcode ncode 0 {code}
vstart nstart 0 {window_start}
vstop nstop 0 {window_stop}
vsecond_code nsecond_code 0 63
vsecond_start nsecond_start 0 {second_start}
vsecond_stop nsecond_stop 0 {second_stop}

.save v(clk) v(ncode) v(nstart) v(nstop) v(nsecond_code) v(nsecond_start) v(nsecond_stop) v(supply) i(vsupply)
.control
set wr_singlescale
set wr_vecnames

option klu
* largest step 10 ns, as in benches/macro.py
tran 1n $&stop 0 10n
let supply_power = -i(vsupply)*v(supply)*1e6
meas tran power_uw avg supply_power from=$&window_start to=$&window_stop
wrdata osc.txt v(clk) v(ncode) v(nstart) v(nstop) v(nsecond_code) v(nsecond_start) v(nsecond_stop)
.endc
.end
