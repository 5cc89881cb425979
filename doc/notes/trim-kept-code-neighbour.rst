Trim kept without its neighbour
===============================

The population test of the tester's tool in tests/test_tester.py trims 300 synthetic
parts (the trim law with B of 30 to 55 ns, a needed code of -1.2 to 57.4 and per-code
DAC step errors of up to a tenth of a unit, every step at most 1.55%) with periods
read over 1000 periods of a 100 MHz counter. Four of the 298 parts that a code can
bring within 1.000 MHz ±1% ended on the farther of the two codes around 1 MHz, 0.017 to
0.081% beyond half a step. Part 278 kept code 29 at +0.634%, where code 28 would give
-0.471%, and part 261 kept code 3 at +0.716% against -0.604% at code 2. The figures
come from the model, not from a simulation, in ``python3 -m pytest -q tests`` at 20:49
UTC on 2026-12-25.

In each of the four the fit over code 32 and the computed code rounded back to the
computed code, and the procedure ended after two measurements. The fit assumes the
law's step on either side of that code. A step error of a tenth of a unit, or the
nominal B that the fit keeps when the computed code lies fewer than four codes from 32
(part 278), moves 1 MHz past the middle of the step without the procedure seeing it.
A pytest case with code 21 a tenth of a unit high shows it on one part. All four were
still trimmed within ±1%.

When the fit keeps the computed code, the procedure measures the neighbour on the far
side of 1 MHz, one code lower if the computed code runs fast and one code higher if it
runs slow, and keeps whichever of the two lies nearer 1.000 MHz. A part still takes at
most three measurements: code 32, the computed code and one code beside it. Where code
32 is itself the computed code, its neighbour is the second and last measurement. No
neighbour is measured at code 0 running fast, at code 63 running slow, or when the
period reads exactly 1 us, since no other code can then lie nearer.

After the change every reachable part of the population lands within half a step at
1000 periods, and the single-part case passes (``python3 -m pytest -q tests`` at 21:12
UTC on 2026-12-25, model). On the extracted core the trim bench now measures a third
code at tt and ss and keeps the same codes as before, as the Design section of the
README lists.
