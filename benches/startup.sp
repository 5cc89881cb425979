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

* the run holds SETTLE_AFTER of benches/bench.py from the supply passing 1.4 V: the row's
* 20 us and seven periods at code 32 at ss, 1.4 V, 0 C, on a 10 ns grid
.param stop={10n*ceil((10u*1.4/vdd + 28u)/10n)}
.csparam stop={stop}

.save v(clk)
.control
set wr_singlescale
set wr_vecnames
option klu
* largest step 10 ns, as in benches/macro.py
tran 1n $&stop 0 10n
wrdata startup.txt v(clk)
.endc
.end
