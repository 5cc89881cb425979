CPU of a CI run without shared runs
===================================

The clean-clone run of d8e65a1 took 199 CPU-minutes on one machine (115 on another for
the same circuit), over the 150 that keep CI inside 120 minutes on two cores. The
brown-out row then added two runs of about 47 us at every corner, again under its
fault, and model_trim_code at every corner made the I_o count fault rerun the model
bench at tt and ss too. The run cache, which saved nothing, was removed. What took the
CPU back is below, each with what it moves.

Kept
----

- Solver: every whole-macro transient and the model bench's block decks solve with
  KLU in place of Sparse (``option klu`` before each tran, and again after a
  ``reset``, which drops it). A macro run at tt, code 32, 19 us took 41 to 46 CPU-s
  against 53 to 64, and its period moved from 879.8623 to 879.8930 ns (+0.0035%).
  The .noise decks of the jitter bench keep Sparse.
- One osc run a sample: the osc bench at mid code sets every trim pin high at the end
  of the first window, as a tester would on a running part, and measures code 63 in
  a second window 4 us later, in place of a second run from a supply at 0 V. After
  the switch the period lies within 0.02% from 3.9 us at tt and within 0.01% from
  4.7 us at ss. The frequency at code 63 reads 1.46263 against 1.4626 MHz from its
  own run at tt, and 1.17735 against 1.17746 MHz at ss (−0.009%). A sample's run is
  29.3 us in place of 36.3 us, and codes 0 and 63 have no second window.
- Bias bench: a largest step of 10 ns in place of 2 ns, and KLU. start_us reads 4.017
  against 4.0168 us at tt, and the bench takes 40 CPU-s against 109.
- Model bench: the slow passes (the coarse thresholds and the static thresholds) at
  a largest step of 10 ns, in which vcap moves 0.02 mV and the coarse ix 1 nA. The
  loop deck, which times the edges, keeps 2 ns. At tt I_low and I_high read the same
  to five digits, model_agreement 1.519% against 1.467%, and the bench takes 164
  CPU-s against 268 (343 before KLU).
- Start-up bench: the run ends 28 us after the supply passes 1.4 V (the row's 20 us
  and seven periods at ss), 35.8 to 38 us in place of 45 us.

Tried and not kept
------------------

- reltol of 1e-3: the period at tt, code 32 moved by −0.45%, against the 0.05% that
  the trim needs.
- trtol of 14: −0.0004% at tt, code 32 and 16% less CPU, but −0.13% at ff, code 0;
  10 gave −0.02% there and no saving.
- bypass=1: 22% less CPU, but the period moved by +0.12%.
- method=gear: no saving.
- The drift points of one temperature as supply steps in one run: after a step the
  period needs 6 to 7 us to settle within 0.03% (+3 to +6% just after it), so a
  point would cost 16 us against 19 us for its own run, and at 4 us of settling the
  points read −0.057 to +0.035% off their own runs.

CPU-seconds (user plus sys) of ``signoff sim signoff/katro.toml BENCH --corner C
--samples 0`` with KLU and the one-run osc deck, 13:07 to 13:27 UTC, with three other
simulations on the 8-core machine:

============= ====== ================================================= =====
Bench         Corner Runs                                              CPU-s
============= ====== ================================================= =====
osc           tt     codes 0, 32 and 63, 0 and 32 with a second window 206
osc, a sample ss     code 32 with its second window                    72
clean, sample ff     code 32, 11.5 us                                  31
startup       tt     45 us, before the stop at 28 us after 1.4 V       98
brownout      tt     levels 0 and 0.5 V                                146
trim          tt     codes 32, 19 and 20                               103
drift         tt     the trim search and 8 points                      479
jitter        tt     1 macro, 2 sweeps, 2 noise                        99
model         tt     block decks, 1 macro, the model; 164 with the     263
                     slow passes at 10 ns
dac           tt     65 operating points                               94
bias          tt     start-up transient and supply sweep               40
============= ====== ================================================= =====

The clean-clone run of ef77f12 took 137.7 CPU-minutes on 8 cores with nothing else
running (README, Use).

The figures are from runs of the macro deck of benches/macro.py on the extracted core
with the schematic bias and DAC, and from ``signoff sim`` of the benches named, at
tt unless named, on 2026-12-26 between 12:20 and 13:45 UTC.
