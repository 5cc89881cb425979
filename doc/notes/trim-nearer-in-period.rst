Trim choice by period
=====================

When the procedure has measured two codes around 1 MHz it keeps the one whose period
lies nearer 1 us. Because the frequency is the inverse of the period, the faster code
then carries the larger frequency error of the two whenever their period errors are
about equal. A synthetic part with B of 30 ns that needs code 35.498 is measured at
codes 32, 35 and 36 and kept at code 36, at +0.4893%, where code 35 gives -0.4856%.
That lies 0.002% beyond half a step, with exact periods. The part is a pytest case of
tests/test_tester.py, from the model, in ``python3 -m pytest -q tests`` at 20:49 UTC on
2026-12-25. Read over 1000 periods, none of the 300 parts of the population test falls
in that narrow band.

Read over one period, the rule matters far more. Periods then come in whole counts of
10 ns, and 47 of the population's parts read their two final codes 10 ns either side of
1 us. The tie goes to the computed code, and when that is the faster code it reads
1.0101 MHz, outside the limit, where the slower code reads 0.9901 MHz, inside it. Of the
52 parts within reach that are reported missed or unreachable at one period, 46 would
be reported trimmed if the frequencies were compared (a comparison on the same model
population, made outside the tests and not kept).

Not mended here, since the procedure also runs the trim bench of the signoff rows.
Comparing the measured frequencies with 1.000 MHz instead of the periods with 1 us
removes the miss. The case is marked as an expected failure until then.
