Model gave no clock from its operating point
============================================

A top level that placed model/katro.va and ran a transient from its DC operating point,
with the supply at 1.8 V from t = 0 and no uic, got no clock edge in 14 us at tt, code 32,
while the transistor macro starts from the same point within a microsecond. The model
bench had not seen it, since each of its model runs raised the supply from 0 V, which
starts vcap at 0.

Cause
-----

At DC the ramp's current (about 0.93 uA at code 32) had nowhere to go but gleak (1 pS),
and nothing limited the ramp at the rails. ngspice's operating point put vcap at −0.92 MV
with the trigger's state at −1, and from there the ramp, at under 1 V/us, never came back
to the window. The transistors' ramp cannot leave the supply, since its switches lose
their compliance at the rails.

The new row model_dc_start counts the model's rising clock edges in the 12 us from its
operating point. On the model as it was it read 1 edge at tt (signoff sim model at tt,
2026-12-27 00:54 to 00:56 UTC), and model_agreement was not measured.

Fix
---

Each of the ramp's current sources scales by 1 − exp(−room/25 mV), where room is the
voltage left to its rail, as a weak-inversion drain does, and past the rail it follows the
straight line that continues that law's slope, so the pull back grows with the distance
and stays finite. vcap swings 0.4 V or more from either rail at the corners, where the
factor is 1 within 1e-6, so no parameter was refitted. The model bench at each corner
(signoff sim model, 01:08 to 01:13 UTC on 2026-12-27), model against the extracted core at
code 32:

====== ============ ============ ============== ===============
Corner Edges, DC    Error, ramp  Error, DC      model_trim_code
====== ============ ============ ============== ===============
tt     13           1.58%        1.43%          20.2
ss     11           1.23%        1.36%          43.8
ff     16           1.24%        1.27%          3.68
====== ============ ============ ============== ===============

Two forms were tried and not kept. With tanh(room/50 mV) the pull back is bounded by the
ramp's own current: on one of 41 parts, each with ten parameters spread by σ 10% about a
corner's recorded ones, at a random code and supply, the operating point put vcap at 78
kV, where it stayed. With 1 − limexp(−room/25 mV) the exponential grows without bound past
the rail: on two of the 41 the operating point's failed Newton steps left values from
which ngspice's transient operating point could not take its first step.

The operating point
-------------------

The model's only operating point is the trigger's unstable middle state, whose gain of
about 3000 leaves Newton a basin of about 0.1 mV of vcap. ngspice's iteration, gmin
stepping and source stepping all fail on it and print warnings, and its transient
operating point, the last of its methods, then gives a point within the supply, from which
the transient oscillates. Of the 41 spread parts, 39 gave a clock from it within 0.16% of
the frequency that the same part gives from the supply ramp (scripts run by hand at 00:58
to 01:03 UTC on 2026-12-27, not kept). The other two stalled ngspice's step in mid-run, as
the trigger started to switch, with the ground source's current named as the trouble. The
state's equation carries currents near 1 A through vss, which at steps near 1e-21 s may be
what fills that current; this was not shown. The same stall takes the made-up parameters
of tests/test_model_fit.py at 1.98 V, which stays in the tests as an expected failure and
in signoff/pending.

Taking the state's equation to ground in place of vss ended the stalls, but the model then
ran 0.4 to 0.5% slow of its own equations: the check of the ground source's current had
held the state's equation to its accuracy, as the runs below suggest. At a scale of 1 mA per volt the same happened, and at 1 uA per volt
four of the 41 parts gave no clock. Neither was kept.

The same check is missing where a top level ties vss straight to node 0, with no source
between. At the tt records' parameters, code 32 and ngspice's default reltol of 1e-3, the
model from the supply ramp then ran 0.6% slow (1.1117 against 1.1185 MHz through a 0 V
source), and at reltol 1e-4 within 0.1% of its equations (model runs by hand, 01:02 to
01:03 UTC on 2026-12-27, not kept). This stands in signoff/pending.