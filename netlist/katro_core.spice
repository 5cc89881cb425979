.include katro_ramp.spice
.include katro_vtoi.spice
.include katro_schmitt.spice

.subckt katro_core vdd vss ichg idis io ii ifold ib1 ib2 isink clk
xramp vdd vss ichg idis up upb vcap katro_ramp
xvtoi vdd vss vcap ifold isink ix katro_vtoi
xschmitt vdd vss ix io ii ib1 ib2 up upb clk katro_schmitt
.ends katro_core
