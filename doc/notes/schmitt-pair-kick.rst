Glitch on up from the switching pair's charge kick
==================================================

With ib2 raised from 24 to 56 units, the trim bench at ff (1.8 V, 27 C) found no whole
clock at code 32 (``signoff sim signoff/katro.toml trim --samples 0``, 16:04,
schematic). Every falling edge of up carried a glitch of under 1 ns, so the period
measure saw a doubled clock. In a probe of the macro at ff, 27 C, code 32 (16:40,
schematic), c was still crawling through the n1 inverter's trip point when ga rose,
and ga's edge pushed ix up by 17 mV through xnpa's overlap and channel charge. That
kick opposes the edge. It reached b and c within a nanosecond and turned n1 back for
half a nanosecond. With 24 units the chain was too slow to follow the kick.

Driving gv from upb, which switches the pair two inverters later, did not remove the
glitch. Neither did a switched load on c that adds hysteresis there, or a slower rise
of ga (l = 1 um in xiga_p).

A dummy xnpd (w 0.5, l 0.5, both ends on ix, gate on gv) now returns the same charge.
gv turns it off half a nanosecond before ga turns xnpa on. With it, the macro at
code 32 shows no glitch at tt, ss or ff at 1.8 V, 27 C. The
loop delay in the block bench, with the estimated wire loads, is unchanged (17.4 to 23.2 ns over the three corners'
own supply and temperature).
