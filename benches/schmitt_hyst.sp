katro_schmitt hysteresis against i_o over a spread of i_o and i_i
.include netlist/katro_schmitt.spice
.include netlist/katro_core_wires.spice

* i_i's nominal count is the dac's ii count (netlist/katro_dac.spice, 10 nA units).
* change it here alone: the spread of i_i below is taken from it
.param ii_units=20
.param ii_nom={ii_units*0.01}
.csparam ii_nom={ii_nom}

* the spread, in uA: i_o of 0.56, 0.64 and 0.72 at i_i nominal, and i_i 25% under
* and over nominal at i_o of 0.64. the parameters start at the first point
.param io_ua=0.56 ii_ua={ii_nom}

vdd vdd 0 {vdd}
xdut vdd 0 ix io ii ib1 ib2 up upb clk katro_schmitt_wired

* the dac stands in as ideal sinks of 10 nA units (ib1 24, ib2 56), io and ii as
* set above, io and ii with the capacitance of a cascoded unit drain and a 50 um route
iio io 0 {io_ua*1u}
iii ii 0 {ii_ua*1u}
cio io 0 10f
cii ii 0 10f
iib1 ib1 0 0.24u
iib2 ib2 0 0.56u

* v-to-i output: ix in uA is v(vx), 100 Mohm source resistance and the
* capacitance of its common-gate drain. a triangle from 0.05 to 1.2 uA spans every
* point's thresholds. it rises at 0.0058 nA/ns, a tenth of the schmitt bench's rate,
* since at that rate the trigger's own delay added about 5 nA to each threshold
vx vx 0 pwl(0 0.05 1u 0.05 201u 1.2 401u 0.05)
gix 0 ix vx 0 1u
rix ix 0 100meg
cix ix 0 10f

* ramp switches and the clk load
cup up 0 5f
cupb upb 0 5f
cclk clk 0 20f

.save v(vx) v(up) v(vdd)
.control
let ii_nom = $&ii_nom
let ii_under = 0.75*ii_nom
let ii_over = 1.25*ii_nom
* one point a line: its name, i_o and i_i in uA
compose io_list values 0.56 0.64 0.72 0.64 0.64
compose ii_list values $&ii_nom $&ii_nom $&ii_nom $&ii_under $&ii_over
compose errors values 0 0 0 0 0
set names = ( io0p56 io0p64 io0p72 ii_under ii_over )
let k = 0
foreach name $names
  let io_k = io_list[k]
  let ii_k = ii_list[k]
  alterparam io_ua = $&io_k
  alterparam ii_ua = $&ii_k
  reset
  tran 10n 401u 0 10n
  meas tran vsup find v(vdd) at=1u
  let half = vsup/2
  meas tran ixh find v(vx) when v(up)=$&half rise=1
  meas tran ixl find v(vx) when v(up)=$&half fall=1
  let hyst = ixh - ixl
  let error = 100*abs(hyst - io_k)/io_k
  echo "ixh_{$name}_ua = $&ixh"
  echo "ixl_{$name}_ua = $&ixl"
  echo "error_{$name}_pct = $&error"
  let errors[k] = error
  let k = k + 1
end
let hyst_error_pct = vecmax(errors)
echo "hyst_error_pct = $&hyst_error_pct"
.endc
.end
