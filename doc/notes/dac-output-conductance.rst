DAC outputs followed their pin voltages
=======================================

The plain unit drains (1 um by 2 um, weak inversion) changed their current by about 20 %/V. The charge copy sinks from the pmos diode, whose voltage follows vdd, so ichg ran 8 % below idis at ss and 5 % above it at ff, which would have pushed the frequency with the supply.

Every output now has an nmos cascode biased from one vcas line, so all unit drains sit at the same 0.1 to 0.15 V. The output current now changes by about 0.4 %/V above 0.3 V, and ichg matches idis within 0.7 % at every corner.

The figures are from the schematic, in signoff sim runs of the dac and bias benches and of design-time decks that were not kept, at the corners named.
