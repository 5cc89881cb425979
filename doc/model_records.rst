Records on the fitted model
===========================

These records run the Verilog-A model (model/katro.va), fitted at each corner to the
block benches at 1.8 V and 27 C, with the bias, the DAC and the blocks as schematics
and the drawn core's wire loads. They are written by benches/model_records.py (``make
model-records``), which ran from 2026-12-26 08:37 UTC to 2026-12-26 08:51 UTC. No figure was edited. Every
figure here comes from the model, none from the transistors.

Fitted parameters
-----------------

The model bench (``signoff sim signoff/katro.toml model --corner CORNER --samples 0 --at vdd=1.8
--at temp=27``) gave these parameters.

==================== ====== ====== ======
Parameter            tt     ss     ff
==================== ====== ====== ======
C (pF)               1.208  1.345  1.078
I_chg at code 0 (uA) 0.6196 0.5616 0.7037
I_chg step (nA)      9.527  8.639  10.82
R (kohm)             438.2  482.7  387.8
I_sink (uA)          0.5882 0.5316 0.6726
V_0 at 1 uA (V)      0.4776 0.4944 0.4604
n*Ut (mV)            47.5   47.22  48.36
I_fold (uA)          1.853  1.678  2.108
I_low (uA)           0.3119 0.2806 0.3057
I_high (uA)          0.9323 0.8422 1.016
lag, top (ns)        20.96  26.31  18.25
lag, bottom (ns)     34.81  41.53  31.86
tau, top (ns)        4.35   4.459  4.205
tau, bottom (ns)     1.406  1.406  1.406
==================== ====== ====== ======

Frequency against code
----------------------

Frequency in MHz at 1.8 V and 27 C, the mean of four periods from 20 us after the start
of the supply ramp.

==== ======== ======== ========
Code tt (MHz) ss (MHz) ff (MHz)
==== ======== ======== ========
0    0.7850   0.6417   0.9773
1    0.7959   0.6505   0.9891
2    0.8071   0.6595   1.0038
3    0.8175   0.6679   1.0169
4    0.8278   0.6764   1.0295
5    0.8393   0.6857   1.0437
6    0.8504   0.6952   1.0568
7    0.8599   0.7036   1.0696
8    0.8718   0.7120   1.0829
9    0.8824   0.7214   1.0959
10   0.8931   0.7295   1.1089
11   0.9036   0.7390   1.1211
12   0.9141   0.7478   1.1349
13   0.9248   0.7565   1.1472
14   0.9353   0.7646   1.1603
15   0.9455   0.7731   1.1725
16   0.9557   0.7818   1.1856
17   0.9667   0.7904   1.1986
18   0.9774   0.7989   1.2117
19   0.9877   0.8071   1.2239
20   0.9976   0.8159   1.2362
21   1.0083   0.8237   1.2488
22   1.0181   0.8333   1.2611
23   1.0291   0.8416   1.2743
24   1.0391   0.8492   1.2872
25   1.0484   0.8583   1.2993
26   1.0589   0.8662   1.3122
27   1.0687   0.8751   1.3247
28   1.0789   0.8834   1.3371
29   1.0904   0.8916   1.3479
30   1.0993   0.8996   1.3599
31   1.1092   0.9083   1.3715
32   1.1191   0.9162   1.3853
33   1.1295   0.9239   1.3973
34   1.1397   0.9322   1.4089
35   1.1500   0.9407   1.4213
36   1.1595   0.9481   1.4321
37   1.1693   0.9562   1.4448
38   1.1779   0.9646   1.4575
39   1.1894   0.9730   1.4686
40   1.1984   0.9813   1.4794
41   1.2086   0.9893   1.4941
42   1.2183   0.9968   1.5046
43   1.2271   1.0059   1.5162
44   1.2372   1.0132   1.5275
45   1.2477   1.0206   1.5388
46   1.2577   1.0282   1.5501
47   1.2663   1.0363   1.5632
48   1.2765   1.0438   1.5747
49   1.2867   1.0526   1.5845
50   1.2956   1.0608   1.5972
51   1.3043   1.0679   1.6087
52   1.3132   1.0760   1.6204
53   1.3237   1.0832   1.6306
54   1.3330   1.0916   1.6428
55   1.3426   1.0987   1.6545
56   1.3523   1.1062   1.6644
57   1.3612   1.1132   1.6772
58   1.3698   1.1223   1.6875
59   1.3802   1.1294   1.6991
60   1.3888   1.1375   1.7103
61   1.3982   1.1442   1.7213
62   1.4071   1.1519   1.7321
63   1.4169   1.1608   1.7441
==== ======== ======== ========

Production trim over a population
---------------------------------

1000 at tt, 300 at ss, 300 at ff model parts were trimmed by katro_trim.procedure, with fixed seeds
(7 for the parts, 8 for the counter's phase). Each part's capacitance and the lag of both
edges are drawn so that the trim law's A and B spread as in the osc bench's 30 mismatch
samples at ss, 1.4 V and 0 C (from .ci/run on a clean clone of commit 01972a7, 08:20 to 08:36 UTC on 2026-12-26): A by 4.37% (one
sigma), B by 38.22 ns, with a correlation of +0.42.
The same spreads are applied at every corner. Samples left out as more than
5 median absolute deviations from the median frequency: none.
6 of the model runs stalled at steps of 0.5 ns and were run again at 0.1 ns, and
0 of those stalled again.
Every period is read as a tester does, by counting a 100 MHz reference
over 1000 periods, to plus or minus one count. A part is within when the
model's own frequency at its final code lies within 1.000 MHz plus or minus 1%.

====== ============ =========== ========== ==================== ==================
Corner Model failed Within 1%   Codes used Parts at an end code Worst residual (%)
====== ============ =========== ========== ==================== ==================
tt     0            992 of 1000 4 to 42    0                    -1.782
ss     0            277 of 300  24 to 63   1                    -4.778
ff     0            197 of 300  0 to 20    97                   +16.729
====== ============ =========== ========== ==================== ==================

A part whose model stalled ngspice's solver at both step sizes is not trimmed and is
counted under Model failed. The runs that failed: none.
