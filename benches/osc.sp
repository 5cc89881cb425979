KATRO osc bench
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

* measurement window, from the settled period to the end of the run: six periods at
* the slowest that the code can see, T = 125.4u/(64+code) + 0.04u, which is 0.5 MHz at
* code 0 against 0.59 MHz at ss, 1.4 V, 0 C (doc/notes/ci-transient-length.rst), on
* a 10 ns grid, since tran reads $&window_stop to six digits. The second run at code
* 63 takes code 63's window.
.param window_start=11u
.param window_stop={window_start + 10n*(floor(6*(125.4u/(64 + code) + 0.04u)/10n) + 1)}
.csparam window_start={window_start}
.csparam window_stop={window_stop}

* the code and the window as voltages, so that the waveform file records them
vcode ncode 0 {code}
vstart nstart 0 {window_start}
vstop nstop 0 {window_stop}

.save v(clk) v(ncode) v(nstart) v(nstop) v(supply) i(vsupply)
.control
set wr_singlescale
set wr_vecnames

* largest step 10 ns, as in benches/macro.py
tran 1n $&window_stop 0 10n
let supply_power = -i(vsupply)*v(supply)*1e6
meas tran power_uw avg supply_power from=$&window_start to=$&window_stop
wrdata osc_first.txt v(clk) v(ncode) v(nstart) v(nstop)

* second code for the margin fit, in the same sample
let first_code = v(ncode)[0]
if first_code < 62.5
  alterparam code=63
  reset
  tran 1n $&window_stop 0 10n
  wrdata osc_second.txt v(clk) v(ncode) v(nstart) v(nstop)
end
.endc
.end
