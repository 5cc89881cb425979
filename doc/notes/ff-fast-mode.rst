Fast mode at ff under mismatch
==============================

The ramp reverses when up and upb switch, and the hysteresis is applied when the
switching pair steers I_o off ix. Both follow n1, but up and upb are driven by inverters
on vdd that trip near vdd/2, while gv is driven by an inverter supplied from vf that trips
near vf/2, about 0.5 V at ff. On a falling n1 the ramp therefore turned first, and the loop
held only while n1 fell from about 0.95 V to 0.5 V before the turned ramp reached c through
the V-to-I and the gain stages.

What was seen
-------------

``make mismatch-ff`` (17:58 to 18:41, extracted core, bias and DAC as schematics) found
samples 16, 17 and 20 at code 32 running in bursts of 10 to 18 MHz at 57 to 82 uW, against
about 35 uW for the other samples. ``signoff sim signoff/katro.toml osc --corner ff
--samples 2 -j 2`` (20:40 to 20:47) repeated samples 1 and 2 of that record to the last
digit. signoff gives sample k the seed k and cannot run a single sample by its index, so the
samples below were run with ngspice on copies of that run's deck, with the seed set to the
sample index and the inner nets saved (20:55 to 23:30, extracted core unless stated).
Samples 16 and 20 gave 82.0 and 63.4 uW, as in the record.

In sample 16 every burst sits at the upper current threshold, at the bottom of the vcap
ramp. c climbs towards the trip point of the n1 inverter at 4 mV/ns, against 10 mV/ns in
sample 1. n1 passes up's trip point and the ramp turns, but n1 stops between 0.4 and 0.8 V,
so gv stays low and I_o still sinks from ix. The ramp, the V-to-I and the comparator then
form a loop without hysteresis. c turns back 15 to 20 ns after up, and up switches two to
four times, 28 to 52 ns apart, until one swing of n1 reaches gv's trip point. The
inverters on n1 and c conduct through while n1 stalls, which raises the supply power.

Cause
-----

The same sample with every coupling capacitor of the extraction moved to vss still runs in
bursts (65.6 uW), so coupling between the switching tracks and fold or ix is not the cause.
The core as a schematic at seed 16, as ``signoff sim --schematic`` builds it, runs cleanly
at 1.51 MHz, and at 1.38 MHz with the wire loads of netlist/katro_core_wires.spice. That does
not clear the circuit, because ngspice draws the mismatch in the order of the netlist's
devices. The bias and the DAC receive the same draws in both netlists, the core's devices
other ones.

The threshold offsets of the core's devices were read from operating points of the
extracted deck at each seed. xnfb, the follower of the clamp on b (0.5 x 0.15 um, 41 mV σ
over the 30 samples), lies 65 to 78 mV low in all three samples. Setting xnfb and xndb back
to their nominal threshold removes the bursts in samples 16, 17 and 20, and giving sample 1
the two values of sample 16 brings them in (10 short periods in 8 us, 65 uW). Low
thresholds on both clamp devices raise the clamp's quiescent current, about sixfold in
sample 16, which lowers the gain from ix to b and slows c through the trip point of the n1
inverter. The order of the two trip points is the circuit's. The schematic at seed 16 with
the two values of sample 16 forced in runs without bursts, at 1.60 MHz without and 1.40 MHz
with the wire loads (42.6 and 43.0 uW), while the extracted sample 1 with the same two values
bursts. How far the crossing slows therefore also depends on the other draws and on what the
extraction adds beyond its couplings, and the layout's share was not separated further.

Sample 28 (1.81 MHz, a margin of −12.5 codes) is a different case. Its threshold window
sits low, so src falls to 30 mV at the bottom of the vcap ramp, the isink units leave
saturation, and the V-to-I's gain rises. It has no bursts.

Tried fix, not in the design
----------------------------

The fix below was drawn and checked on a branch of its own and is not in the committed
design. With it the locked row mismatch_trim_margin, met by the committed design, would
fail at ss (−3.77 codes against at least 4), and the cause of both this mode and the stall
below, the mismatch of the clamp on b, would remain. The committed design keeps the fast
mode, which stands in signoff/pending.


xiup_h (nfet, w 2, l 0.15, gate ga) holds up low until ga has fallen, upb is driven from
up, and xin1 and n2 are removed. xiup_p is reduced to the minimum width, so that xiup_h
wins against it with ga at vf. While up is held it stays under 0.12 V at ff, 1.98 V, and it
rises 1 to 2.5 ns after gv. On a rising n1 gv falls first at tt and ff. At ss, 1.4 V, 0 C
up falls 1.0 ns before gv, a margin that no sample has yet tested.

The fix was first added to the old extraction by hand, keeping xin1 so that every device
keeps its draw. The ff samples at code 32 (12 to 16 us of the osc deck):

====== ======================== ========================
Sample Old core                 Old core with the hold
====== ======================== ========================
1      1.394 MHz, 36.5 uW       1.363 MHz, 36.7 uW
16     bursts, 82.0 uW          1.231 MHz, 54.2 uW
17     bursts, 57.3 uW          1.335 MHz, 44.3 uW
20     bursts, 63.4 uW          1.353 MHz, 45.5 uW
====== ======================== ========================

On the drawn core with the fix, sample 1 with xnfb and xndb 1.5 times as far off as in
sample 16 (−117 and −106 mV) runs at 1.189 MHz without bursts, where the old core bursts at
the values of sample 16 alone.

The drawn core passes ``signoff run signoff/katro_core.toml`` (21:34, SIGNOFF PASS: DRC,
LVS, extraction, core_duty 50.49 to 50.90%), with the same area of 10,810 um² and 603 fF
of wiring. The wire loads of up (39.6 fF), ga (19.1 fF) and n1 (28.5 fF) changed most.

Results on the drawn core with the tried fix
--------------------------------------------

======================================== ========================= ================================
Figure                                   Before                    With the hold
======================================== ========================= ================================
Frequency at code 32, tt                 1.079 MHz                 1.0687 MHz
Frequency after trim, tt                 1.0030 MHz at code 25     1.0050 MHz at code 26
Duty cycle at codes 0, 32 and 63, tt     49.7 to 50.2%             50.29 to 50.65%
Power at codes 0, 32 and 63, tt          17.9 to 20.9 uW           18.06 to 21.45 uW
Loop delay, nine drift points, 3 corners 24.0 to 34.1 ns           22.1 to 36.0 ns
Mismatch at ff, 30 samples               27 oscillate, 3 in bursts 28 oscillate, no bursts, 2 stuck
Margin under mismatch at ss, 30 samples  4.46 to 22.8 codes        −3.77 to 22.6 codes, 4 under 4
======================================== ========================= ================================

The figures before are those of the README, from the clean-clone run and, at ff, from
``make mismatch-ff`` of 17:58. The figures with the hold come from these runs, all with the
drawn core extracted and the bias and DAC as schematics:

- ``signoff sim signoff/katro.toml osc schmitt_delay --corner tt --samples 0`` (21:42)
- ``signoff sim signoff/katro.toml osc --corner ss --samples 30 -j 3`` (21:57 to 22:21)
- ``signoff sim signoff/katro.toml trim --corner tt --samples 0`` (22:21)
- ``signoff sim signoff/katro.toml schmitt_delay --samples 0`` (22:23, the block bench with
  the extracted wire loads, which gives 24.0 to 34.1 ns for the committed design in the
  same run on a copy of it)
- ``make mismatch-ff`` (22:24 to 22:49)

The drift, start-up and jitter rows, and the trim rows at ss and ff, were not run.

The hold delays the turn of the ramp at the upper threshold. The period at code 32 grows by
8.6 ns at tt on the drawn core, and by 10.3 ns at ss in the old extraction with the hold
added, so the B of the trim law grows by about 9 ns. The loop delay's rising edge gains 3 to
7 ns in the block bench.

Redrawn mismatch
----------------

The drawn core numbers its devices afresh, so every mismatch sample draws other values for
the core. Two samples of the new draws fail at ff and four fall under 4 codes at ss, and
the same draws fail without the hold as well. The fix was removed again from the new
extraction by hand (xiup_h off, xiup_p at 1.68 um, xin1 appended at the end) to show that:

================= ================================ ================================
Sample            Without the hold                 With the hold
================= ================================ ================================
10, ff            no clock, 91.9 uW                no clock, 91.9 uW
15, ss            −1.60 codes                      −3.77 codes
10, ss            +0.70 codes                      −1.80 codes
22, ss            +4.28 codes                      +2.05 codes
================= ================================ ================================

In samples 10 and 15 at ff c stays at 1.1 V, n1 at 0.15 V and vcap at the rail. xndb lies
85 to 98 mV low and xnfb 22 to 42 mV high, so b cannot rise far enough for xnh to pull c
below the trip point of the n1 inverter (see the note Gain stage trip outside the clamped
swing). Both failure modes
therefore come from the clamp on b, whose quarter-size devices carry 41 mV σ. The hold
removes the fast mode but not the stall, and it costs about 2 codes in the slowest ss
samples.

Clamp devices on b of four times the area at the same W/L (w 1, l 0.3 for xnfb and xndb,
entered by hand in the new extraction so that every sample keeps its draws; ngspice on the
30 osc decks of each corner, 23:22 to 00:10) end the stall: all 30 samples oscillate at ff,
with margins of 3.2 to 19.8 codes. At ss, however, the nominal frequency at code 32 falls
by 1.4% and the margin spreads from −5.99 to 19.2 codes with 5 samples under 4, and at ff
samples 20 and 22 slow to 0.75 and 0.69 MHz. The longer clamp no longer tracks xnh, so this
variant was rejected. Larger clamp devices on b at l 0.15, with xnh scaled to keep its ratio
to xndb, are the next step, and they were not tried.

Fix in the design
-----------------

The trigger now takes up and clk from ga, so the ramp turns only after the pair has
switched (the note Pair steered before the ramp turns). With it all 30 ff samples of the
clean bench give a clean clock at code 32. The clamp on b keeps its size.
