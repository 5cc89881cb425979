Trim margin under mismatch at ss
================================

The osc bench ran 30 mismatch samples of the whole macro at the ss corner, with the
drawn core extracted and the bias and DAC as schematics, and with the draw of seed 7, which CI never uses. Each sample
is measured at code 32 and at code 63, and the
margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of
the range, negative when that code lies outside 0 to 63. The locked row
mismatch_trim_margin asks for at least 4 codes at ss only.

The run was ``signoff sim signoff/katro.toml osc --corner ss --samples 30 --seed 7 -j 8 --out build/mismatch/ss_seed7, 15:16 to 15:20 UTC on 2026-12-26, on commit 0ec4715``. This file is written
by benches/mismatch.py, and no figure was edited.

========================== ==========
Quantity                   Value
========================== ==========
samples that oscillate     30 of 30
samples with a margin      30 of 30
σ of f at code 32 (%)      8.11
least margin (codes)       5.12
greatest margin (codes)    29.31
median margin (codes)      19.18
standard deviation (codes) 6.99
samples under 4 codes       0
========================== ==========

====== ========== ======= ============ ============ ========
Sample oscillates f_mhz   f_code63_mhz margin_codes power_uw
====== ========== ======= ============ ============ ========
70001  1          0.95368 1.2253       25.84        10.63
70002  1          0.97105 1.248        27.84        12.67
70003  1          0.93704 1.2103       23.99        11.23
70004  1          0.89666 1.1457       18.39        11.6
70005  1          0.91567 1.1764       21.17        11.35
70006  1          0.88869 1.1218       16.56        12.56
70007  1          0.79565 1.0399       5.12         13.06
70008  1          0.84835 1.0764       10.68        10.82
70009  1          0.92144 1.1779       21.73        12.59
70010  1          0.91401 1.1699       20.81        11.76
70011  1          0.88766 1.1236       16.58        12.93
70012  1          0.92561 1.179        22.14        10.75
70013  1          0.85967 1.0863       12.14        13.17
70014  1          0.90837 1.1601       19.97        13.21
70015  1          0.96269 1.2365       26.88        11.74
70016  1          0.82136 1.0409       5.98         11.3
70017  1          0.91249 1.168        20.61        11.04
70018  1          0.87497 1.1154       15.17        11.09
70019  1          0.8699  1.1025       13.99        11.38
70020  1          0.8375  1.0852       10.81        12
70021  1          0.92888 1.1884       22.71        10.59
70022  1          1.0261  1.3178       29.31        10.95
70023  1          0.87289 1.1067       14.47        10.31
70024  1          0.84725 1.0726       10.28        11.71
70025  1          1.1883  1.521        15.33        11.6
70026  1          0.92729 1.1831       22.42        11.44
70027  1          0.98295 1.2669       29.18        11.27
70028  1          0.82489 1.0334       5.20         11.05
70029  1          0.88404 1.1283       16.56        12.15
70030  1          0.95588 1.2313       26.14        11.53
====== ========== ======= ============ ============ ========
