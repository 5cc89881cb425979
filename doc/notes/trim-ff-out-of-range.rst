Trim out of range at ff after the fixed sink on src
===================================================

After the DAC's isink units replaced the 40 fF capacitor on the V-to-I's source
(commit "Sink a fixed current from the V-to-I's source through DAC units"), the trim
bench at ff, 1.8 V, 27 C runs 1.6775 MHz at mid code, an error of +67.7% where the
whole run of 13:16 read +35.3%. The procedure stops at code 0 with 1.1261 MHz, so
trim_typical and trim_every_corner miss at ff. The run was
``signoff sim signoff/katro.toml trim --corner ff --samples 0`` at 16:00 UTC on
2026-12-25, on the schematic.

The split bench at ss (0 C) reads 1.0298 MHz at 1.4 V and 1.0474 MHz at 1.8 V at mid
code, where the run of 13:16 read −14.4% at 1.8 V and 27 C, so every corner moved up by
about a fifth. The sink cut the V-to-I's gate-source step between the thresholds from
48 to 25 mV at tt, which narrows the window on vcap, and it changed the lag of ix at
each edge (see the note on the V-to-I lag). Which of the two moves the period most was
not traced.

At tt the drift bench trims to code 8 with 0.9821 MHz at 1.8 V and 27 C, so
trim_typical misses too, and the drift row reads 5.66% (``signoff sim
signoff/katro.toml drift --corner tt --samples 0`` at 16:28 UTC, schematic). Code 7 runs
0.9686 MHz and code 32 1.3020 MHz. The fit over codes 32 and 7 gives a delay term B of
about 17 ns against the nominal 104 ns, so the first computed code lands two codes low
and the procedure's single step of one code cannot reach the code 9 that the fit asks for.

Because the unpatched macro already misses at ff, the planted fault io_count (I_o typed
as 48 units) cannot show a passing row turned into a failing one there. With the fault,
the same bench reads 2.1836 MHz at mid code and 1.4816 MHz at code 0 (run at 16:05 UTC
in a patched copy of the worktree). In the patched copy that ``signoff run
signoff/katro.toml --only faults -j 3`` made at 17:19 UTC, trim_every_corner read 1.4816
MHz at ff (code 0), 1.1499 MHz at tt (code 0) and 0.9851 MHz at ss (code 5). That run
was stopped before its clean pass, so signoff gave no verdict on the fault. The fault
entry stands, and catches as intended
once the circuit trims at ff again.

Not mended here, since the netlists belong to the circuit work. A timing capacitor
about a fifth larger, or an I_o count about a fifth higher, would bring the mid-code
error back to where the trim range was sized.

The timing capacitor was then resized from the trim on the extracted core. At 24.1 um
square the extracted core trims to code 21 at tt, 42 at ss and 3 at ff (``signoff sim
signoff/katro.toml trim --samples 0``, 17:21 to 17:30, extracted core), so the side was
set to 24.6 um, which puts tt near code 25, ss near 46 and ff near 6. The same runs give
B of 38, 52 and 32 ns at tt, ss and ff, and B_NOMINAL is now 40 ns.
