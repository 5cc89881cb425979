Lag figures hid an error of I_P
===============================

The first lag figures of the vtoi bench read up to 15 ns at 1.4 V and 0 C, against 5 ns at 1.98 V. The static reference was taken where I_in crosses 0.32 and 0.96 uA, but the ramp response where ix crosses them, and I_P is about 1% low at 1.4 V, so the two references differed by R_eff*dI_P. The bench now takes every threshold on ix, as the Schmitt trigger does, for the transfer figures and the lag alike.

The figures are from the schematic, in signoff sim runs of the vtoi bench, whose neighbouring blocks are ideal stand-in sources, at the corners named.
