Current limit on the b follower
===============================

While up is high, the excess of I_x over I_I flows into the clamp diode at ix, and the first gain device copies it four times from vdd through the follower at b. A PMOS unit in the follower's drain cut the block current at tt from 3.0 uA to 1.9 uA, but the falling-edge delay grew from 34 ns to about 50 ns, because b collapsed below its clamp and had to recover on the load current alone. The limit was removed.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
