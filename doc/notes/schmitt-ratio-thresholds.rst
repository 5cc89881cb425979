Thresholds set by unit ratios
=============================

The trigger's thresholds are I_I and I_I + I_o only if nothing else carries current
at ix when the trigger switches. In the committed trigger the class-AB clamp on ix
(xnfa and xnda) carries about 0.1 uA each way at the trip point, so both thresholds sit
0.12 to 0.13 uA above I_I and I_I + I_o, and a device offset moves them through the
clamp's conductance: about 6.5 nA per millivolt of xng, 3.8 nA/mV of xnda and 1.4 nA/mV
of xnfa at tt. The plan asks for at most 6 nA from any one device. Four other input
stages were tried and none was kept. The hysteresis itself stays within 0.5% of I_o in
all of them, since both trips happen at one voltage of ix, so the static shift is common
to the two thresholds and the period sees it only through the window's position.

How the attempts were run
-------------------------

Each attempt was a copy of the trigger in a design-time deck that was not kept: the
trigger alone, ix driven by an ideal current source through 100 Mohm with 3 fF on ix,
3 fF on b, c, n1, ga and gv, 20 fF on up, upb and clk, and ideal unit sinks for io, ii,
ib1 and ib2. Thresholds come from a slow triangle of ix (0.055 nA/ns) and the delays
from two fast ones (1.28 nA/ns), as in the schmitt_delay bench. The figures are from
the schematic at tt, 1.8 V, 27 C, run with ngspice between 05:40 and 06:10 on
2026-12-26. The committed trigger gives 18 and 22 ns in the same deck; the
schmitt_delay bench with the extracted wire loads gives 32 to 37 ns at tt in the
clean-clone .ci/run of commit 01972a7.

Attempts
--------

High-impedance decision node with replica clamps. ix was left free between a follower
(gate on a replica stack) and a diode, each meant to carry a few nanoamperes at the
trip, and a cascoded first stage read it. The replica's devices had other lengths and
sources than the clamps they copied, so the follower carried about 60 nA at the trip:
the lower threshold read 0.141 uA against 0.2 uA, and the fast triangles no longer
crossed it. With a long diode on top the shift was +85 nA and the delays 55 and 32 ns.
Cause: a clamp that carries a few nanoamperes at the trip must start about 150 to 200
mV away from it, so ix travels that far at the ramp's slope before the first stage
moves. Not kept.

Feedback clamp. The diode on ix was returned to the first stage's cascode node and the
follower's gate taken from b, so that both clamp currents fall to zero at the trip.
The lower threshold then read 0.1987 uA for I_I of 0.2 uA, but the delays were 46 and
40 ns, because b had to cross the clamp's dead band of about 0.7 V, and the diode's
source swing coupled back into ix through its gate capacitance. With twice the first
stage's load current the loop latched with b at 1.79 V and never switched. Not kept.

Class-AB clamp at a low quiescent current. The clamp was made a replica of the
reference stack at 7.5 nA and the first stage sized to trip near the balance point.
The sensitivity to xng fell to 1.0 to 1.4 nA/mV, but the delays rose to 26 to 44 ns,
because ix then moves slowly through the clamp's exponential, and the first stage
needed 8 um of width at ix to trip at the balance. Not kept.

Larger clamp and gain devices. xnfa, xnda and the reference stack at 0.3 um length
with the same W/L, xng 8 x 0.3 um and the clamp on b 1 x 0.3 um. At tt the spread
of the common shift over eight mismatch samples fell from about 80 nA to 65 nA, the
delays rose by 3 to 10 ns, and the whole macro's pushing at tt went from -0.5 %/V to
-1.4 %/V. A longer follower alone (2 x 0.3 um) kept the delays but raised the pushing
at ff to 2.8 %/V. Not kept.

What was kept
-------------

The clamp and gain devices keep their earlier sizes, and only the order of the loop
changed (the note Pair steered before the ramp turns). Setting the thresholds by
ratios needs an input stage whose trip does not depend on a clamp's current and that
still meets the delay, and none was found here. The target stands open in the pending
list with these figures.
