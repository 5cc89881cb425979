Model thresholds read after the pair's kick
===========================================

The model bench reads the trigger's static thresholds on slow passes of vcap, as ix and
vcap at the moment that up switches. Once up was taken from ga, up switches only after
the pair has steered I_o, and the pair's switching kicks ix. At ss the bench then read
I_low as 0.499 uA where ix was 0.267 uA just before the switch, fitted a top delay of
283 ns and a lag of −240 ns, and the model missed the transistors by 13.3% (the clean-clone
.ci/run of commit d05afbf, 2026-12-26).

Fix
---

The slow passes read ix, vcap and the source voltage 100 ns before up switches
(BEFORE_SWITCH in benches/model.py). vcap moves 0.2 mV in that time on a slow pass. The
model then agrees with the extracted core within 1.23 to 1.54% at the three corners in the
clean-clone .ci/run of commit 01972a7.
