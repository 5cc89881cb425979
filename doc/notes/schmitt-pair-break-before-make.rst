Glitch on up from break-before-make pair drive
==============================================

At ss, 0 C, 1.8 V the falling edge of up carried a 0.7 ns glitch, which the delay bench read as a rise delay of 554 ns. The gate of the A-side device fell one stage before the vdd-side gate rose, because the vf-supplied inverter for gv only conducts once n1 is below vf less a PMOS threshold, so the tail floated down to -0.37 V on the ideal io sink and the A-side device, still partly on, pulled charge from node a against the regeneration. The A-side gate is now driven from gv, so gv always rises before ga falls.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
