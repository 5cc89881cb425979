Brown-out sweep
===============

The bias restarts after a supply dip from any state, since a static pfet stack pulls its
start-up node st up whenever a copy of the core current is too small to pull it down. The
brown-out bench (benches/brownout.sp) checks this on the whole macro at code 32. The supply
rises in 2 us, and the running macro then sees it fall from the corner's supply to a level in 2
us from 7 us. The supply stays at that level for the dwell and returns to the corner's supply
on a 10 us ramp. The settling time is counted from the supply passing 1.4 V on its way back
until every clock period lies within 2% of the final frequency. These are the terms of the
start-up row, whose limit is 20 us. A clock that does not return is given the run's length
after the return, which is over that limit.

The brownout row holds the limit at levels of 0 and 0.5 V with a 2 us dwell. The sweep runs
every level from 0 to 1.3 V in steps of 0.1 V, with dwells of 2 us and of 1 ms, at the corners
of the specification. A run that gave no figure is a failure, and its reason is given.

Corner tt
---------

========= ================= ================= ================= ================= =======
Level (V) Settle, 2 us (us) Settle, 1 ms (us) Final, 2 us (MHz) Final, 1 ms (MHz) Failure
========= ================= ================= ================= ================= =======
0.0       4.98              3.62              1.1366            1.1360
0.1       4.85              2.61              1.1365            1.1362
0.2       4.68              3.18              1.1365            1.1361
0.3       4.54              3.43              1.1366            1.1363
0.4       4.38              3.71              1.1366            1.1362
0.5       4.23              3.72              1.1365            1.1361
0.6       4.45              4.25              1.1367            1.1359
0.7       5.85              5.77              1.1366            1.1363
0.8       1.62              1.74              1.1367            1.1362
0.9       0.08              0.40              1.1367            1.1361
1.0       0.76              not run           1.1366
1.1       0.04              not run           1.1365
1.2       0.44              not run           1.1365
1.3       0.73              not run           1.1366
========= ================= ================= ================= ================= =======

Corner ss
---------

========= ================= ================= ================= ================= =======
Level (V) Settle, 2 us (us) Settle, 1 ms (us) Final, 2 us (MHz) Final, 1 ms (MHz) Failure
========= ================= ================= ================= ================= =======
0.0       5.81              2.64              0.9202            0.9197
0.1       5.64              4.34              0.9202            0.9195
0.2       5.44              3.76              0.9202            0.9197
0.3       5.23              3.53              0.9202            0.9197
0.4       5.00              3.39              0.9202            0.9199
0.5       4.77              3.23              0.9202            0.9198
0.6       4.52              2.99              0.9201            0.9199
0.7       11.72             3.77              0.9202            0.9197
0.8       3.01              5.02              0.9202            0.9197
0.9       0.48              0.39              0.9201            0.9199
1.0       0.33              not run           0.9202
1.1       0.85              not run           0.9202
1.2       0.43              not run           0.9200
1.3       1.04              not run           0.9201
========= ================= ================= ================= ================= =======

Corner ff
---------

========= ================= ================= ================= ================= =======
Level (V) Settle, 2 us (us) Settle, 1 ms (us) Final, 2 us (MHz) Final, 1 ms (MHz) Failure
========= ================= ================= ================= ================= =======
0.0       4.20              3.41              1.3689            1.3687
0.1       4.15              3.78              1.3691            1.3691
0.2       4.04              3.73              1.3690            1.3685
0.3       3.92              4.12              1.3690            1.3689
0.4       3.77              3.06              1.3692            1.3690
0.5       4.69              4.47              1.3689            1.3688
0.6       4.58              4.54              1.3689            1.3688
0.7       3.77              1.22              1.3689            1.3690
0.8       3.78              4.07              1.3689            1.3690
0.9       3.83              3.82              1.3691            1.3690
1.0       3.98              not run           1.3691
1.1       4.00              not run           1.3692
1.2       3.93              not run           1.3689
1.3       4.24              not run           1.3690
========= ================= ================= ================= ================= =======

Time step
---------

The 2 us runs use the deck's largest step of 10 ns, as the brownout row does. The 1 ms runs use
50 ns, since their supply is flat for most of the run, where the smaller step would take five
times as many points. At tt with a 2 us dwell the larger step moved the settling time by under
0.2 us and the final frequency by under 0.1%, in one run of the bench with both steps,
``signoff sim benches/brownout_sweep.toml brownout --corner tt --samples 0 -j 3 --at
level=0,1.0 --at largest_step=1e-8,5e-8 --out build/brownout_sweep_try/step2`` (2026-12-26,
13:45 to 13:47 UTC):

============ ========= =========== ===========
Largest step Level (V) Settle (us) Final (MHz)
============ ========= =========== ===========
10 ns        0.0       4.9759      1.13659
50 ns        0.0       4.9722      1.13614
10 ns        1.0       0.7590      1.13660
50 ns        1.0       0.7587      1.13572
============ ========= =========== ===========

Run
---

The figures were made by benches/brownout_sweep.py (``make brownout-sweep``), which started at
2026-12-26 15:02 UTC. The calls that ended before that were kept from an earlier start on the
same sources (``--resume``). It ended at 2026-12-26 15:15 UTC. It ran one call of signoff sim
for each dwell and corner, the corners of a dwell side by side with at most 3 simulations each.
The 1 ms runs took the corners of benches/brownout_sweep.toml that add the dwell and the
largest step to the specification's:

- 2 us dwell at tt, ended 2026-12-26 14:58 UTC: ``signoff sim benches/brownout_sweep.toml brownout --corner tt --samples 0 -j 3 --at level=1.3,1.2,1.1,1,0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1,0 --out build/brownout_sweep/tt_2us``
- 2 us dwell at ss, ended 2026-12-26 14:57 UTC: ``signoff sim benches/brownout_sweep.toml brownout --corner ss --samples 0 -j 3 --at level=1.3,1.2,1.1,1,0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1,0 --out build/brownout_sweep/ss_2us``
- 2 us dwell at ff, ended 2026-12-26 14:59 UTC: ``signoff sim benches/brownout_sweep.toml brownout --corner ff --samples 0 -j 3 --at level=1.3,1.2,1.1,1,0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1,0 --out build/brownout_sweep/ff_2us``
- 1 ms dwell at tt, ended 2026-12-26 15:14 UTC: ``signoff sim benches/brownout_sweep.toml brownout_long --corner tt_1ms --samples 0 -j 3 --at level=0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1,0 --out build/brownout_sweep/tt_1ms``
- 1 ms dwell at ss, ended 2026-12-26 15:13 UTC: ``signoff sim benches/brownout_sweep.toml brownout_long --corner ss_1ms --samples 0 -j 3 --at level=0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1,0 --out build/brownout_sweep/ss_1ms``
- 1 ms dwell at ff, ended 2026-12-26 15:15 UTC: ``signoff sim benches/brownout_sweep.toml brownout_long --corner ff_1ms --samples 0 -j 3 --at level=0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1,0 --out build/brownout_sweep/ff_1ms``

The levels 1, 1.1, 1.2, 1.3 V were left out of the 1 ms dwell in this start of the sweep
(``--short-only-above``) and are marked as not run.

The bias and the DAC were simulated from their schematics, and the core from the extraction of
the drawn core in build/layout. No figure was edited.
