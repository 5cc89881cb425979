katro_schmitt loop delay at the oscillator's ramp rate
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
* a slow triangle (0.055 nA/ns, as in the threshold bench) finds the thresholds,
* then two fast ones at 0.64 uA per 0.5 us
vx vx 0 pwl(0 1.2 0.5u 1.2 20.5u 0.1 40.5u 1.2 41.359375u 0.1 42.21875u 1.2 43.078125u 0.1 43.9375u 1.2 44.1u 1.2)
gix 0 ix vx 0 1u
rix ix 0 100meg
cix ix 0 10f

* ramp switches and the clk load
cup up 0 5f
cupb upb 0 5f
cclk clk 0 20f

.save v(vx) v(up) v(vdd)
.control
tran 1n 44.1u 0 2n
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* thresholds from the slow triangle
meas tran ixl find v(vx) when v(up)=$&half fall=1
meas tran ixh find v(vx) when v(up)=$&half rise=1

* delays on the second fast triangle
meas tran txf when v(vx)=$&ixl fall=1 td=42.22u
meas tran tuf when v(up)=$&half fall=1 td=42.22u
meas tran txr when v(vx)=$&ixh rise=1 td=43.08u
meas tran tur when v(up)=$&half rise=1 td=43.08u
let td_fall = (tuf - txf)*1e9
let td_rise = (tur - txr)*1e9
let td = (td_fall + td_rise)/2
echo "td_fall_ns = $&td_fall"
echo "td_rise_ns = $&td_rise"
echo "td_ns = $&td"
.endc
.end
