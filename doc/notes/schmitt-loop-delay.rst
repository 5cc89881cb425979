Loop delay above budget
=======================

The loop delay is above its 25 ns budget at the slow corner and marginal at typical. With the bias currents ib1 and ib2 at 24 units it is 25 ns to 29 ns at tt, 30 ns to 34 ns at ss and 20 ns to 23 ns at ff over the nine supply and temperature points, and it moves by up to ±1.8 ns within a corner against a budget of ±1.25 ns, with fixed bias currents in the testbench. The clamped nodes ix and b and the full-swing node c each add a lag of similar size (the clamp resistance at ix, the Miller load of the second gain device on b, and the charge of c at a 0.96 uA load), so no single change removes most of it. Removing the input mirror took the delay at tt from 46 ns to 35 ns, and raising ib1 and ib2 from 16 to 24 units took it to 26 ns. This is not fixed yet.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.

Raising ib2 from 24 to 56 units took the delay at ss, 1.4 V from 33.7 ns to 22.9 ns with the estimated wire loads (schmitt_delay at ss, 16:05, schematic), and put every corner and drift point under 25 ns (15.8 to 23.3 ns). This was the third recorded attempt. The drawn core then gave the Schmitt trigger's nets far more wire capacitance than was estimated (n1 34 fF against 3 fF, ix 25 fF against 2.5 fF, b 19 fF and c 15 fF against 2 fF). With those loads in the block bench the delay is 24.0 to 34.1 ns (.ci/run on a clean clone, 18:12 to 18:53). The row stays in signoff/pending, and a tighter layout of the Schmitt trigger's row and its channel is the next step.
