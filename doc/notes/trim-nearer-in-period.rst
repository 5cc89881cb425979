Trim choice by period
=====================

When the procedure had measured two codes around 1 MHz it kept the one whose period
lay nearer 1 us. A synthetic part with B of 30 ns that needs code 35.498 was measured
at codes 32, 35 and 36 and kept at code 36, at +0.4893%, where code 35 gives -0.4856%.
That lies 0.002% beyond half a step, with exact periods. The part is a pytest case of
tests/test_tester.py, from the model, in ``python3 -m pytest -q tests`` at 20:49 UTC on
2026-12-25. Read over 1000 periods, none of the 300 parts of the population test fell
in that narrow band.

Read over one period, the rule mattered far more. Periods then come in whole counts of
10 ns, and 47 of the population's parts read their two final codes 10 ns either side of
1 us. The tie went to the computed code, and when that was the faster code it read
1.0101 MHz, outside the limit, where the slower code read 0.9901 MHz, inside it. In the
same run 52 of the 298 parts within reach were reported missed or unreachable at one
period.

The frequency is the inverse of the period, so equal period errors on either side of
1 us give the faster code the larger frequency error of the two. Comparing periods
therefore favours the faster code.

The procedure compares the measured frequencies with 1.000 MHz, and keeps the code
with the smaller magnitude of 1/T - 1 MHz. The part that needs 35.498 now ends at code
35 (``python3 -m pytest -q tests`` at 21:12 UTC on 2026-12-25, model). Read over one
period, 4 of the 298 parts within reach are still reported missed or unreachable,
against 6 with the frequency comparison alone and 52 before. The other two are mended
by the neighbour that the procedure now measures beside a kept code (the note Trim kept
without its neighbour). The counts of 4 and 6 were taken on the same model population
by a script outside the tests, at 21:13 UTC on 2026-12-25, which was not kept.

The four that remain read 0.99 us at their final code. Parts 67, 147 and 215 end at
code 0, which runs 0.60 to 0.89% fast, and part 132 ends at code 6, which runs 0.02%
fast. A reading in whole counts of 10 ns cannot place such a code within the limit, so
the counter must count over many periods. The case at one period stays an expected
failure with these figures.
