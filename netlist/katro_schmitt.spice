.subckt katro_schmitt vdd vss ix io ii ib1 ib2 up upb clk

* ix is the comparator node itself. the ii units and, while up is low, the io
* units sink from it, so the thresholds are i_i and i_i + i_o of the dac array.

* threshold base
* ii reaches ix through a common-gate device, which passes i_i unchanged and
* keeps the unit drain's capacitance off ix.
xnci ix vf ii vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, so ii sits near 0.3 v at ff, above the 0.2 v compliance

* switching pair on the io tail
xnpa ix ga io vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate and drain on ix, tail stays above 0.3 v
xnpv vdd gv io vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xnpa
* when ga rises, xnpa's overlap and channel charge kick ix up by about 17 mv against
* the edge, and at ff, 27 c that glitched up. xnpd is turned off by gv half a
* nanosecond earlier and returns the same charge.
xnpd ix gv ix vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=1.2818 pd=1.58 ps=12.32 $ half xnpa, both ends on ix

* clamp reference, vr is the clamp centre and vf the follower gate
xpb1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for ib1
xpr vf ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 0.24 uA
xnfr vf vf vr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, vf at most 1.31 v (ss, 0 c)
xndr vr vr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xnda
* the limited inverters draw their charge from vf, so vf is held by a mim cap
xcf vf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF: ga and gv draw their charge from vf, about 30 fF of gates and wires, and at 200 fF vf dipped 85 mV a switch

* class ab clamp on ix
xnfa vdd vf ix vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half xnfr, 120 nA quiescent
xnda ix ix vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half xndr

* first gain stage into the clamped node b
* ib2 runs at 56 units, so the loads carry more than the gain devices do at the
* clamp centre. that took the loop delay at ss, 1.4 v from 34 ns to 23 ns, and it
* lifts both thresholds by about 0.12 ua, which the dac's ii count of 20 takes back.
xpb2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for ib2
xpl1a b ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
xpl1b b ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit
* junction areas of xng, xpl2, xnh and xnpd are those of the drawn layout
xng b ix vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 as=1.24 pd=4.66 ps=9.24 $ four xnda, more gain put the threshold's corner spread above 0.1 ua
xnfb vdd vf b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter xnfr, 60 nA quiescent
xndb b b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter xndr

* second gain stage, full swing c
xpl2 c ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ four units of w/l, 2.24 ua
xnh c b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.32 as=1.9 pd=9.32 ps=13.9 $ sixteen xndb, wider loads b and slows the loop

* logic
xinc_n n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least load on c
xinc_p n1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* up and clk are taken from ga, so the ramp turns only after the pair has steered
* i_o. ga swings 0 to vf, so their pfets are long and narrow: with ga at vf they
* must lose to the nfet at 1.98 v, and the trip then sits near the nfet's threshold
* at every supply.
xiup_n up ga vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ramp switches
xiup_p up ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, see above
xiub_n upb up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ramp switches
xiub_p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xick_n clk ga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 20 fF output load
xick_p clk ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, as xiup_p

* pair gates swing 0 to vf, so the tail stays near ix. ga is driven from gv, so gv
* rises before ga falls and the tail never floats while i_o leaves ix.
xigv_n gv n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small kick on vf
xigv_p gv n1 vf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small kick on vf
xiga_n ga gv vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, drives the pair and the up and clk inverters
xiga_p ga gv vf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, drives the pair and the up and clk inverters
.ends katro_schmitt
