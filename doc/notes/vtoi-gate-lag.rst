ix lags vcap through the gate capacitance of xn
===============================================

With xn at w=80 l=1, ix lagged a vcap ramp of 0.65 V/us by 36 to 50 ns per edge at tt, most of the loop delay budget of 25 ns per edge. While vcap ramps, the gate-to-channel and gate-to-body capacitance of xn (body on src) pushes current into src that reaches R without passing the channel, so ix reports an earlier vcap. A smaller device (w=40 l=0.5) cut the lag to 18 ns, and a 40 fF MIM capacitor from src to vss (xcomp) draws that current back out, which leaves -4 to +5 ns at tt, ss and ff (lag_top_ns and lag_bot_ns of the vtoi bench).

The figures are from the schematic, in signoff sim runs of the vtoi bench, whose neighbouring blocks are ideal stand-in sources, at the corners named.
