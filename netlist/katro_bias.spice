.subckt katro_bias vdd vss iref
xcore vdd vss iref ng ng katro_bias_core
.ends katro_bias

* the gate of n1 is brought out as its own pin so that the loop can be broken at it
.subckt katro_bias_core vdd vss iref ngate ng

* pmos ratio pair
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l of 2 keeps it in weak inversion, long against clm
xp2a ng pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of eight units, k = 8
xp2b ng pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2c ng pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2d ng pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2e ng pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2f ng pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2g ng pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xp2h ng pg ps ps sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of k
xrb vdd ps vss sky130_fd_pr__res_high_po_0p35 l=825 $ 0.15 ua from 120 mv across it

* nmos mirror
xn1 pg ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long against clm, its mismatch moves the current by 1/ln k
xn2 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches n1

* output, two units of p1
xp3a iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of p1
xp3b iref pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of p1

* start-up
* st is kicked up by the supply ramp through the mim capacitor and pulled to vss once the core
* current reaches n2. the injector pulls only pg, so the detector never sees its own current.
xsinj pg st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, must outrun the ramp coupling of pg to vdd
xsdet st ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of n2, beats the kick current only once the core runs
xsleak st vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off, its leakage sets st high when the core is dead
xckick vdd st sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 ff against 5 ff of gate on st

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
cw_st st vss 1.5f
cw_bst bst vss 2f
.ends katro_bias_core
