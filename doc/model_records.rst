Records on the fitted model
===========================

These records run the Verilog-A model (model/katro.va), fitted at each corner to the
block benches at 1.8 V and 27 C, with the bias, the DAC and the blocks as schematics
and the drawn core's wire loads. They are written by benches/model_records.py (``make
model-records``), which ran from 2026-12-26 00:32 UTC to 2026-12-26 00:49 UTC. No figure was edited. Every
figure here comes from the model, none from the transistors.

Fitted parameters
-----------------

The model bench (``signoff sim signoff/katro.toml model --corner CORNER --samples 0 --at vdd=1.8
--at temp=27``) gave these parameters.

==================== ====== ====== ======
Parameter            tt     ss     ff
==================== ====== ====== ======
C (pF)               1.328  1.479  1.185
I_chg at code 0 (uA) 0.6192 0.561  0.7041
I_chg step (nA)      9.521  8.631  10.82
R (kohm)             436.6  534.6  331.1
I_sink (uA)          0.5676 0.5603 0.5894
V_0 at 1 uA (V)      0.4786 0.4952 0.4613
n*Ut (mV)            46.81  51.34  42.63
I_fold (uA)          1.853  1.678  2.108
I_low (uA)           0.3288 0.3356 0.1951
I_high (uA)          0.95   0.8432 1.015
lag, top (ns)        -1.411 -19.79 25.32
lag, bottom (ns)     12.52  -3.155 -3.317
tau, top (ns)        41.13  74.38  1.406
tau, bottom (ns)     4.987  36.34  23.66
==================== ====== ====== ======

Frequency against code
----------------------

Frequency in MHz at 1.8 V and 27 C, the mean of four periods from 20 us after the start
of the supply ramp.

==== ======== ======== ========
Code tt (MHz) ss (MHz) ff (MHz)
==== ======== ======== ========
0    0.7379   0.5995   0.9321
1    0.7491   0.6081   0.9458
2    0.7600   0.6165   0.9587
3    0.7697   0.6251   0.9727
4    0.7805   0.6341   0.9856
5    0.7912   0.6424   0.9991
6    0.8022   0.6512   1.0123
7    0.8125   0.6592   1.0249
8    0.8228   0.6677   1.0384
9    0.8332   0.6762   1.0515
10   0.8438   0.6849   1.0643
11   0.8542   0.6931   1.0768
12   0.8646   0.7017   1.0900
13   0.8745   0.7097   1.1033
14   0.8849   0.7182   1.1157
15   0.8955   0.7264   1.1285
16   0.9058   0.7348   1.1414
17   0.9158   0.7432   1.1543
18   0.9260   0.7514   1.1671
19   0.9356   0.7600   1.1796
20   0.9466   0.7682   1.1921
21   0.9566   0.7765   1.2056
22   0.9673   0.7846   1.2181
23   0.9770   0.7931   1.2306
24   0.9871   0.8008   1.2441
25   0.9975   0.8096   1.2553
26   1.0074   0.8177   1.2681
27   1.0174   0.8254   1.2809
28   1.0276   0.8339   1.2931
29   1.0380   0.8420   1.3058
30   1.0476   0.8501   1.3186
31   1.0577   0.8580   1.3302
32   1.0674   0.8662   1.3429
33   1.0775   0.8745   1.3549
34   1.0878   0.8822   1.3674
35   1.0973   0.8904   1.3795
36   1.1072   0.8986   1.3914
37   1.1170   0.9064   1.4054
38   1.1270   0.9145   1.4159
39   1.1373   0.9228   1.4283
40   1.1474   0.9304   1.4408
41   1.1563   0.9385   1.4518
42   1.1664   0.9465   1.4656
43   1.1761   0.9545   1.4774
44   1.1864   0.9627   1.4886
45   1.1952   0.9700   1.5015
46   1.2055   0.9781   1.5123
47   1.2152   0.9860   1.5246
48   1.2251   0.9941   1.5372
49   1.2344   1.0020   1.5494
50   1.2444   1.0092   1.5612
51   1.2533   1.0173   1.5724
52   1.2631   1.0251   1.5850
53   1.2728   1.0332   1.5955
54   1.2824   1.0406   1.6082
55   1.2907   1.0483   1.6209
56   1.3015   1.0561   1.6323
57   1.3107   1.0643   1.6437
58   1.3203   1.0717   1.6540
59   1.3299   1.0799   1.6669
60   1.3395   1.0871   1.6784
61   1.3489   1.0949   1.6888
62   1.3580   1.1026   1.7011
63   1.3683   1.1101   1.7130
==== ======== ======== ========

Production trim over a population
---------------------------------

1000 at tt, 300 at ss, 300 at ff model parts were trimmed by katro_trim.procedure, with fixed seeds
(7 for the parts, 8 for the counter's phase). Each part's capacitance and the lag of both
edges are drawn so that the trim law's A and B spread as in the osc bench's 29 mismatch
samples at ss, 1.4 V and 0 C (from the .ci/run of a clean clone of commit 4095ab9, 19:29 to 19:59 UTC on 2026-12-25, extracted core): A by 2.60% (one
sigma), B by 29.49 ns, with a correlation of -0.33.
The same spreads are applied at every corner. Samples left out as more than
5 median absolute deviations from the median frequency: 28 (1.359 MHz).
24 of the model runs stalled at steps of 0.5 ns and were run again at 0.1 ns, and
5 of those stalled again.
Every period is read as a tester does, by counting a 100 MHz reference
over 1000 periods, to plus or minus one count. A part is within when the
model's own frequency at its final code lies within 1.000 MHz plus or minus 1%.

====== ============ ========== ========== ==================== ==================
Corner Model failed Within 1%  Codes used Parts at an end code Worst residual (%)
====== ============ ========== ========== ==================== ==================
tt     3            997 of 997 17 to 36   0                    +0.570
ss     1            275 of 299 39 to 56   0                    -1.888
ff     1            222 of 299 0 to 12    9                    +2.272
====== ============ ========== ========== ==================== ==================

A part whose model stalled ngspice's solver at both step sizes is not trimmed and is
counted under Model failed. The runs that failed: /work/main/build/model_records/population_tt/round0/part81, /work/main/build/model_records/population_tt/round0/part868, /work/main/build/model_records/population_tt/round2/part33, /work/main/build/model_records/population_ss/round1/part208, /work/main/build/model_records/population_ff/round2/part75.
