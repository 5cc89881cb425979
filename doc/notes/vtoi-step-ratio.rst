Gate-source step above 15% of the swing
=======================================

The first cuts of katro_vtoi with R of 400 kOhm gave a gate-source step of 15.8% of the swing at tt (xn at w=20 l=0.5) and 16.6% at ff (xn at w=40 l=1). The step is n*Ut*ln(3) with n near 1.5 for nfet_01v8, so it is 47 mV at tt and 54 mV at ff, while the low resistor of the ff corner shrinks the R part of the swing. R was raised to 470 kOhm (23 segments of 19.6 um), which still keeps the drop at the upper threshold at 0.442 V at ss, and xn was kept at W/L 80, which gives 13.6% at tt and 14.9% at ff.

The figures are from the schematic, in signoff sim runs of the vtoi bench, whose neighbouring blocks are ideal stand-in sources, at the corners named.
