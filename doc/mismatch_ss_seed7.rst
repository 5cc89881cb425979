Trim margin under mismatch at ss
================================

The osc bench ran 30 mismatch samples of the whole macro at the ss corner, with the
drawn core extracted and the bias and DAC as schematics, and with the draw of seed 7, which CI never uses. Each sample
is measured at code 32 and at code 63, and the
margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of
the range, negative when that code lies outside 0 to 63. The locked row
mismatch_trim_margin asks for at least 4 codes at ss only.

The run was ``signoff sim signoff/katro.toml osc --corner ss --samples 30 --seed 7 -j 3 --out build/mismatch/ss_seed7, 07:07 to 07:36 UTC on 2026-12-26 at commit 09a5c07``. This file is written
by benches/mismatch.py, and no figure was edited.

========================== ==========
Quantity                   Value
========================== ==========
samples that oscillate     30 of 30
samples with a margin      30 of 30
σ of f at code 32 (%)      3.11
least margin (codes)       3.45
greatest margin (codes)    23.00
median margin (codes)      15.45
standard deviation (codes) 4.55
samples under 4 codes       2
========================== ==========

====== ========== ======= ============ ============ ========
Sample oscillates f_mhz   f_code63_mhz margin_codes power_uw
====== ========== ======= ============ ============ ========
70001  1          0.81164 1.026        3.91         11.3
70002  1          0.85465 1.0974       12.66        12.83
70003  1          0.86801 1.1067       14.14        11.58
70004  1          0.85421 1.0882       11.96        11.13
70005  1          0.83888 1.069        9.54         11.19
70006  1          0.89972 1.1461       18.67        11.75
70007  1          0.88512 1.1295       16.71        13.34
70008  1          0.86279 1.1026       13.52        10.27
70009  1          0.88245 1.1204       16.00        12.8
70010  1          0.87474 1.1106       14.86        11.76
70011  1          0.87991 1.12         15.79        12.74
70012  1          0.81452 1.022        3.45         10.37
70013  1          0.90033 1.1476       18.78        11.59
70014  1          0.87906 1.1171       15.56        13.92
70015  1          0.88601 1.1366       17.13        11.93
70016  1          0.85479 1.0898       12.12        10.24
70017  1          0.91353 1.1783       21.05        10.58
70018  1          0.88423 1.1312       16.73        11.17
70019  1          0.857   1.085        11.88        10.9
70020  1          0.88172 1.1227       16.08        11.96
70021  1          0.86942 1.0986       13.69        10.84
70022  1          0.83167 1.0456       6.88         11.87
70023  1          0.82487 1.0397       5.95         10.96
70024  1          0.8836  1.1269       16.45        11.2
70025  1          0.88346 1.131        16.66        12.52
70026  1          0.93118 1.1914       23.00        11.74
70027  1          0.88545 1.1242       16.44        11.46
70028  1          0.87722 1.1197       15.58        10.36
70029  1          0.87696 1.113        15.16        11.57
70030  1          0.87659 1.1165       15.35        11.84
====== ========== ======= ============ ============ ========
