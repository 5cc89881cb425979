idis below the DAC's compliance at ff
=====================================

With the discharge cascode xcas at w=1 l=2, idis fell to 0.196 V at ff, under the 0.2 V that the DAC's sink needs. The gate of xcas sits on ichg, and its gate-source voltage at 0.9 uA was too large for the 0.82 V of ichg at ff. At w=2 l=1, idis stays between 0.26 V (ff) and 0.33 V (ss), which still leaves at least 0.27 V between idis and the bottom of vcap for the cascode.

The figures are from the schematic, in signoff sim runs of the ramp bench, whose DAC currents are ideal stand-in sources, at the corners named.
