Period split marks the lower trip mid-ramp
==========================================

The split bench divides the period of the macro at code 32 into its terms. It marks
each trip of the Schmitt trigger on the comparator node ix, takes vcap at the trips as
the two thresholds, and counts the time that vcap spends beyond them as the loop
delay's share of the period. The jitter bench takes its noise bandwidth, 1/(2·t_d),
from the same split at the corner's own supply.

What was seen
-------------

The split read a delay of a few nanoseconds at the upper trip and well over 100 ns at
the lower one, at every corner and supply. The runs were ``KATRO_WORKERS=2 signoff sim
signoff/katro.toml split --corner tt --samples 0 --out build/splitfix/before_split_tt``
and the same for ss and ff, 21:42 to 22:03 UTC on 2026-12-25, on the extracted core
with the bias and the DAC as schematics.

====== ====== ============ =============== ==========
Corner Supply Upper td, ns Lower td, ns    Window, mV
====== ====== ============ =============== ==========
tt     1.4 V  6.8          130.6           232
tt     1.8 V  7.0          154.2           212
ss     1.4 V  8.6          146.9           222
ss     1.8 V  9.3          167.3           205
ff     1.4 V  5.4          111.6           252
ff     1.8 V  5.1          136.7           228
ff     1.98 V 4.4          148.7           217
====== ====== ============ =============== ==========

Cause
-----

A trip was marked where ix passed the clamp centre vr. The trigger decides 32.6 to
42.4 mV above vr instead, because the loads of the first gain stage (ib2 at 56 units) carry
more current than the gain device does at the clamp centre. On the rising ramp ix never
falls to vr before the trip, so the upper trip was marked just after the clock edge,
where the switching pair steps ix across vr. On the falling ramp ix passes vr in
mid-ramp, with vcap near 0.72 V against 0.61 V at the clock edge (tt, 1.8 V), so the
last 100 mV of every falling ramp counted as delay. The swing, the slopes and the
period do not depend on the marks.

Fix
---

A trip is now marked where ix − vr passes the level at which the trigger decides, and
that level is read from the same run. The second gain stage's output c
(xschmitt_c on the extracted core) passes mid-swing some time after each decision. ix
runs into the two trips at equal and opposite slopes (0.26 mV/ns at tt, 1.8 V), so the
mean of ix − vr over c's rising and falling passes is the level, provided that the lag
from ix to c is the same at both trips. Each trip must then come 1 to 100 ns before
the edge of up that it causes. A trip followed by the other edge of up, or one that
leads its edge by more than 100 ns, fails the bench. The marks at vr fail this check
at both trips.

The same split commands after the fix, 22:21 to 22:28 UTC with ``--out
build/splitfix/split_tt`` and so on, read the figures below. The level and the leads
are not among the bench's figures. They were read from the same runs' waveforms with
the bench's own period_split.

====== ====== ========= ========== ====== ====== ========== ============
Corner Supply Level, mV Window, mV Upper  Lower  Loop delay Leads, upper
                                   td, ns td, ns t_d, ns    and lower, ns
====== ====== ========= ========== ====== ====== ========== ============
tt     1.4 V  33.7      292.9      24.7   24.8   24.8       25.2, 24.7
tt     1.8 V  35.3      291.3      25.0   20.5   22.7       25.2, 20.9
ss     1.4 V  32.8      268.2      32.9   33.5   33.2       32.4, 32.8
ss     1.8 V  32.6      266.7      28.9   28.8   28.9       28.6, 29.0
ff     1.4 V  37.4      332.1      16.2   18.9   17.5       16.7, 19.1
ff     1.8 V  40.7      330.5      20.7   15.2   18.0       20.9, 16.0
ff     1.98 V 42.4      330.1      24.7   12.9   18.8       24.2, 14.0
====== ====== ========= ========== ====== ====== ========== ============

The loop delay t_d, the mean of the two edges, does not depend on the assumption of
equal lags. At tt, 1.8 V a level anywhere from 32 to 38 mV moves the two trips by up to
12 ns in opposite directions and the mean lead by 0.2 ns at most. The share between
the two edges does depend on it, and two checks at tt, 1.8 V, 27 C bear on it. The
static thresholds of the model bench's slow passes, run from a script on the block
schematics with the extracted wire loads (21:47 to 21:52 UTC), put vcap at 0.9159 and
0.6200 V against 0.9157 and 0.6243 V from the split. Slow sweeps of ix on the Schmitt
trigger's schematic, driven from a current source or forced from a voltage source in
design-time decks that were not kept (21:53 to 22:14 UTC), put the static level at
30.8 to 32.5 mV against the 35.3 mV read by the split. A level of 31.6 mV would move
about 14 ns of delay from the upper trip to the lower one. The per-edge delays are
therefore uncertain by about 15 ns, and t_d is not.

t_d lies below the 28.6 to 32.3 ns that the schmitt_delay block bench gives at tt
(``signoff sim signoff/katro.toml schmitt_delay --corner tt --samples 0 -j 2 --out
build/splitfix/schmitt_delay_tt``, 22:14 UTC, schematic with the extracted wire loads).
The block bench counts from the input current, ahead of the pole of ix itself, and
drives ix at about half the macro's rate.

Jitter
------

The jitter bench at each corner's own supply (``KATRO_WORKERS=2 signoff sim
signoff/katro.toml jitter --corner tt --samples 0 --out build/splitfix/jitter_tt`` and
the same for ss and ff, extracted core) read these estimates before the fix (21:43 to
22:04 UTC) and after it (22:22 to 22:29 UTC). The shorter t_d widens the noise
bandwidth by 2.3 to 4.1 times, and the estimate rises by 17 to 30%. It still misses the
stretch goal of 0.1%.

====== ====== ====================== ==================== ================== =================
Corner Supply t_d before, ns         t_d after, ns        Jitter before, %   Jitter after, %
====== ====== ====================== ==================== ================== =================
tt     1.8 V  80.6                   22.7                 0.422              0.535
ss     1.4 V  77.8                   33.2                 0.420              0.490
ff     1.98 V 76.6                   18.8                 0.402              0.524
====== ====== ====================== ==================== ================== =================
