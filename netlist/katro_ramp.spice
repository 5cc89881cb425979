.subckt katro_ramp vdd vss ichg idis up upb vcap

* timing capacitor
xc vcap vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ 1.09 pf: ss at 1.4 v, 0 c needs about code 42 on the extracted core, 21 codes from the end for mismatch (σ about 5%), and ff at 1.8 v, 27 c code 1

* charge steering
* the on switch stays saturated over most of the ramp, so ichg sits at its
* source-gate drop in both states.
xpc vcap upb ichg ichg sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow so ichg clears the top of vcap, short so ichg stays under vdd-0.3 v at ss
xpd vss up ichg ichg sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xpc so ichg keeps its level when idle

* discharge steering
xnc vcap upb sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for little channel charge
xnd vdd up sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xnc
* xcas takes its gate from ichg, which holds still, so idis keeps one level
* in both states like ichg does.
xcas sink ichg idis vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ puts idis near 0.3 v, between the dac's 0.2 v and the bottom of vcap

* charge compensation
* junction areas as drawn
xdum vcap up vcap vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.87 pd=2.58 ps=7.74 $ cancels the channel charge of xnc and the overlap of xpc, width set in the ramp bench
.ends katro_ramp
