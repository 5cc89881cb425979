katro_schmitt thresholds on a slow triangle
.include netlist/katro_schmitt.spice
.include netlist/katro_core_wires.spice

vdd vdd 0 {vdd}
xdut vdd 0 ix io ii ib1 ib2 up upb clk katro_schmitt_wired

* the dac stands in as ideal sinks of 10 nA units (io 64, ii 20, ib1 24, ib2 56),
* io and ii with the capacitance of a cascoded unit drain and a 50 um route
iio io 0 0.64u
iii ii 0 0.2u
cio io 0 10f
cii ii 0 10f
iib1 ib1 0 0.24u
iib2 ib2 0 0.56u

* v-to-i output: ix in uA is v(vx), 100 Mohm source resistance and the
* capacitance of its common-gate drain
vx vx 0 pwl(0 0.1 1u 0.1 21u 1.2 41u 0.1)
gix 0 ix vx 0 1u
rix ix 0 100meg
cix ix 0 10f

* ramp switches and the clk load
cup up 0 5f
cupb upb 0 5f
cclk clk 0 20f

.save v(vx) v(up) v(vdd) i(vdd) v(ix)
.control
tran 2n 41u 0 2n
meas tran vsup find v(vdd) at=1u
let half = vsup/2
meas tran ixh find v(vx) when v(up)=$&half rise=1
meas tran ixl find v(vx) when v(up)=$&half fall=1
meas tran vixh find v(ix) when v(up)=$&half rise=1
meas tran isup avg i(vdd) from=1u to=41u
let ixh_ua = ixh
let ixl_ua = ixl
let hyst_ua = ixh - ixl
let idd_ua = -isup*1e6
echo "ixh_ua = $&ixh_ua"
echo "ixl_ua = $&ixl_ua"
echo "hyst_ua = $&hyst_ua"
echo "idd_ua = $&idd_ua"
echo "vix_v = $&vixh"
.endc
.end
