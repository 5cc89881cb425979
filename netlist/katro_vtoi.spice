.subckt katro_vtoi vdd vss vcap ifold src ix

* fold source
xpd1 ifold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long l for the 1:4 ratio, wide w keeps ifold above 0.2 v at 1.4 v
xpd2 ifold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second diode unit halves the diode's share of the ratio error
xpo1 fold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output unit, same as the diode units
xpo2 fold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output unit, same as the diode units
xpo3 fold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output unit, same as the diode units
xpo4 fold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output unit, same as the diode units
xpo5 fold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output unit, same as the diode units
xpo6 fold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output unit, same as the diode units
xpo7 fold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output unit, same as the diode units
xpo8 fold ifold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output unit, same as the diode units

* v-to-i device
* draw xn in deep n-well with its p-well tied to src. with the body on vss the
* gate-source step grows from 48 mv to 107 mv at tt and the swing by 17%.
* junction areas as drawn, where the eight fingers share their diffusion
xn fold vcap src src sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ w/l 80 for weak inversion, short l keeps the gate charge small
* the dac's isink units sink a fixed 0.64 ua from src beside r, so xn runs at 0.96
* to 1.6 ua. that cuts its gate-source step between the thresholds from 48 mv to
* 25 mv, and the step's shift with the window's position fivefold.
* while vcap ramps, xn's gate capacitance pushes current into src past the
* channel, which delays ix. the drains of the dac's 64 isink units hold about
* 40 ff on src and draw it back out, as a 40 ff mim did before the sink.

* common-gate device
xcg ix vss fold fold sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate on vss holds fold near 1.0 v, own n-well at fold

* degeneration
xr1 src r1 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr8 r7 r8 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr9 r8 r9 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr10 r9 r10 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr11 r10 r11 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr12 r11 r12 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr13 r12 r13 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr14 r13 r14 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr15 r14 r15 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr16 r15 r16 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr17 r16 r17 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr18 r17 r18 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr19 r18 r19 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr20 r19 r20 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr21 r20 r21 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr22 r21 r22 vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
xr23 r22 vss vss sky130_fd_pr__res_high_po_0p35 l=19.6 $ 23 segments of 20.5 kohm, 470 kohm keeps the step under 15% of the swing at ff
.ends katro_vtoi
