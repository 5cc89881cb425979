KATRO startup bench
.include netlist/katro.spice

xkatro vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk katro
cload clk 0 20f

* supply from 0 to vdd in 10 us
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply vdd 10
vground vss 0 0

* mid code from a tie cell
vtrim_high trim_high 0 pwl 0 0 10u {vdd}
rtrim5 trim_high trim5 10k
rtrim0 vss trim0 10k
rtrim1 vss trim1 10k
rtrim2 vss trim2 10k
rtrim3 vss trim3 10k
rtrim4 vss trim4 10k

.save v(clk)
.control
set wr_singlescale
set wr_vecnames
* 45 us, STARTUP_STOP of benches/bench.py; largest step 10 ns, as in benches/macro.py
tran 1n 45u 0 10n
wrdata startup.txt v(clk)
.endc
.end
