Capacitive feedback from c to ix
================================

A 2 fF MIM capacitor from c back to ix cut the loop delay at tt and 1.8 V from 35 ns to 10 ns, but the delay then ranged from 7 ns to 21 ns over supply and temperature at tt and reached 39 ns at ss. The capacitor only helps once c leaves its rail, and the point where it does so ahead of the threshold follows the supply, so the delay moved far beyond its 1.25 ns budget. Larger capacitors also shifted the thresholds. The capacitor was left out.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
