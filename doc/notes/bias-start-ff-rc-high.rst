Bias start-up at ff with high resistance
========================================

The bias bench reads a start-up time of 5.02 us at the crossing ff_rc_high (ff
transistors, res and cap high, 1.98 V, 70 C), against the bias_startup row's 5 us. The
time is set by the DAC's gate line (ichg_start_us), 1.4 us after iref itself (3.63 us).
At ss_1p98v it is 4.89 us, and at the other three crossings 1.6 to 2.1 us.

Both slow starts are at 1.98 V, where the supply passes 1.4 V at 7.07 us, so the time
counted includes the last 2.9 us of the ramp itself. High resistance then lowers the
bias current to 0.247 to 0.261 uA, which charges the gate line more slowly. The
crossing lies outside the specification's corners, so no row fails.

Not mended. The figures are from the schematic, in the run of ``make crossings`` at
16:18 UTC on 2026-12-25 (signoff sim of the bias bench of benches/crossings.toml at the
corner ff_rc_high).
