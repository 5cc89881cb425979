Period split marks the lower trip mid-ramp
==========================================

The split bench at tt on the extracted core (``signoff sim signoff/katro.toml split
--corner tt --samples 0 -j 3 --out build/plots/split_check``, 2026-12-25 21:09 UTC, code
32) gives a delay of 6.8 and 7.0 ns at the upper trip and 130.6 and 154.2 ns at the lower
trip, at 1.4 and 1.8 V. The window reads 232 and 212 mV against about 300 mV, and the
delay time 29 to 35% of the period. The same split at code 25 over 1.4 to 1.98 V gave
139.5 to 178.7 ns at the lower trip.

The split marks a trip where the comparator node ix passes the clamp centre vr. The
Schmitt trigger trips about 35 mV above vr instead, since the loads of the first gain
stage (ib2 at 56 units) lift both thresholds. In a run of the macro at code 25, tt,
1.8 V with ix, vr, b and c probed (benches.macro.waveforms, 21:12 UTC, extracted core),
c crosses mid-rail with ix 30 to 40 mV above vr at both trips. On the rising ramp ix
never reaches vr before the trip, so the upper trip is marked just after the clock edge.
On the falling ramp ix passes vr in mid-ramp, with vcap near 0.72 V against 0.61 V at
the clock edge, so the last 100 mV of every falling ramp count as delay. The swing and the
slopes do not depend on the marks and stand.

The jitter bench takes its noise bandwidth, 1/(2·t_d), from this split's loop delay.
From the figures above that delay is about 80 ns at tt, 1.8 V, against 24.0 to 34.1 ns
per edge from the schmitt_delay block bench, so the bandwidth is about a third of the
intended one and the jitter estimate of 0.41 to 0.43% likely reads low.

Not mended here, because a trip mark that holds at every corner needs the comparator's
own trip level rather than vr. The datasheet's split over supply takes the delay time as
the trim law's B instead, fitted to the periods at codes 25 and 63.
