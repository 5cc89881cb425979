katro_vtoi transfer and ix compliance
.include netlist/katro_vtoi.spice
.include netlist/katro_core_wires.spice

vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}

* dac stand-ins, ptat like the bias (10 na unit at 27 c)
bptat ptat 0 v=(temper+273.15)/300.15
rptat ptat 0 1meg
bfold ifold 0 i=0.48u*v(ptat)
bfold2 ifold2 0 i=0.48u*v(ptat)
bfold3 ifold3 0 i=0.48u*v(ptat)
bsink src 0 i=0.64u*v(ptat)
bsink2 src2 0 i=0.64u*v(ptat)
bsink3 src3 0 i=0.64u*v(ptat)

* transfer, ix into a schmitt input stand-in
vcap vcap 0 0.7
vgnd dutvss 0 0
vix ix ixd 0
xin ixd ixd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut vdd dutvss vcap ifold src ix katro_vtoi_wired

* compliance copy, ix forced
vcap2 vcap2 0 0.7
vforce ix2 0 0.5
xdut2 vdd2 0 vcap2 ifold2 src2 ix2 katro_vtoi_wired

* ramp response at the nominal slope of 0.65 v/us
vcap3 vcap3 0 pwl(0 0.4 1u 0.4 2.07692u 1.1 3u 1.1 4.07692u 0.4)
vix3 ix3 ixd3 0
xin3 ixd3 ixd3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut3 vdd3 0 vcap3 ifold3 src3 ix3 katro_vtoi_wired

.save v(vcap) v(ptat) i(vgnd) i(vix) i(vdd) i(vforce) i(vix3) v(src) v(xdut.xv.fold)

.control
* transfer, thresholds taken on ix like the schmitt does
dc vcap 0 1.2 1m
let p = v(ptat)[0]
let iin = i(vgnd)/p
let ix = i(vix)
let ixn = ix/p
let vgs = v(vcap) - v(src)
meas dc vcap_lo find v(vcap) when ixn=0.96e-6
meas dc vcap_hi find v(vcap) when ixn=0.32e-6
meas dc iin_lo find iin when ixn=0.96e-6
meas dc iin_hi find iin when ixn=0.32e-6
meas dc vfold_lo find v(xdut.xv.fold) when ixn=0.96e-6
meas dc vfold_hi find v(xdut.xv.fold) when ixn=0.32e-6
meas dc vsrc_hi find v(src) when ixn=0.32e-6
meas dc vgs_lo find vgs when iin=0.32e-6
meas dc vgs_hi find vgs when iin=0.96e-6
meas dc vcap_mid find v(vcap) when iin=0.64e-6

* ix at vcap 0.6 v and 0.8 v, i_p at vcap 0
meas dc ix_hi find ix at=0.6
meas dc ix_lo find ix at=0.8
meas dc ip find ix at=0
meas dc idd find i(vdd) at=0.7

let reff_kohm = (vcap_hi - vcap_lo)/((iin_hi - iin_lo)*p)/1e3
let v0_v = vcap_lo - reff_kohm*1e3*iin_lo*p
let swing_mv = (vcap_hi - vcap_lo)*1e3
let vgs_step_mv = (vgs_hi - vgs_lo)*1e3
let step_pct = 100*vgs_step_mv/swing_mv
let r_kohm = vsrc_hi/(iin_hi*p)/1e3
let rdrop_hi_v = vsrc_hi
let ix_hi_ua = ix_hi*1e6
let ix_lo_ua = ix_lo*1e6
let ip_ua = ip*1e6
let block_ua = -idd*1e6
let ptat_scale = p
echo "reff_kohm = $&reff_kohm"
echo "v0_v = $&v0_v"
echo "vcap_lo_v = $&vcap_lo"
echo "vcap_hi_v = $&vcap_hi"
echo "swing_mv = $&swing_mv"
echo "vgs_step_mv = $&vgs_step_mv"
echo "vgs_step_pct = $&step_pct"
echo "r_kohm = $&r_kohm"
echo "rdrop_hi_v = $&rdrop_hi_v"
echo "vfold_lo_v = $&vfold_lo"
echo "vfold_hi_v = $&vfold_hi"
echo "ix_hi_ua = $&ix_hi_ua"
echo "ix_lo_ua = $&ix_lo_ua"
echo "ip_ua = $&ip_ua"
echo "block_ua = $&block_ua"
echo "ptat_scale = $&ptat_scale"

* compliance at mid swing
let vm = vcap_mid
set vhi = "$&vcap_hi"
set vlo = "$&vcap_lo"
set pt = "$&p"
alter vcap2 dc = $&vm
dc vforce 0.3 0.7 0.2
let ixf = i(vforce)
let ix_mid = ixf[1]
let ix_err_03_pct = 100*(ixf[0] - ix_mid)/ix_mid
let ix_err_07_pct = 100*(ixf[2] - ix_mid)/ix_mid
let ix_mid_ua = ix_mid*1e6
echo "ix_mid_ua = $&ix_mid_ua"
echo "ix_err_03_pct = $&ix_err_03_pct"
echo "ix_err_07_pct = $&ix_err_07_pct"

* lag of ix behind a vcap ramp
tran 1n 5u 0 2n
let ixl = 0.32e-6*$pt
let ixh = 0.96e-6*$pt
meas tran t_top when i(vix3)=$&ixl fall=1
meas tran t_bot when i(vix3)=$&ixh rise=1
let lag_top_ns = (t_top - 1e-6 - ($vhi - 0.4)/0.65e6)*1e9
let lag_bot_ns = (t_bot - 3e-6 - (1.1 - $vlo)/0.65e6)*1e9
echo "lag_top_ns = $&lag_top_ns"
echo "lag_bot_ns = $&lag_bot_ns"
.endc
.end
