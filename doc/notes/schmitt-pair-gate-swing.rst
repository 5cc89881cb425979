Switching pair driven at full swing
===================================

With the pair gates driven from the logic at full swing, the A-side device sat in triode with its gate at vdd, and n1 had to fall by about 0.75 V before any of I_o left node a, so the regeneration started late. Both gates are now driven by inverters supplied from vf, so they swing from 0 to about 1.15 V and the pair steers as soon as the first logic stage switches. Together with a smaller load on c, this took the mean loop delay at tt from 71 ns to 43 ns on the first version of the delay bench.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
