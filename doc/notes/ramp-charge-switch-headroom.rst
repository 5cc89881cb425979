Charge switch leaves saturation near the top of vcap
====================================================

This failure is open. At 70 C and at ff, the source-gate voltage of xpc (0.82 to 0.95 V) falls below the top of vcap plus a saturation margin, so ichg follows vcap over the upper 100 mV of the ramp and the DAC's drain capacitance (50 fF in the ramp bench) takes part of ichg. The charge slope over the upper part of the window drops by 1.2% at tt 70 C and 2.1% at ff, and the slope mismatch reaches -1.2% at ss 70 C with vcap near 1.0 V. A narrower xpc cannot fix it, because ichg must stay under vdd - 0.3 V at ss 0 C (now 0.34 V of room), and w=1.2 gained only 0.2%. A smaller drain capacitance of the DAC on ichg or a lower vcap window would.

The figures are from the schematic, in signoff sim runs of the ramp bench, whose DAC currents are ideal stand-in sources, at the corners named.
