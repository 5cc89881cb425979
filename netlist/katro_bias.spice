.subckt katro_bias vdd vss iref
xcore vdd vss iref ng ng katro_bias_core
.ends katro_bias

* the gate of n1 is brought out as its own pin so that the loop can be broken at it
.subckt katro_bias_core vdd vss iref ngate ng

* split-length devices
* every mirror and ratio device is a long lower half under a wide upper half on the same gate.
* the upper half holds the lower drain a few ut from its source and takes up the supply
* change, which a single device in weak inversion would pass on through drain-induced barrier lowering.

* pmos ratio pair
xp1 p1x pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l of 2 keeps it in weak inversion, long against clm
xp1u pg pg p1x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ upper half, 20 times the w/l of p1, short to keep pg light
xp2a p2x pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of eight units, k = 8
xp2b p2x pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2c p2x pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2d p2x pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2e p2x pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2f p2x pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2g p2x pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2h p2x pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2u ng pg p2x ps sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ upper half, 10 times the w/l of the eight units
xrb vdd ps vss sky130_fd_pr__res_high_po_0p35 l=825 $ 0.15 ua from 120 mv across it

* nmos mirror
* n1 and n2 have equal lower halves, so their lower drains sit at one voltage whatever vdd is
xn1 n1x ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long against clm, its mismatch moves the current by 1/ln k
xn1u pg ngate n1x vss sky130_fd_pr__nfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ upper half, 96 times the w/l of n1, short to keep ng light for the start-up
xn2 n2x ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches n1
xn2u ng ng n2x vss sky130_fd_pr__nfet_01v8 w=36 l=0.75 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matches n1u

* output, two units of p1
xp3a p3x pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of p1
xp3b p3x pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of p1
xp3u iref pg p3x vdd sky130_fd_pr__pfet_01v8 w=60 l=0.75 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ upper half, 20 times the w/l of the two units, at l=0.5 the supply error at ss rose by half

* start-up
* st is held up by a static current from a long pfet stack, which needs no bias, and pulled to vss
* by a copy of the core current once that is larger, so the injector is on in every state in which
* the core is off, whatever charge the gate lines kept through a supply dip. the stack is 60 um
* long in all to keep its channel's transit time under half a microsecond. the supply ramp also
* kicks st through the mim capacitor, before the stack carries current at a low supply.
xsinj pg st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, must outrun the ramp coupling of pg to vdd
xsdet st ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times n2, twice the stack's largest current once the core runs
xspu0 st vss spu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, about 50 na at 1.4 v to 300 na at 1.98 v
xspu1 spu1 vss spu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
xspu2 spu2 vss spu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
xspu3 spu3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
xckick vdd st sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 ff against 10 ff of gate and drain on st

* gate line boost
* the follower charges the load's gate line from vdd until the line is about 50 mv short of its
* final level, where ndet outruns pdet and pulls bst to vss. iref alone needs about 5 us for it at ss.
xpdet bst pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of p1, 37 na that ndet must beat
xndet bst iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 dac units, four times pdet at the final line level
xnboost vdd bst iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, a few ua into the line while bst is high

* wire loads
cw_pg pg vss 4f
cw_ng ng vss 3f
cw_ps ps vss 2f
cw_p1x p1x vss 1.5f
cw_p2x p2x vss 2f
cw_p3x p3x vss 1.5f
cw_n1x n1x vss 1.5f
cw_n2x n2x vss 1.5f
cw_st st vss 1.5f
cw_bst bst vss 2f
.ends katro_bias_core
