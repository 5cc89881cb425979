Block benches at the crossings
==============================

The corners of the specification pair slow transistors with a low supply, high resistance
and capacitance and cold, and fast ones with the opposite. The crossings below mix them, and
each block's shortest bench runs once at each, on the schematic. The bias and DAC benches
hold both blocks, and the others feed their block from ideal stand-in sources. The benches
are bias, dac, vtoi, ramp, schmitt and schmitt_delay of benches/crossings.toml, which
includes signoff/katro.toml and adds the crossings as corners. The figures come from
``make crossings``, and no figure was edited.

=========== =========== ======================== ========== ===============
Crossing    Transistors Resistors and capacitors Supply (V) Temperature (C)
=========== =========== ======================== ========== ===============
ss_1p98v    ss          high                     1.98       0
ff_1p4v     ff          low                      1.4        70
ss_rc_low   ss          low                      1.4        0
ff_rc_high  ff          high                     1.98       70
tt_1p4v_70c tt          nominal                  1.4        70
=========== =========== ======================== ========== ===============

Runs
----

Each crossing is one run of signoff sim with every bench, on the schematic:

- ss_1p98v, 2026-12-25 17:58 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner ss_1p98v --samples 0 -j 3 --at vdd=1.98 --at temp=0 --out build/crossings/ss_1p98v``
- ff_1p4v, 2026-12-25 18:00 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner ff_1p4v --samples 0 -j 3 --at vdd=1.4 --at temp=70 --out build/crossings/ff_1p4v``
- ss_rc_low, 2026-12-25 18:01 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner ss_rc_low --samples 0 -j 3 --at vdd=1.4 --at temp=0 --out build/crossings/ss_rc_low``
- ff_rc_high, 2026-12-25 18:02 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner ff_rc_high --samples 0 -j 3 --at vdd=1.98 --at temp=70 --out build/crossings/ff_rc_high``
- tt_1p4v_70c, 2026-12-25 18:04 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner tt_1p4v_70c --samples 0 -j 3 --at vdd=1.4 --at temp=70 --out build/crossings/tt_1p4v_70c``

Working blocks
--------------

A block counts as working at a crossing when every figure below lies within its bound.
The bounds are the project's rows where they exist, and otherwise the function that the
neighbouring blocks rely on. A block that misses is listed here, and is not mended by the
run that found it. The notes on design failures in doc/notes/ describe each miss.

============= ================== ============== ============================================================================
Bench         Figure             Bound          Reason
============= ================== ============== ============================================================================
bias          ibias_ua           0.2 to 0.45    bias_current row
bias          start_us           at most 5      bias_startup row
bias          iref_supply_pct    -0.5 to 0.5    bias_supply row
dac           step_max_pct       at most 2      dac_step row
dac           freq_ratio         1.485 to 1.515 96 charge units over 64 I_o units at code 32, within 1%
vtoi          swing_mv           200 to 400     within a third of the 0.30 V design window, about what the trim range covers
vtoi          ix_err_03_pct      -1 to 1        ix held within 1% from 0.3 V on the comparator node
vtoi          ix_err_07_pct      -1 to 1        ix held within 1% up to 0.7 V on the comparator node
vtoi          lag_top_ns         -10 to 10      lag of ix behind a ramp, at most 10 ns each way
vtoi          lag_bot_ns         -10 to 10      lag of ix behind a ramp, at most 10 ns each way
ramp          slope_mismatch_pct -2 to 2        charge and discharge slopes within 2%
ramp          ichg_room_v        at least 0.3   charge source at least 0.3 V under vdd
ramp          idis_min_v         at least 0.2   the DAC sink's compliance
schmitt       ixl_ua             0.304 to 0.336 lower threshold I_I of 0.32 uA within 5%
schmitt       hyst_ua            0.608 to 0.672 hysteresis I_o of 0.64 uA within 5%
schmitt_delay td_ns              at most 25     loop_delay row
============= ================== ============== ============================================================================

=============== ============ ==================== ============================= ==================== =================
Block           ss_1p98v     ff_1p4v              ss_rc_low                     ff_rc_high           tt_1p4v_70c
=============== ============ ==================== ============================= ==================== =================
Bias            works        works                works                         misses start_us      works
Trim DAC        works        works                works                         works                works
V-to-I          works        misses lag_top_ns    misses lag_top_ns, lag_bot_ns misses swing_mv      misses lag_top_ns
Ramp            works        works                works                         works                works
Schmitt trigger misses td_ns misses ixl_ua, td_ns misses td_ns                  misses ixl_ua, td_ns misses td_ns
=============== ============ ==================== ============================= ==================== =================

Figures
-------

Bias, bench bias
~~~~~~~~~~~~~~~~

=============== ========== ========== ========== ========== ===========
Figure          ss_1p98v   ff_1p4v    ss_rc_low  ff_rc_high tt_1p4v_70c
=============== ========== ========== ========== ========== ===========
ireffin         2.4708e-07 3.5087e-07 3.2826e-07 2.6051e-07 3.0816e-07
ichgfin         7.7929e-07 1.1479e-06 1.0322e-06 8.5459e-07 1.0064e-06
tref            1.0661e-05 1.0626e-05 1.1137e-05 1.0698e-05 1.0898e-05
tchg            1.2013e-05 1.1657e-05 1.2192e-05 1.2137e-05 1.2091e-05
isupfin         5.6109e-07 7.8487e-07 7.4345e-07 5.839e-07  6.8883e-07
start_us        4.9423     1.657      2.1922     5.0666     2.0914
iref_start_us   3.5906     0.62558    1.1369     3.6271     0.89821
ichg_start_us   4.9423     1.657      2.1922     5.0666     2.0914
ibias_ua        0.24708    0.35087    0.32826    0.26051    0.30816
ichg_ua         0.77929    1.1479     1.0322     0.85459    1.0064
ibias_sup_ua    0.56109    0.78487    0.74345    0.5839     0.68883
irmid           2.4682e-07 3.5155e-07 3.2916e-07 2.6033e-07 3.0874e-07
iref_supply_pct 0.35785    0.26911    0.37995    0.25276    0.25887
iref_spread_pct 0.35785    0.26911    0.37995    0.25276    0.25887
iref_dc_ua      0.24682    0.35155    0.32916    0.26033    0.30874
=============== ========== ========== ========== ========== ===========

Trim DAC, bench dac
~~~~~~~~~~~~~~~~~~~

============ ======== ======= ========= ========== ===========
Figure       ss_1p98v ff_1p4v ss_rc_low ff_rc_high tt_1p4v_70c
============ ======== ======= ========= ========== ===========
ichg_ua      0.77929  1.1479  1.0322    0.85459    1.0064
idis_ua      0.77844  1.149   1.0343    0.85338    1.0074
io_ua        0.5189   0.76614 0.68956   0.56898    0.67167
ii_ua        0.16157  0.23888 0.21471   0.1774     0.20931
ifold_ua     0.389    0.57446 0.51694   0.42662    0.50358
isink_ua     0.53855  0.78531 0.71431   0.58448    0.68762
ib1_ua       0.19391  0.2866  0.2577    0.21283    0.25117
ib2_ua       0.45396  0.67033 0.60326   0.49782    0.58764
chg_over_io  1.5018   1.4983  1.4969    1.502      1.4984
dis_over_io  1.5002   1.4997  1.5       1.4999     1.4998
freq_ratio   1.501    1.499   1.4985    1.5009     1.4991
ibias_sup_ua 0.56109  0.78487 0.74345   0.5839     0.68883
idac_sup_ua  1.6739   2.4476  2.1992    1.8345     2.1458
viref        0.50477  0.40435 0.51548   0.39083    0.41976
ichg0_ua     0.52175  0.76859 0.69123   0.57218    0.67382
ichg63_ua    1.0277   1.5136  1.3608    1.1269     1.3272
idis0_ua     0.52112  0.76912 0.69239   0.57132    0.67429
idis63_ua    1.0267   1.5154  1.3642    1.1254     1.3287
io0_ua       0.5189   0.76614 0.68956   0.56898    0.67167
io63_ua      0.5189   0.76614 0.68956   0.56898    0.67167
step_max_pct 1.5471   1.5473  1.5474    1.5467     1.5476
step_min_pct 0.78437  0.78396 0.78333   0.78418    0.78426
span_63_0    1.9697   1.9693  1.9687    1.9696     1.9696
============ ======== ======= ========= ========== ===========

V-to-I, bench vtoi
~~~~~~~~~~~~~~~~~~

============= =========== =========== ========== =========== ===========
Figure        ss_1p98v    ff_1p4v     ss_rc_low  ff_rc_high  tt_1p4v_70c
============= =========== =========== ========== =========== ===========
vcap_lo       0.66298     0.57205     0.61978    0.63077     0.60801
vcap_hi       0.98423     0.91235     0.86634    1.0761      0.99038
iin_lo        3.1684e-07  3.0983e-07  3.0164e-07 3.2115e-07  3.0903e-07
iin_hi        9.5788e-07  9.5182e-07  9.4422e-07 9.6214e-07  9.5111e-07
vfold_lo      1.0709      0.93656     1.0709     0.93656     0.94979
vfold_hi      1.0118      0.86552     1.0118     0.86552     0.87867
vsrc_hi       0.44626     0.46251     0.32978    0.62368     0.52369
vgs_lo        0.5155      0.42204     0.51521    0.42253     0.43846
vgs_hi        0.53803     0.45015     0.53702    0.45237     0.46704
vcap_mid      0.82597     0.74832     0.75071    0.8533      0.80632
ix_hi         9.8548e-07  1.0384e-06  9.1927e-07 1.1474e-06  1.1126e-06
ix_lo         6.2703e-07  6.0939e-07  4.4962e-07 8.2107e-07  7.3225e-07
ip            1.7418e-06  2.1232e-06  1.7284e-06 2.0427e-06  2.1028e-06
idd           -2.1813e-06 -2.7329e-06 -2.168e-06 -2.7453e-06 -2.7317e-06
reff_kohm     550.68      463.65      421.64     607.76      520.89
v0_v          0.50419     0.40781     0.50404    0.40762     0.42398
vcap_lo_v     0.66297     0.57205     0.61978    0.63077     0.60801
vcap_hi_v     0.98423     0.91235     0.86634    1.0761      0.99038
swing_mv      321.25      340.3       246.56     445.38      382.37
vgs_step_mv   22.53       28.11       21.805     29.847      28.583
vgs_step_pct  7.0132      8.2604      8.8434     6.7014      7.4754
r_kohm        511.93      425.03      383.79     566.99      481.61
rdrop_hi_v    0.44626     0.46251     0.32978    0.62368     0.52369
vfold_lo_v    1.0709      0.93656     1.0709     0.93656     0.94979
vfold_hi_v    1.0118      0.86552     1.0118     0.86552     0.87867
ix_hi_ua      0.98548     1.0384      0.91927    1.1474      1.1126
ix_lo_ua      0.62703     0.60939     0.44962    0.82107     0.73225
ip_ua         1.7418      2.1232      1.7284     2.0427      2.1028
block_ua      2.1813      2.7329      2.168      2.7453      2.7317
ptat_scale    0.91004     1.1433      0.91004    1.1433      1.1433
ix_mid_ua     0.57993     0.72102     0.56676    0.73344     0.72016
ix_err_03_pct 0.0026705   0.0052523   0.0051778  0.0032596   0.0050003
ix_err_07_pct -0.0034497  -0.0085901  -0.0067008 -0.0053133  -0.007927
t_top         1.9087e-06  1.8019e-06  1.7342e-06 2.0479e-06  1.92e-06
t_bot         3.6705e-06  3.8149e-06  3.7494e-06 3.7178e-06  3.757e-06
lag_top_ns    9.8422      13.635      16.726     7.7006      11.741
lag_bot_ns    -1.8021     2.6742      10.642     -4.1185     0.11146
============= =========== =========== ========== =========== ===========

Ramp, bench ramp
~~~~~~~~~~~~~~~~

================== ========== ========== ========== ========== ===========
Figure             ss_1p98v   ff_1p4v    ss_rc_low  ff_rc_high tt_1p4v_70c
================== ========== ========== ========== ========== ===========
t_top              1.4012e-06 1.4012e-06 1.4016e-06 1.4011e-06 1.4013e-06
t_bot              1.8011e-06 1.8013e-06 1.8014e-06 1.8011e-06 1.8013e-06
va                 0.66392    0.63189    0.63162    0.6636     0.64564
vb                 0.85673    0.87381    0.87595    0.85516    0.86092
vtop               0.88564    0.90905    0.91259    0.88333    0.89256
vbend              0.82459    0.83424    0.83521    0.82363    0.82542
vc                 0.8606     0.87692    0.87917    0.85989    0.86353
vd                 0.66964    0.6336     0.63485    0.66898    0.64753
ve                 0.66891    0.63181    0.63251    0.66823    0.64578
vf                 0.86172    0.87373    0.87684    0.85968    0.86106
ichg_chg_v         1.0578     0.89648    1.0577     0.89687    0.91505
ichg_dis_v         1.052      0.8869     1.052      0.88691    0.90657
idis_chg_v         0.33692    0.26751    0.33326    0.27098    0.26698
idis_dis_v         0.33007    0.25962    0.32848    0.26045    0.25998
slope_up_v_us      0.64269    0.8064     0.81443    0.63853    0.71758
slope_dn_v_us      0.63654    0.81104    0.8144     0.63638    0.71999
slope_mismatch_pct 0.96251    -0.57416   0.0042566  0.33608    -0.33533
slope_up_end_pct   -0.0052902 -2.3504    0.020962   -1.5726    -1.517
step_top_mv        1.9942     1.4378     0.65022    3.1967     0.88734
step_bot_mv        0.42492    0.5344     -0.0092297 0.57766    0.29726
c_pf               1.4071     1.1129     1.1051     1.4119     1.2521
ichg_step_mv       5.779      9.5777     5.702      9.9614     8.48
idis_step_mv       -6.8465    -7.8894    -4.7742    -10.537    -7.0032
ichg_room_v        0.92031    0.44808    0.33952    1.045      0.45101
ichg_max_v         1.0597     0.95192    1.0605     0.93503    0.94899
idis_min_v         0.32905    0.25891    0.3282     0.25949    0.25951
================== ========== ========== ========== ========== ===========

Schmitt trigger, bench schmitt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======= ======== ======= ========= ========== ===========
Figure  ss_1p98v ff_1p4v ss_rc_low ff_rc_high tt_1p4v_70c
======= ======== ======= ========= ========== ===========
vsup    1.98     1.4     1.4       1.98       1.4
ixh     0.96521  0.94102 0.98565   0.91969    0.97643
ixl     0.31986  0.29844 0.33558   0.28054    0.33145
vixh    0.63779  0.50426 0.63668   0.50938    0.54365
ixh_ua  0.96521  0.94102 0.98565   0.91969    0.97643
ixl_ua  0.31986  0.29844 0.33558   0.28054    0.33145
hyst_ua 0.64535  0.64258 0.65007   0.63914    0.64499
idd_ua  5.1135   5.0571  4.908     6.4044     4.8488
vix_v   0.63779  0.50426 0.63668   0.50938    0.54365
======= ======== ======= ========= ========== ===========

Schmitt trigger, bench schmitt_delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========== ========== ========== ========== ========== ===========
Figure     ss_1p98v   ff_1p4v    ss_rc_low  ff_rc_high tt_1p4v_70c
========== ========== ========== ========== ========== ===========
vsup       1.98       1.4        1.4        1.98       1.4
ixl        0.31986    0.29844    0.33558    0.28054    0.33145
ixh        0.96521    0.94102    0.98565    0.91969    0.97643
txf        4.2906e-05 4.2923e-05 4.2894e-05 4.2937e-05 4.2897e-05
tuf        4.2934e-05 4.2948e-05 4.2924e-05 4.2965e-05 4.2925e-05
txr        4.3754e-05 4.3735e-05 4.377e-05  4.3718e-05 4.3763e-05
tur        4.3789e-05 4.3762e-05 4.3807e-05 4.3743e-05 4.3796e-05
td_fall_ns 28.11      25.18      29.58      27.62      27.24
td_rise_ns 35         26.56      36.8       24.57      32.83
td_ns      31.555     25.87      33.19      26.095     30.035
========== ========== ========== ========== ========== ===========
