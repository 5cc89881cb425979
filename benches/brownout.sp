KATRO brown-out bench
.include netlist/katro.spice
.param code=32
.param level=0
.param dwell=2u
.param largest_step=10n

xkatro vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk katro
cload clk 0 20f

* coin cell: up in 2 us, then from the running macro a dip to level in 2 us, held for
* dwell, and back to vdd on a 10 us ramp
.param fall_start=7u
.param return_start={fall_start + 2u + dwell}
.param return_end={return_start + 10u}
vsupply supply 0 pwl 0 0 2u {vdd} {fall_start} {vdd} {fall_start + 2u} {level} {return_start} {level} {return_end} {vdd}
rsupply supply vdd 10
vground vss 0 0

* mid code from tie cells on the macro's own rail
rtrim5 vdd trim5 10k
rtrim0 vss trim0 10k
rtrim1 vss trim1 10k
rtrim2 vss trim2 10k
rtrim3 vss trim3 10k
rtrim4 vss trim4 10k

* the supply passes 1.4 V on its way back at back_at, from the ramp's equation; the
* run then holds SETTLE_AFTER of benches/bench.py, the row's 20 us and seven periods at
* code 32 at ss, 1.4 V, 0 C, on a 10 ns grid
.param back_at={return_start + 10u*(1.4 - level)/(vdd - level)}
.param stop={10n*ceil((back_at + 28u)/10n)}
.csparam stop={stop}
.csparam largest_step={largest_step}

* the dip's times as voltages, so that the waveform file records them
vfall nfall 0 {fall_start}
vback nback 0 {back_at}

.save v(clk) v(nfall) v(nback)
.control
set wr_singlescale
set wr_vecnames
option klu
tran 1n $&stop 0 $&largest_step
wrdata brownout.txt v(clk) v(nfall) v(nback)
.endc
.end
