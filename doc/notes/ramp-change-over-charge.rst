Change-over steps from switch charge
====================================

The first cut of katro_ramp jumped vcap by +3.6 mV at the top change-over and -3.3 mV at the bottom one at ff, about 2% of the period, and the steps grew with vdd. The channel charge of xnc and the gate overlap of xpc and xnc couple the upb edge into vcap. An nfet dummy xdum (w=1 l=0.5, source and drain on vcap, gate on up) takes the charge back, which leaves steps of at most 1.8 mV at ff and 0.5 mV at tt. A variant with a cascode in each discharge branch was rejected, because the idle cascode's source moves and gave steps of 2.3 to 5.3 mV at every corner.

The figures are from the schematic, in signoff sim runs of the ramp bench, whose DAC currents are ideal stand-in sources, at the corners named.
