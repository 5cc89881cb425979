katro_ramp slopes and change-over steps
.include netlist/katro_ramp.spice
.include netlist/katro_vtoi.spice
.include netlist/katro_core_wires.spice

vdd vdd 0 {vdd}

* dac stand-ins, with an estimate of the dac's drain capacitance
iichg vdd ichg 0.9u
cpchg ichg 0 50f
iidis idis 0 0.9u
cpdis idis 0 50f
iifold ifold 0 0.48u
iisink isink 0 0.64u

* schmitt stand-in, square wave through two kit inverters
vsq sq 0 pulse(0 {vdd} 200n 2n 2n 398n 800n)
xi1p upb sq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n upb sq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n up upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp, vcap loaded by the v-to-i and ix by a schmitt input stand-in
xdut vdd 0 ichg idis up upb vcap katro_ramp_wired
xvtoi vdd 0 vcap ifold isink ix katro_vtoi_wired
xin ix ix 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vstart centres vcap on the loop's window at tt
.param vstart=0.755
.ic v(vcap)={vstart}
.save v(vcap) v(ichg) v(idis) v(upb) v(vdd)

.control
tran 1n 2.3u 0 2n

* edges and samples of the second period
let half = v(vdd)[0]/2
meas tran t_top when v(upb)=$&half rise=2
meas tran t_bot when v(upb)=$&half fall=3
meas tran va find v(vcap) at=1050n
meas tran vb find v(vcap) at=1350n
meas tran vtop find v(vcap) at=1395n
meas tran vbend find v(vcap) at=1300n
meas tran vc find v(vcap) at=1450n
meas tran vd find v(vcap) at=1750n
meas tran ve find v(vcap) at=1850n
meas tran vf find v(vcap) at=2150n

* pin levels
meas tran ichg_chg_v find v(ichg) at=1200n
meas tran ichg_dis_v find v(ichg) at=1600n
meas tran idis_chg_v find v(idis) at=1200n
meas tran idis_dis_v find v(idis) at=1600n
meas tran ichg_max_v max v(ichg) from=1020n to=1399n
meas tran idis_min_v min v(idis) from=1420n to=1799n
meas tran vcap_max_v max v(vcap) from=1000n to=2200n
meas tran vcap_min_v min v(vcap) from=1000n to=2200n

let up1 = (vb - va)/300e-9
let dn1 = (vd - vc)/300e-9
let up2 = (vf - ve)/300e-9
let slope_up_v_us = up1*1e-6
let slope_up_end_pct = 100*((vtop - vbend)/95e-9/up1 - 1)
let slope_dn_v_us = -dn1*1e-6
let slope_mismatch_pct = 200*(slope_up_v_us - slope_dn_v_us)/(slope_up_v_us + slope_dn_v_us)
let step_top_mv = 1e3*((vc + dn1*(t_top - 1450e-9)) - (vb + up1*(t_top - 1350e-9)))
let step_bot_mv = 1e3*((ve + up2*(t_bot - 1850e-9)) - (vd + dn1*(t_bot - 1750e-9)))
let c_pf = 0.9e-6/((slope_up_v_us + slope_dn_v_us)/2*1e6)*1e12
let ichg_step_mv = 1e3*(ichg_chg_v - ichg_dis_v)
let idis_step_mv = 1e3*(idis_dis_v - idis_chg_v)
let ichg_room_v = v(vdd)[0] - ichg_max_v

echo "slope_up_v_us = $&slope_up_v_us"
echo "slope_dn_v_us = $&slope_dn_v_us"
echo "slope_mismatch_pct = $&slope_mismatch_pct"
echo "slope_up_end_pct = $&slope_up_end_pct"
echo "step_top_mv = $&step_top_mv"
echo "step_bot_mv = $&step_bot_mv"
echo "c_pf = $&c_pf"
echo "ichg_step_mv = $&ichg_step_mv"
echo "idis_step_mv = $&idis_step_mv"
echo "ichg_room_v = $&ichg_room_v"
echo "ichg_max_v = $&ichg_max_v"
echo "idis_min_v = $&idis_min_v"
.endc
.end
