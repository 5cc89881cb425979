Design review
=============

The plan was reviewed before any circuit was designed, and again later from the
specification and the plan alone. Each finding below is a failing case worked through
the plan. The table gives its severity, the fix taken in the design or the reason
for none, and the bench or run that covers it. The figures in the failing cases
are the reviews' hand calculations from the kit's model parameters, not
simulations. The status column gives figures from the whole signoff run of 17:32 on
2026-12-25, with the drawn core extracted and the bias and the DAC as schematics,
except the loop delay at tt before and after the input mirror was removed (46 and
26 ns), which come from signoff sim runs of the schmitt_delay block bench on the
schematic.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The comparator node can't reach the first logic trip point at 1.4 V. On a PMOS
       input diode the V-to-I drain is left 0.35 V at ss, 0 C, and taken on the drain
       itself the node bottoms at 0.43 V at 70 C against a 0.445 V trip point.
     - blocks
     - The V-to-I drain is folded. A PMOS source above the largest input feeds it, a
       PMOS common-gate device holds it near 1 V, and the difference I_x enters the
       Schmitt trigger at a pin held between 0.3 V and 0.7 V. The bias's split-length
       devices count as one transistor under the stacking rule, since each half keeps
       at least 0.1 V at 1.4 V, ss, 0 C and 70 C.
     - osc at ss, the vtoi block bench at 1.4 V, 70 C
     - fixed
   * - R2
     - The loop delay is 100 to 170 ns per edge for an unclamped 15 fF node, and it
       follows vdd, so pushing and drift fail.
     - blocks
     - The comparator node is clamped to a small swing around a bias-derived level,
       with gain after the clamp, and I_o is steered straight into it.
     - loop_delay at the nine drift points, drift, pushing
     - open: t_d is 24.0 to 34.1 ns against 25 ns with the extracted wire loads, and drift
       reads 2.89 to 4.12% against 4%, both listed
   * - R3
     - Each edge's delay counts twice, so T = 2·C·ΔV/I_chg + 4·t_d.
     - blocks
     - The trim law, the drift budget and the procedure use 4·t_d as the term B.
     - trim, pytest cases of the law
     - built
   * - R4
     - A trim law without the delay term picks code 8 at ff where code 4 is right, and
       margin_codes overstates the slow-end margin by about four codes.
     - blocks
     - The procedure computes the first code with the nominal B, fits A and B to its
       two measurements and steps by one code at most. margin_codes fits codes 32 and
       63 of the same sample.
     - trim_every_corner, mismatch_trim_margin, pytest cases of the law
     - built
   * - R5
     - PMOS mirrors in weak inversion need about 2,700 um² for 0.5%, which loads the
       bias line with 20 pF, and I_o in the core can't be common-centroid with I_chg
       in the DAC.
     - blocks
     - I_chg, I_o and I_I are unit counts of one NMOS array in the DAC. Blocks pass
       currents and make their own gate voltages. The budget is σ ≤ 2% at mid code.
     - mismatch_trim_margin, bias_startup with the DAC as load
     - met: 4.46 to 22.8 codes over 30 samples
   * - R6
     - The startup bench can't judge its row inside a 25 us run, and a crossing
       measure of the supply at 1.4 V can fail silently at ss.
     - costs margin
     - The startup deck runs to 45 us, takes t0 from the ramp's equation and the final
       frequency from the last five periods.
     - startup
     - built
   * - R7
     - The planned resistor fault is caught only if it is large.
     - minor
     - The fault draws R's segments 9.8 um long in place of 19.6 um, which halves R
       and keeps its device class (see T2).
     - the fault r_segment_length
     - built
   * - R8
     - The jitter estimate counting only R's noise is 2 to 7 times optimistic.
     - minor
     - The estimate counts every device that carries threshold current.
     - jitter
     - estimated, 0.49 to 0.53% rms against the stretch goal of 0.1%
   * - R9
     - The pfet source-gate voltages of the plan disagreed with the measured ones.
     - minor
     - Corrected to 1.03 to 1.31 V at tt and 1.07 to 1.35 V at ss, 0 C.
     - none needed
     - closed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The loop delay budget leaves out the comparator's input mirror. Its gate
       capacitance over gm adds about 30 ns, and 4·t_d near 24% of T leaves the worst
       slow sample outside the trim range.
     - blocks
     - The input mirror was removed. I_x enters the comparator node directly, and
       the thresholds are the DAC's I_I units and I_I + I_o units, so neither a mirror
       lag nor a mirror gain error remains.
     - loop_delay, mismatch_trim_margin
     - open: the input mirror is gone, t_d fell from 46 to 26 ns at tt, and is 24.0 to
       34.1 ns with the extracted wire loads, listed
   * - S2
     - A part whose right code is 32 is measured twice at code 32, and a two-point fit
       at one code is singular.
     - blocks
     - When the two codes lie fewer than four codes apart, B keeps its nominal value
       and only A is fitted.
     - pytest case of a part that needs code 32
     - fixed
   * - S3
     - Rows bound to extracted transistors are not tied to the extracted core, and
       schematic runs would lose the core's wire loads once it is drawn.
     - blocks
     - Once the core is drawn, trim and drift run on the top with the extracted core,
       and the schematic keeps its wire loads, updated from extraction, in a file that
       LVS doesn't read.
     - trim, drift after extraction
     - built: every bench of signoff/katro.toml runs the extracted core, and
       netlist/katro_core_wires.spice holds the extracted loads
   * - S4
     - margin_codes as a distance to the nearer end scores a sample outside the range
       as inside it, and a signed error_pct passes a one-sided limit when negative.
     - blocks
     - margin_codes is min(code, 63 − code) of the unclamped fitted code, negative
       outside the range. error_pct is the largest absolute error.
     - pytest cases of margin_codes and drift_figures
     - fixed

Review of the plan for closing corners, drawing the core and the model
-----------------------------------------------------------------------

The plan for closing the corners, drawing the core and building the model was read
once more against the netlists and the measured figures. The failing cases below
are that read's hand calculations and one short ngspice deck, not signoff runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Raising I_P and I_I so that the V-to-I device carries more standing current
       lifts src to 0.51 to 0.85 V at ss, 0 C, and the top of vcap to about 1.37 V.
       The charge source reaches only 1.1 V at 1.4 V, so the oscillator stops.
     - blocks
     - The extra current is sunk from src by 64 plain DAC units (port isink) beside R,
       and the fold rises from 32 to 48 units, so R's current and the range of vcap
       stay where they were. The drains of the units hold about 40 fF on src, which
       replaced the 40 fF MIM that had balanced xn's gate charge.
     - osc and trim at ss, the crossing ff at 1.4 V
     - built: every sample oscillates at ss on the extracted core, and ss trims at code 46
   * - T2
     - With the core's layout key every bench runs the extracted core, so a fault
       typed into the core's schematic is never simulated, and a resistor drawn
       0.69 um wide is another device class that LVS reports.
     - breaks CI
     - The circuit fault types I_o as 48 units in the DAC, which stays schematic. The
       layout fault draws R's segments 9.8 um long in the layout script, which LVS
       passes because it compares no resistor bodies.
     - the faults io_count and r_segment_length, both on trim_every_corner
     - built: both faults fail trim_every_corner in the whole run, and the installed LVS
       also reports the shortened resistor, since it compares the merged length
   * - T3
     - A model fitted to static block benches misses the extracted transistors by
       more than 2%, because it has no V-to-I lag and the p-well over the deep n-well
       adds about 11 fF at src.
     - breaks model_agreement
     - The block benches of the core's children carry the extracted per-net
       capacitance through the wire-load file, and the model will carry the V-to-I's
       lag and t_d at each corner's own slope.
     - model_agreement
     - met in the clean-clone .ci/run of commit 036c2b3 (2026-12-26): 1.04% at tt,
       0.84% at ss, 0.31% at ff. The wire loads now come from the extraction with their couplings, the
       fingered devices carry their drawn junction areas, and the lag and t_d are
       timed in the loop (the note Model against the extracted core)
   * - T4
     - The drift row counts the trim residual, which changes whenever extraction
       moves the frequency. The same physical drop of 3.83% reads 3.38% or 4.31%
       depending on the residual.
     - can break drift
     - The drift bench also prints the largest error from the trimmed frequency
       itself, and the schematic aims at 2.8% there.
     - drift, its figure drift_from_trim_pct
     - built: 3.83% from the trimmed frequency at ss, 4.12% from 1 MHz, listed
   * - T5
     - The known mismatch sources explain about 2% of the measured 3.7% σ, so the
       planned steps could not reach the budget, and ss must need code 50 or less.
     - costs margin
     - A per-device sensitivity run ranks every contributor (the note
       Mismatch sensitivity of the mid-code period). The capacitor is sized so that ss needs a code near 48
       on the extracted core.
     - mismatch_trim_margin, trim_every_corner
     - built: the ranking sums to 3.21% of T, and all 30 samples lie 4.46 codes or more inside the range on the extracted core

Review of the trigger for a ratio-set period
--------------------------------------------

After the model and the datasheet, the design was measured on the extracted core and a
plan was made to set the period by R·C and unit ratios alone. That plan was read once
more against the netlists, the notes and the measured figures. The cases below are the
measurements on the extracted core at tt, code 32, and that read's hand calculations.
The status column gives the clean-clone .ci/run of commit 01972a7 (2026-12-26) unless it
names another run.
The findings on the bias level and temperature (U1, U2, V1, V2) and on power-down (V4,
V5) belong to later steps and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U3
     - The thresholds are set by device thresholds. The clamp on ix turns a follower's
       offset into threshold current through its conductance at the trip point (xnfa,
       xnfb and xng lead σ_T), and the minimum-length clamp on b decides whether I_o is
       steered before the ramp turns. On a draw of seeds that CI never uses, 4 of 30 ff
       parts gave a double clock and 1 a stalled clock, and the ss margin fell to
       −6.4 codes.
     - breaks the ff clean clock and mismatch_trim_margin
     - up and clk are taken from the pair's gate ga, so the ramp turns only after I_o
       is steered (the note Pair steered before the ramp turns). Four input stages
       meant to set the thresholds by ratios were tried and not kept (the note
       Thresholds set by unit ratios).
     - ff_clean, mismatch_trim_margin, hysteresis_ratio
     - ff_clean: 30 of 30 clean; mismatch_trim_margin 8.21 to 30.5 codes on CI's
       draw; hysteresis_ratio 0.62%; the thresholds still sit about 0.12 uA above I_I
       and I_I + I_o, listed
   * - U4
     - The delay follows the supply: the inverters tripped at vdd/2 and the pair's
       gates at vf/2, and at tt B grew from 40 ns at 1.85 V to 59 ns at 1.4 V.
     - breaks drift at ss (4.12%)
     - n1 now drives only the inverter on vf for gv, up and clk follow ga, and the
       slow edge of n1 that decided the ramp's turn is gone.
     - drift, pushing
     - drift 3.15% at tt and ss and 4.49% at ff, where the trim leaves code 1 slow
       (3.23 to 3.41% at every corner with the earlier capacitor); pushing 1.42 to
       2.82 %/V against the plan's 1 %/V, listed
   * - U5
     - The range sits off centre: ff needs code 6 against a σ of about 5 codes.
     - costs margin
     - The plan's window (ss at most 52, ff at least 10) needs a spread of
       (64 + 52)/(64 + 10) = 1.57, against 1.60 measured with the longer loop delay,
       and σ of about 5% at ss asks for the ss corner about 21 codes from the end.
       The capacitor was made smaller for that margin: codes 20 (tt), 40 (ss) and 1
       (ff) at 1.8 V, 27 C.
     - trim_every_corner, mismatch_trim_margin
     - ss met, ff listed (range_centre_ff)
   * - V3
     - A plainly high-impedance comparator node cannot meet 25 ns: at ss ix slews about
       1.25 nA/ns into 24 fF, so 20 mV takes about 28 ns and a ±60 mV dead band about
       49 ns before b and c.
     - breaks loop_delay
     - Not taken as planned. A high-impedance node behind clamps that are off at the
       trip was tried and gave 32 to 55 ns in the trigger alone, so the clamped node
       was kept (the note Thresholds set by unit ratios).
     - loop_delay
     - missed: 29.7 to 41.0 ns with the extracted wire loads, listed

Review of the trigger as landed
-------------------------------

After the trigger took up and clk from ga, the netlists, the notes and the clean-clone
run were read once more, and the whole macro was run through a supply dip beside that
read. W6 is that run, a schematic run of the whole macro at tt and code 20.
The findings on the trigger's matching and delay (W1 to W5) belong to the next step and
are not listed here. The status column gives the clean-clone .ci/run of commit fa5f73c
(2026-12-26, 14:12 to 14:39 UTC).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W6
     - The bias does not restart after a deep dip. The supply falls from 1.8 V in 2 us,
       stays down 8 us and returns on a 10 us ramp. From 0.9 and 0.7 V the clock is back
       within 2% inside 20 us of the supply passing 1.4 V, from 0.5 V it takes about 48 us,
       and from 0 V the bias stays off for the 110 us that follow. The gate lines keep
       0.25 to 0.35 V through the dip, and the start-up's detector, which reads the gate
       line ng, holds st near 30 mV against the ramp's kick.
     - breaks the start from a sagging rail
     - st has a static pull-up that needs no bias, a stack of four long pfets (50 to
       300 nA), against a detector that sinks four times the core's current, so the
       injector is on in every state in which the core is off (the note Bias stayed off
       after a supply dip). The kick capacitor stays for the start on a supply ramp.
     - brownout at levels 0 and 0.5 V at every corner, the fault startup_stack_gate,
       the record of ``make brownout-sweep``
     - met: 4.20 to 5.81 us at levels 0 and 0.5 V; the fault reads up to 28.0 us (run
       of fa5f73c)
   * - W7
     - Started from its DC operating point, the model gives no clock: its unlimited
       ramp sets vcap at −0.92 MV.
     - breaks model use
     - The ramp's sources lose their current at the rails.
     - model_dc_start
     - met: 11 to 16 edges (run a0d0310)
