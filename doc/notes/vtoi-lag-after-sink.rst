V-to-I lag after the fixed sink on src
======================================

The vtoi bench's lag of ix behind a vcap ramp of 0.65 V/us reads 15.4 to 19.2 ns at the
upper threshold and 7.9 to 15.6 ns at the lower one over the five crossings of
doc/crossings.rst. The model and the period budget assume −4 to +5 ns per edge, which
the 40 fF MIM capacitor on src gave before the DAC's isink units replaced it.

The drain capacitance of the 64 isink units is smaller than the 40 fF it was meant to
stand for, or it does not draw the gate charge of xn back out as the capacitor did.
This was not traced further. A lag of 15 ns per edge is about 3% of the period at
1 MHz.

Not mended. The figures are from the schematic, in the run of ``make crossings``
between 16:15 and 16:21 UTC on 2026-12-25 (signoff sim of the vtoi bench of
benches/crossings.toml at each crossing), whose DAC currents are ideal stand-in
sources.

The same runs put the threshold window on vcap at 445 mV at ff_rc_high (res high,
1.98 V, 70 C), over the 400 mV bound of doc/crossings.rst, against 247 to 382 mV at the
other crossings. The stand-in sinks of the bench rise by 14% at 70 C, as the bias's
PTAT current does, and high resistance adds about 14%, so the two multiply there. In
the macro, the trim code takes up a wider window, so this matters only if the trim
range runs out at that crossing, which was not simulated.
