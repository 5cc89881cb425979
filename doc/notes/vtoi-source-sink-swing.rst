Swing lost to the sink on the V-to-I's source
=============================================

The 64 isink units that sink 0.64 uA from src cut the V-to-I's gate-source step
between the thresholds from 48 mV to 25 mV, as intended (vtoi block bench at tt,
schematic). In the whole macro at tt and code 32, however, the triangle on vcap fell
from 0.381 V to 0.282 V, and the frequency rose from 1.054 MHz to 1.429 MHz
(``signoff sim`` of a probe deck at tt, 15:53 to 16:00, schematic with estimated wire
loads). The swing of src fell from 0.322 V to 0.25 V, against R·I_o of 0.30 V, so ix
led vcap at both turning points.

The drains of the 64 units hold about 40 fF on src, and they were added to the 40 fF
MIM (xcomp) that had been sized to balance xn's gate charge, so the source capacitance
doubled. Removing xcomp brought the swing back to 0.309 V and the frequency to
1.302 MHz. Two checks ruled out other causes. With the sink's gate driven from a
buffered copy of iref, so that src can't couple into the DAC's gate line, the frequency
was 1.267 MHz. With the units' drain junctions removed, it was 1.238 MHz. The rest of the
change from 1.054 MHz is the smaller gate-source step and the smaller overshoot.

xcomp was removed, and the timing capacitor was resized to bring the trim codes back
into range (see the note on the trim at ff).
