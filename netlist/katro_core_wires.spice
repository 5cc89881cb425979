* wire loads of the drawn core, kept out of the blocks because lvs refuses ideal elements.
* each value is the net's whole capacitance in the extraction of layout/katro_core.tcl
* (signoff extract signoff/katro_core.toml katro_core), its coupling counted as to vss.

.subckt katro_ramp_wired vdd vss ichg idis up upb vcap
xr vdd vss ichg idis up upb vcap katro_ramp
cw_sink xr.sink vss 9.7f
.ends katro_ramp_wired

.subckt katro_vtoi_wired vdd vss vcap ifold src ix
xv vdd vss vcap ifold src ix katro_vtoi
cw_fold xv.fold vss 54.2f
cw_src src vss 31.5f
cw_r1 xv.r1 vss 1.0f
cw_r2 xv.r2 vss 1.0f
cw_r3 xv.r3 vss 1.0f
cw_r4 xv.r4 vss 1.0f
cw_r5 xv.r5 vss 1.0f
cw_r6 xv.r6 vss 1.0f
cw_r7 xv.r7 vss 1.0f
cw_r8 xv.r8 vss 1.0f
cw_r9 xv.r9 vss 1.0f
cw_r10 xv.r10 vss 1.0f
cw_r11 xv.r11 vss 1.0f
cw_r12 xv.r12 vss 1.0f
cw_r13 xv.r13 vss 1.0f
cw_r14 xv.r14 vss 1.0f
cw_r15 xv.r15 vss 1.0f
cw_r16 xv.r16 vss 1.0f
cw_r17 xv.r17 vss 1.0f
cw_r18 xv.r18 vss 1.0f
cw_r19 xv.r19 vss 1.0f
cw_r20 xv.r20 vss 1.0f
cw_r21 xv.r21 vss 1.0f
cw_r22 xv.r22 vss 1.0f
.ends katro_vtoi_wired

.subckt katro_schmitt_wired vdd vss ix io ii ib1 ib2 up upb clk
xs vdd vss ix io ii ib1 ib2 up upb clk katro_schmitt
cw_b xs.b vss 19.3f
cw_c xs.c vss 15.3f
cw_n1 xs.n1 vss 34.3f
cw_n2 xs.n2 vss 14.2f
cw_ga xs.ga vss 11.9f
cw_gv xs.gv vss 20.5f
cw_vf xs.vf vss 42.6f
cw_vr xs.vr vss 4.4f
.ends katro_schmitt_wired

.subckt katro_core_wired vdd vss ichg idis io ii ifold ib1 ib2 isink clk
xc vdd vss ichg idis io ii ifold ib1 ib2 isink clk katro_core
* 49 ff of it is what magic finds between the plates of xc beside the mim model
cw_vcap xc.vcap vss 78.2f
cw_ix xc.ix vss 24.7f
cw_up xc.up vss 29.0f
cw_upb xc.upb vss 27.2f
.ends katro_core_wired
