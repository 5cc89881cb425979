Length of the whole-macro transients in CI
==========================================

A clean-clone ``.ci/run`` took 209 CPU-minutes on 8 cores, and a new row of 30
mismatch samples at ff needs about 30 more, under 150 in all, so that CI ends
within 120 minutes on two cores. Nearly all of it is whole-macro transients:
the osc bench (two runs a sample, 30 samples at ss, and codes 0, 32 and 63 at
every corner), the trim search (again under the resistor-length fault), the
drift bench (the trim search again, then eight points), the model bench (block
decks and a macro run, again under the I_o count fault), the jitter bench and
the core bench. They ran to 20 or 25 us at a largest step of 2 ns.

Settling
--------

The supply rises in 2 us and the bias starts in 3 to 4.5 us, but the period
then still creeps in for several periods, as the bias settles: at tt, code 32
(the model bench's macro run), the periods from 5.0 us on lie −3.6, −1.7, −0.64,
−0.23, −0.08, −0.02 and −0.003% from the final one, which the period reaches at
about 9 us; at ss it is within 0.01% by 11.6 us. The last five periods, which
period.measure averages, must all lie past that point. The windows start at
11 us, 2 us beyond the 9 us measured, for a redesigned Schmitt trigger that may
settle more slowly.

Windows
-------

Each kind of run is stated once. benches/macro.py: SETTLE_US = 11 and six
periods at the slowest frequency that the kind of run can see, for the trim
search at 1.8 V (code 32, then codes near 1 MHz), the drift points (the trimmed
code, a few % from 1 MHz), and code 32 at the corner's own supply and
temperature (model, jitter, split; 0.82 MHz and up under mismatch at ss): 0.75
MHz, so 19 us (was 20). Any other caller (plots, sensitivity) keeps ANY_CODE,
0.5 MHz, 23 us. benches/osc.sp and benches/core.sp: from 11 us, six periods at
T = 125.4u/(64 + code) + 0.04u, a law through 0.5 MHz at code 0 against the
0.59 MHz of ss, 1.4 V, 0 C, so 23.00, 19.08 and 17.17 us at codes 0, 32 and 63 on a 10 ns grid
(was 25). The osc deck's second run at code 63 takes code 63's window.
benches/startup.sp keeps its 45 us: its row needs a final frequency well past
the 20 us deadline at every corner, and no shorter stop was tried.

Each kind's window, cut from a long waveform, against that waveform's long window
(period.measure, last five periods):

====== ==== ======================================= =========== ============= ==========================
Corner Code Run                                     Long window Long period   Short windows
====== ==== ======================================= =========== ============= ==========================
ss     0    osc bench, 1.4 V, 0 C, 2 ns step        12 to 25 us 1695.947 ns   osc 11-23 us 1695.878 ns (−0.0041%)
ss     32   osc bench, 1.4 V, 0 C, 2 ns step        12 to 25 us 1158.148 ns   osc 11-19.08 us 1158.083 ns (−0.0056%); macro 11-19 us the same
ss     63   osc bench, 1.4 V, 0 C, 2 ns step        12 to 25 us 895.693 ns    osc 11-17.17 us 895.812 ns (+0.0133%); macro 11-19 us 895.814 ns (+0.0135%)
tt     0    macro deck, 1.8 V, 27 C, 5 ns step      12 to 25 us 1371.436 ns   osc 1371.425 ns (−0.0009%); macro 1371.416 ns (−0.0015%)
tt     32   model bench's macro run, 2 ns step      10 to 20 us 927.128 ns    osc and macro 927.103 ns (−0.0026%)
tt     63   macro deck, 1.8 V, 27 C, 5 ns step      12 to 25 us 711.187 ns    osc 711.175 ns (−0.0016%); macro 711.169 ns (−0.0025%)
ff     0    macro deck, 1.98 V, 70 C, 5 ns step     12 to 25 us 1123.668 ns   osc 1123.613 ns (−0.0049%); macro 1123.583 ns (−0.0076%)
ff     32   macro deck, 1.98 V, 70 C, 5 ns step     12 to 25 us 758.560 ns    osc and macro 758.617 ns (+0.0075%)
ff     63   macro deck, 1.98 V, 70 C, 5 ns step     12 to 25 us 581.097 ns    osc 581.038 ns (−0.0102%); macro 581.011 ns (−0.0149%)
====== ==== ======================================= =========== ============= ==========================

Every short window oscillates and lies within 0.015% of the long one, against
the 0.05% that the trim needs. The macro window does not hold six periods at
code 0 at ss, 1.4 V, 0 C, which no macro run of CI measures. The osc runs are
signoff sim of osc at ss (2026-12-26, build/meas, not kept); the macro decks
are benches.macro's deck at 25 us on the extracted core of this commit with the
corner's header.

Other waste
-----------

- Step: a largest step of 10 ns in place of 2 ns, for every whole-macro
  transient (macro.STEP_NS, osc.sp, core.sp, clean.sp, startup.sp). At tt, code
  32, 12 us: 59 CPU-s at 2 ns, 41 at 5 ns (−30%), 35 at 10 ns (−41%); the period
  over the same window moves by +0.017% at 5 ns and +0.026% at 10 ns. The clock's
  edges set the step near them, so the step bound costs only in the ramps. 5 ns
  was taken first, and the clean-clone .ci/run of commit d05afbf then took 166
  CPU-minutes with the clean bench's 30 ff samples in it, so 10 ns was taken as
  well, which with the window's 0.015% still leaves 0.009% of the 0.05% that the
  trim needs. Window and 5 ns step together, end to end through the benches: osc at ss, code 32,
  0.86345 MHz before and 0.86319 MHz after (−0.030%), its code 63 1.1164 and
  1.1168 MHz (+0.036%), margin 14.445 and 14.448 codes; trim at tt, code 32
  1.0786 and 1.0784 MHz (−0.02%), code 25 kept, 1.0030 and 1.0027 MHz (−0.03%).
- Duplicated runs: equal decks on equal header and netlist files were run once
  and shared between benches (macro.shared_simulate, build/macro_runs). In the
  clean-clone run of d8e65a1 it served 48 references with 48 distinct runs, since
  each bench's header and netlist differ, so it saved nothing. It was removed, and
  every bench simulates every run that it reports (the note CPU of a CI run
  without shared runs).
- reltol stays at 1e-4 in signoff/katro.toml: it applies to every bench, the
  DC rows of the bias included, and was not tried on the macro alone.
- Saved vectors: the decks save only what they measure.
- Left as found: the DAC bench's 64 operating points each need true gmin
  stepping (126 CPU-s a corner), and the model bench's block decks cost about
  5 CPU-minutes a corner, run twice (I_o count fault); neither is a whole-macro
  transient.

CPU
---

CPU-seconds (user plus sys) of ``signoff sim signoff/katro.toml BENCH --corner C
--samples 0`` under /usr/bin/time -v, KATRO_WORKERS=2, on two cores beside two
other workers, so about 1.4 times what the same runs take on an idle machine
(the 209 CPU-minutes of the clean-clone run). Before is commit 69e9bd5; a figure
marked d is derived from runs of the same deck: a macro run of 20 us at 2 ns
takes 96 CPU-s at tt (12 us: 59 CPU-s; the operating point alone 2.7 CPU-s).

============== ====== ========================================= ============ ===========
Bench          Corner ngspice runs                              Before       After
============== ====== ========================================= ============ ===========
osc            ss     5 macro (codes 0, 32, 63; 63 again)       521          208
osc, a sample  ss     2 macro (code 32, then 63)                208          93
startup        tt     1 macro, 45 us                            188          132 d
trim           tt     3 macro (32, 25, 24)                      288 d        149
drift          tt     3 shared with trim, then 8 macro          1056 d       503
jitter         ff     1 macro, 2 sweeps, 2 noise                119 d        76
model          tt/ff  dac, vtoi, thresholds, ramp, static,      411 (tt)     381 (ff)
                      loop, Verilog-A model; 1 macro (shared
                      with jitter after)
core           tt     1 core run (katro_core.toml)              77 d         41
dac            tt     64 operating points                       126          126
bias           tt     bias start-up transient                   96           96
bias_loop      tt     ac                                        7            7
schmitt_delay  tt     9 points                                  30           30
============== ====== ========================================= ============ ===========

A whole run (not run; three corners, 30 samples at ss, and the faults: the
resistor length reruns trim, the I_o count model, the bias start-up bias, each
at every corner), in the same CPU-seconds:

- before: osc 3 × 521 + 30 × 208 = 7,803; startup 564; trim 6 × 288 = 1,728;
  drift 3 × 1,056 = 3,168; jitter 357; model 6 × 411 = 2,466; core 231; dac
  378; bias 6 × 96 = 574; bias_loop 20; schmitt_delay 89: 17,378 (290 minutes
  here against the 209 of the clean-clone run, a factor of 1.39).
- after: osc 3 × 208 + 30 × 93 = 3,414; startup 396; trim 6 × 149 = 894;
  drift 3 × 503 = 1,509; jitter 228; model 3 × 315 + 3 × 378 = 2,079 (its macro
  run shared at the nominal corners, not under the fault);
  core 123; dac 378; bias 574; bias_loop 20; schmitt_delay 89: 9,704.

9,704 / 17,378 of the 209 CPU-minutes is about 117 CPU-minutes for the same
work, a little over the 110 aimed at; with the 30 ff samples' 30 CPU-minutes it
comes to about 147 against 150. Not counted are the layout, extraction, DRC, LVS and pytest, which
nothing here changes. The ss costs of osc stand for every corner; ff runs have more edges and
cost somewhat more.

The after runs' figures agree with the clean-clone run's: drift at tt 3.33%
(3.32%), from the trimmed frequency 3.60% (3.61%); model at ff 0.29% (0.31%),
code 6.78 (6.8); jitter at ff 0.524% (0.49 to 0.53%); core at tt 49.8%.
