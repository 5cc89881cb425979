Pair steered before the ramp turns
==================================

The fast mode at ff (the note Fast mode at ff under mismatch) came from the order of
the loop's last gates. up and upb were driven from n1 by inverters on vdd, which trip
near vdd/2, while the pair's gate gv was driven from n1 by an inverter on vf, which trips
near vf/2. On a slow edge of n1 the ramp turned before I_o was steered, and the loop ran
for a while without hysteresis.

Fix
---

up and clk are now inverters on vdd driven by ga, the last of the pair's two gates, and
upb is the inverse of up. The ramp therefore turns only after ga has switched, at every
corner and on every sample, whatever the trip points of the gates before it. ga swings
from 0 to vf, so the pfets of the two inverters are 0.42 x 0.5 um: with ga at vf and vdd
at 1.98 V they must lose to the nfet. xiga, which now also drives these two inverters,
is twice the minimum size, which took the loop delay at tt from 33.0 to 38.2 ns down to
31.9 to 36.6 ns in the schmitt_delay bench with the extracted wire loads (signoff sim
schmitt_delay at tt, 06:28 and 06:30 on 2026-12-26). n2 and its
inverter are gone.

Results
-------

``signoff sim signoff/katro.toml clean --corner ff --samples 30 -j 3`` (06:17 to 06:25
on 2026-12-26, extracted core with xiga at the minimum size, bias and DAC as schematics)
gives a clean clock on all 30 samples at code 32, at 1.086 to 1.637 MHz, with no second
edge and no pulse shorter than 46.5% of the ramp's period. The trigger before the fix
gave 27 of 30 in the same bench, with second edges 70 to 87 ns after each real one on
samples 16, 17 and 20.

The charge on vf
----------------

ga and gv swing from 0 to vf, so every switch draws the charge of their gates and
wires, about 30 fF with the up and clk inverters on ga, from vf. At 200 fF vf dipped by
up to 85 mV after each switch and took about 125 ns to recover through its 0.24 uA
source. In the clean-clone .ci/run of commit d05afbf, ff sample 28 of the clean bench
then held vcap at the rail from 2 to 6.5 us and cycled over 0.93 to 1.98 V after it,
and the period split read the dip of the clamp centre as extra trips. xcf is now 14 um
square, 400 fF, and all 30 ff samples give a clean clock again (``signoff sim
signoff/katro.toml clean --corner ff --samples 30 -j 2``, 07:54 to 08:03 on
2026-12-26). The split now reads the comparator node alone.

Tried and not kept
------------------

A level shifter with cross-coupled pfets, driven by ga and its inverse, in place of the
two inverters. It lightened ga, but its two outputs crossed the row, and the loop delay
with the extracted wire loads rose to 31 to 48 ns over the corners, most at 1.98 V.

The pair's gates from a current-mode stage on c, whose trip is a gate-source voltage at a
bias current rather than vdd/2, in place of the inverter from c to n1. In the trigger
alone at tt it lengthened the delays to 21 to 36 ns and raised the hysteresis by 2%,
since n1 then rises at the stage's bias current. The inverter from c to n1 still trips
near vdd/2, but c swings rail to rail in about 2 ns.
