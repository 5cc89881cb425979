Model against the extracted core
================================================================== ===== ====== ======
Attempt (runs, UTC)                                                tt    ss     ff
================================================================== ===== ====== ======
1. block benches with ideal drives and stand-in loads (20:50)      5.32% no run no run
2. V-to-I into the trigger on a vcap triangle (21:17 to 21:33)     1.97% 1.81%  failed
3. as 2, timed in a loop on an ideal ramp, new loads (21:53)       2.21% 1.76%  1.57%
4. as 3, the ideal ramp's capacitance on vcap itself (22:02)       1.98% no run no run
5. as 3, the ramp itself on ideal sources of its currents (22:06)  2.01% failed 1.54%
6. as 5, with the top's DAC routes (22:11 to 22:15)                0.97% 0.80%  0.42%
================================================================== ===== ====== ======

A failed run stopped on a bench that could not be measured: in the second attempt the
trigger switched before ix reached its threshold at ff, and in the fifth the model's
window of five clock edges was too short for code 0 at ss.

In the first attempt the trigger's delay came from the schmitt_delay block bench, whose
ideal ix source and 5 fF loads gave 32.6 and 35.0 ns per edge, and the V-to-I's lag from
a bench whose ix ran into a diode. At tt the model read 1.021 MHz against 1.079 MHz. In
the macro the time from vcap's crossing of its static threshold to the clock edge was
27.8 ns at the top and 13.7 ns at the bottom, against 50.1 and 15.4 ns from the two
benches. The lag of ix at the top comes mostly from the fold node, whose common-gate
device carries only I_low there, and it depends on what loads ix.

The second attempt drove the V-to-I from a vcap triangle into the trigger itself, with an
ammeter between them, and took the lag and the delay from the same run. The delay
shrank over the first cycles (29.6, 21.4 and 19.5 ns at the top), since the trigger's
inner levels settle at the rate at which it switches, so a few turns of a triangle do not
give the loop's own delay. Its tt figure was met by errors that cancelled.

Two faults of the blocks' loads then came to light, described in the note Wire loads
counted to ground: the couplings counted to vss and the junction areas of one wide device
made the schematic core 5.6% fast against the extracted one. From the third attempt on
the loads come from the extraction by netlist/gen_katro_core_wires.py.

In the third to fifth attempts the V-to-I and the trigger run in a loop. The third
closes it through an ideal integrator that follows up, the fourth puts that integrator's
capacitance on vcap so that the V-to-I's gate still couples to vcap, and the fifth uses
the ramp itself on ideal sources of the ramp bench's currents. All three gave the same
delays (about 30.7 ns at the top and 17.9 ns at the bottom at tt), 3.1 and 1.8 ns longer
than in the schematic core with the same loads, and the model read 2.0 to 2.2% slow at tt.

The difference was the top's routes between the DAC and the core, 6 fF on each of ichg,
idis, io, ii, ifold, ib1, ib2 and isink in netlist/katro.spice, which the block benches
left out. 6 fF more on the V-to-I's source, through about 430 kOhm, advances ix by about
2.6 ns at each edge. The block benches now take those loads from netlist/katro.spice. The
sixth attempt meets the specification's 2% at every corner. What remains at tt, 1%, is
about the 0.9% by which the schematic core with the extracted loads runs slow against
the extraction itself.

Two faults of the model and the bench showed up in the records on the model (make
model-records). Parts whose lag was drawn to 30 ns and more stalled ngspice's solver
("timestep too small"), because the shift of vcap by the lag followed the trigger's state
at once and closed a loop with no delay. The shift now follows through a 1 ns pole, the
model deck integrates with gear, and the records run a part again at 0.1 ns steps where
it still stalls (5 of about 4,800 runs in the record of 23:54). Then the record's
parameter table showed a trigger delay of exactly 1 ns at every corner. The loop bench
had taken ix's crossing nearest the switch, which is the one that the switching itself
kicks back across the threshold just after it, so every delay fell to the floor and the
lag took the whole edge. The period did not change, since only the sum of the two
counts, but the partition did. The bench now counts only a crossing before the switch,
and holds the delay at 1 ns only where ix reaches its threshold no earlier than the
switch, as at the top edge at ff.
