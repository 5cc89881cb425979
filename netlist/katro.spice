.include katro_bias.spice
.include katro_dac.spice
.include katro_core.spice

.subckt katro vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk
xbias vdd vss iref katro_bias
xdac vdd vss iref trim0 trim1 trim2 trim3 trim4 trim5 ichg idis io ii ifold ib1 ib2 isink katro_dac
xcore vdd vss ichg idis io ii ifold ib1 ib2 isink clk katro_core

* dac to core routes, about 50 um each
cw_iref iref vss 4f
cw_ichg ichg vss 6f
cw_idis idis vss 6f
cw_io io vss 6f
cw_ii ii vss 6f
cw_ifold ifold vss 6f
cw_ib1 ib1 vss 6f
cw_ib2 ib2 vss 6f
cw_isink isink vss 6f
.ends katro
