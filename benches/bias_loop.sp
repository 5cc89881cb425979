katro_bias loop gain, broken at the gate of n1
.include netlist/katro_bias.spice
.include netlist/katro_dac.spice

.param code=32

vdd vdd 0 {vdd}
xcore vdd 0 iref ngate ndiode katro_bias_core
xdac vdd 0 iref t0 t1 t2 t3 t4 t5 ichg idis io ii ifold ib1 ib2 isink katro_dac

* the inductor keeps the operating point of the closed loop, the capacitor carries the test signal
lbreak ndiode ngate 1e9
cinject inject ngate 1
vinject inject 0 dc 0 ac 1

vt0 t0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vlchg ichg 0 0.8
vldis idis 0 0.6
vlio io 0 0.6
vlii ii 0 0.6
vlfold ifold 0 0.6
vlsink isink 0 0.3
vlib1 ib1 0 0.6
vlib2 ib2 0 0.6

.control
op
let vng = v(ndiode)
echo "vng = $&vng"
ac dec 10 1 1g
let ratio = v(ndiode)/v(ngate)
let gain = mag(ratio)
meas ac loop_gain find gain at=10
meas ac loop_gain_peak max gain
let phase_low = 180/pi*ph(ratio)[1]
echo "loop_phase_deg = $&phase_low"
.endc
.end
