Mismatch sensitivity of the mid-code period
===========================================

The period at mid code is T = 2·C·ΔV/I_chg + 4·t_d with ΔV = R·I_o + ΔV_gs. Its
terms are unit ratios, but every matched device still moves T through its
threshold. To rank the contributors, the threshold of each matched device or unit
group is shifted on its own in the whole macro at ss, 1.4 V, 0 C, code 32, and
σ_T² = Σ (∂T/∂V_t,i · σ_V_t,i)² is summed from the slopes and the kit's threshold
mismatch. The nominal period there is 0.9712 us.

Method
------

benches/sensitivity.py writes a copy of the cells into the run folder with a DC
source in series with the gate of every group, at 0 V, and the netlists in
netlist/ are left as they are. Each run sets one source to 5 mV, which raises
|V_t| of that group, and the period is measured over the last five whole periods
between 10 and 20 us with katro_trim.period, as benches.macro does. A group of
N units shares one source, so its σ is σ_unit/√N. The six largest contributors
were also run at −5 mV and take the central difference. Their one-sided slopes
differ by up to 20% between the two signs (xnfa −0.60 and −0.74 ns/mV), so T is
not linear in them over ±5 mV, and the clamp devices, whose σ is 12 to 46 mV, are
extrapolated well past the shift.

σ(V_t) follows Pelgrom's law, σ = A_Vt·k/√(W·L). The kit scales the nfet's
threshold mismatch by a narrow and short-channel factor k (1.27 for the 1 x 2 um
DAC unit, 2.36 for 1 x 0.15 um, 3.60 for 0.5 x 0.15 um), and the pfet's by none.
A_Vt was measured with the kit's own mismatch switch (MC_MM_SWITCH=1, seed 7) on
30 single devices of each of the 31 kinds and sizes in the ranked groups, as the
root mean square of σ·√(W·L)/k over the sizes.

.. list-table::
   :header-rows: 1

   * - Device
     - A_Vt measured (mV·um)
     - Kit's coefficient (mV·um)
   * - nfet_01v8
     - 3.48
     - 3.356
   * - pfet_01v8
     - 5.85
     - 5.856

The coefficients are for one device. The difference of a pair is √2 larger.

Ranking
-------

The table lists every group that was run, in order of its share of σ_T. The
groups are named by block and instance (dac_io is the 64 io units, bias_n1 is
xn1 of katro_bias_core). "one" marks a one-sided slope, "central" the central
difference.

.. list-table::
   :header-rows: 1
   :widths: 18 8 6 12 10 10 10 8

   * - Group
     - Difference
     - Units
     - W x L (um)
     - dT/dVt (ns/mV)
     - σ(V_t) unit (mV)
     - σ(V_t) group (mV)
     - σ_T (% of T)
   * - schmitt_xnfa
     - central
     - 1
     - 1 x 0.15
     - -0.6693
     - 21.165
     - 21.165
     - 1.459
   * - schmitt_xnfb
     - central
     - 1
     - 0.5 x 0.15
     - 0.2349
     - 45.784
     - 45.784
     - 1.107
   * - bias_n2
     - central
     - 1
     - 2 x 4
     - -7.7711
     - 1.357
     - 1.357
     - 1.086
   * - bias_n1
     - central
     - 1
     - 2 x 4
     - 7.7562
     - 1.357
     - 1.357
     - 1.083
   * - dac_io
     - central
     - 64
     - 1 x 2
     - -21.8965
     - 3.131
     - 0.391
     - 0.882
   * - schmitt_xng
     - central
     - 1
     - 4 x 0.15
     - -1.0669
     - 7.144
     - 7.144
     - 0.785
   * - bias_p1
     - one
     - 1
     - 8 x 4
     - -6.0953
     - 1.033
     - 1.033
     - 0.648
   * - dac_ifold
     - one
     - 48
     - 1 x 2
     - -12.8863
     - 3.131
     - 0.452
     - 0.600
   * - schmitt_xpb2
     - one
     - 1
     - 2 x 2
     - -1.9662
     - 2.922
     - 2.922
     - 0.592
   * - schmitt_xndr
     - one
     - 1
     - 2 x 0.15
     - 0.4878
     - 11.621
     - 11.621
     - 0.584
   * - schmitt_xnfr
     - one
     - 1
     - 2 x 0.15
     - 0.3950
     - 11.621
     - 11.621
     - 0.473
   * - schmitt_xndb
     - one
     - 1
     - 0.5 x 0.15
     - 0.0918
     - 45.784
     - 45.784
     - 0.433
   * - schmitt_xnda
     - one
     - 1
     - 1 x 0.15
     - 0.1826
     - 21.165
     - 21.165
     - 0.398
   * - dac_ref
     - one
     - 28
     - 1 x 2
     - -6.0473
     - 3.131
     - 0.592
     - 0.368
   * - dac_chg_base
     - one
     - 64
     - 1 x 2
     - 8.5928
     - 3.131
     - 0.391
     - 0.346
   * - dac_dis_base
     - one
     - 64
     - 1 x 2
     - 8.3994
     - 3.131
     - 0.391
     - 0.338
   * - bias_p3
     - one
     - 2
     - 8 x 4
     - 4.4921
     - 1.033
     - 0.731
     - 0.338
   * - schmitt_xpl1
     - one
     - 2
     - 2 x 2
     - 1.5486
     - 2.922
     - 2.066
     - 0.329
   * - dac_pout
     - one
     - 1
     - 40 x 2
     - 4.6431
     - 0.653
     - 0.653
     - 0.312
   * - dac_pdiode
     - one
     - 1
     - 40 x 2
     - -4.3121
     - 0.653
     - 0.653
     - 0.290
   * - vtoi_fold_out
     - one
     - 8
     - 8 x 4
     - -6.8192
     - 1.033
     - 0.365
     - 0.256
   * - dac_chg_bit5
     - one
     - 32
     - 1 x 2
     - 4.1470
     - 3.131
     - 0.553
     - 0.236
   * - dac_dis_bit5
     - one
     - 32
     - 1 x 2
     - 4.0318
     - 3.131
     - 0.553
     - 0.230
   * - dac_ib2
     - one
     - 24
     - 1 x 2
     - 2.9299
     - 3.131
     - 0.639
     - 0.193
   * - schmitt_xpb1
     - one
     - 1
     - 2 x 2
     - 0.6086
     - 2.922
     - 2.922
     - 0.183
   * - schmitt_xpr
     - one
     - 1
     - 2 x 2
     - -0.5737
     - 2.922
     - 2.922
     - 0.173
   * - schmitt_xpl2
     - one
     - 1
     - 4 x 1
     - 0.5127
     - 2.922
     - 2.922
     - 0.154
   * - dac_isink
     - one
     - 64
     - 1 x 2
     - 3.8036
     - 3.131
     - 0.391
     - 0.153
   * - vtoi_fold_diode
     - one
     - 2
     - 8 x 4
     - 1.6843
     - 1.033
     - 0.731
     - 0.127
   * - ramp_xpd
     - one
     - 1
     - 2 x 0.5
     - -0.2039
     - 5.845
     - 5.845
     - 0.123
   * - schmitt_xnh
     - one
     - 1
     - 8 x 0.15
     - 0.2511
     - 4.692
     - 4.692
     - 0.121
   * - dac_ii
     - one
     - 32
     - 1 x 2
     - 1.9119
     - 3.131
     - 0.553
     - 0.109
   * - ramp_xpc
     - one
     - 1
     - 2 x 0.5
     - 0.1635
     - 5.845
     - 5.845
     - 0.098
   * - bias_p2
     - one
     - 8
     - 8 x 4
     - 2.0961
     - 1.033
     - 0.365
     - 0.079
   * - dac_io_cas
     - one
     - 1
     - 7.46667 x 0.35
     - -0.2546
     - 2.575
     - 2.575
     - 0.068
   * - dac_ib1
     - one
     - 24
     - 1 x 2
     - -0.8490
     - 3.131
     - 0.639
     - 0.056
   * - dac_chg_cas
     - one
     - 1
     - 11.2 x 0.35
     - 0.1565
     - 2.065
     - 2.065
     - 0.033
   * - dac_dis_cas
     - one
     - 1
     - 11.2 x 0.35
     - 0.1327
     - 2.065
     - 2.065
     - 0.028
   * - ramp_xdum
     - one
     - 1
     - 1 x 0.5
     - 0.0271
     - 7.409
     - 7.409
     - 0.021
   * - dac_pcas_out
     - one
     - 1
     - 1 x 4
     - 0.0616
     - 2.922
     - 2.922
     - 0.019
   * - dac_ii_cas
     - one
     - 1
     - 3.73333 x 0.35
     - 0.0437
     - 3.840
     - 3.840
     - 0.017
   * - dac_ib2_cas
     - one
     - 1
     - 2.8 x 0.35
     - 0.0310
     - 4.590
     - 4.590
     - 0.015
   * - dac_pcas_diode
     - one
     - 1
     - 1 x 4
     - -0.0448
     - 2.922
     - 2.922
     - 0.013
   * - bias_n1u
     - one
     - 1
     - 36 x 0.75
     - 0.1812
     - 0.702
     - 0.702
     - 0.013
   * - dac_cas_ref
     - one
     - 6
     - 1 x 2
     - 0.0847
     - 3.131
     - 1.278
     - 0.011
   * - dac_ifold_cas
     - one
     - 1
     - 5.6 x 0.35
     - -0.0341
     - 3.027
     - 3.027
     - 0.011
   * - bias_n2u
     - one
     - 1
     - 36 x 0.75
     - -0.1426
     - 0.702
     - 0.702
     - 0.010
   * - schmitt_xnci
     - one
     - 1
     - 0.42 x 2
     - -0.0144
     - 6.415
     - 6.415
     - 0.010
   * - vtoi_xcg
     - one
     - 1
     - 8 x 1
     - 0.0431
     - 2.066
     - 2.066
     - 0.009
   * - ramp_xnd
     - one
     - 1
     - 1 x 0.5
     - 0.0115
     - 7.409
     - 7.409
     - 0.009
   * - ramp_xcas
     - one
     - 1
     - 2 x 1
     - 0.0200
     - 2.902
     - 2.902
     - 0.006
   * - dac_dis_sw_base
     - one
     - 1
     - 4 x 0.5
     - -0.0185
     - 2.904
     - 2.904
     - 0.006
   * - dac_pout_u
     - one
     - 1
     - 100 x 0.5
     - 0.0642
     - 0.827
     - 0.827
     - 0.005
   * - schmitt_xnpv
     - one
     - 1
     - 1 x 0.5
     - 0.0070
     - 7.409
     - 7.409
     - 0.005
   * - bias_p3u
     - one
     - 1
     - 60 x 0.75
     - 0.0536
     - 0.871
     - 0.871
     - 0.005
   * - dac_ib1_cas
     - one
     - 1
     - 2.8 x 0.35
     - -0.0092
     - 4.590
     - 4.590
     - 0.004
   * - dac_pdiode_u
     - one
     - 1
     - 100 x 0.5
     - -0.0481
     - 0.827
     - 0.827
     - 0.004
   * - schmitt_xnpa
     - one
     - 1
     - 1 x 0.5
     - 0.0051
     - 7.409
     - 7.409
     - 0.004
   * - dac_dis_sw_bit5
     - one
     - 1
     - 2 x 0.5
     - 0.0071
     - 4.471
     - 4.471
     - 0.003
   * - bias_p1u
     - one
     - 1
     - 20 x 0.5
     - -0.0159
     - 1.848
     - 1.848
     - 0.003
   * - dac_chg_sw_base
     - one
     - 1
     - 4 x 0.5
     - 0.0074
     - 2.904
     - 2.904
     - 0.002
   * - bias_p2u
     - one
     - 1
     - 80 x 0.5
     - 0.0219
     - 0.924
     - 0.924
     - 0.002
   * - ramp_xnc
     - one
     - 1
     - 1 x 0.5
     - 0.0023
     - 7.409
     - 7.409
     - 0.002
   * - dac_chg_sw_bit5
     - one
     - 1
     - 2 x 0.5
     - 0.0025
     - 4.471
     - 4.471
     - 0.001
   * - dac_ncas
     - one
     - 2
     - 0.42 x 15
     - -0.0068
     - 2.155
     - 1.524
     - 0.001
   * - vtoi_xn
     - one
     - 1
     - 40 x 0.5
     - 0.0038
     - 0.848
     - 0.848
     - 0.000

The sum is σ_T = 3.21% of T (31.2 ns). By block it is 2.33% for the Schmitt
trigger, of which 2.21% comes from the nmos clamp and gain devices (xnfa, xnfb,
xng, xndr, xnfr, xndb, xnda, xnh), 1.70% for the bias, of which 1.53% is the
n1 and n2 pair, 1.37% for the DAC, 0.29% for the V-to-I and 0.16% for the ramp.

Before the sink was added, the 30 mismatch samples at ss gave a σ of 3.7% for
the mid-code frequency (the design review, finding T5), against a budget of
2.5%. The spread after the sink has not been measured, so the sum is compared
with the earlier figure only. The sum leaves out the resistors and the timing
capacitor. By the kit's coefficients these add little. R (23 segments) varies by
0.16% and C by 0.02%, and xrdiode and xrout (0.49% each at their 50 mV drop) act
as 0.25 mV gate shifts on pdiode and pout, 0.11% and 0.12% of T, which raise
the sum by less than 0.01%.

The ranking moves the blame from the V-to-I's gate-source step, which the sink
has cut, to the clamp at ix and b. The clamp devices are minimum-length devices
of 0.075 to 1.2 um², and their thresholds vary by 4.7 to 46 mV. The bias pair
enters through the bias level, since T moves by 7.8 ns (0.8%) for each millivolt
between xn1 and xn2.

Cutting the top three
---------------------

Each figure below scales the group's σ by the new area with the same slope, so it
holds only while the operating point and ∂T/∂V_t stay as they are. Larger clamp
devices add gate charge at ix and b and slow the loop, whose delay is already
over its budget, so any resize must be checked against t_d and ∂T/∂V_t again.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Share now (% of T)
     - Change
     - Share after (% of T)
     - σ_T after (% of T)
   * - xnfa (clamp follower on ix)
     - 1.46
     - 4 x 0.6 um in place of 1 x 0.15 um, same W/L, with xnfr scaled alike so the clamp
       keeps its level
     - 0.18
     - 2.87
   * - xnfb (clamp follower on b)
     - 1.11
     - 2 x 0.6 um in place of 0.5 x 0.15 um, same W/L, with xndb alike
     - 0.10
     - 3.02
   * - bias n1 and n2 (pair)
     - 1.09 and 1.08
     - 4 x 8 um in place of 2 x 4 um for both lower halves. A ratio k of 16 in place of 8
       cuts their share by ln 8 / ln 16 instead, to 0.81 each (σ_T 3.05%)
     - 0.50 and 0.51
     - 2.91

All three changes together give σ_T = 2.27%. Scaling every nmos of the clamp and
the gain stages by four in W and L as well leaves 0.28% for them and σ_T =
1.91%, with the io units (0.88%), bias p1 (0.65%), the ifold units (0.60%) and
xpb2 (0.59%) then largest. Moving the bias level out of the signal path, so that
t_d and ΔV_gs/I_chg no longer follow it, would remove the bias rows in place of
the pair's resize, which by the same arithmetic gives σ_T = 2.73%.

Runs
----

Every figure comes from the schematic (transistors with estimated wire loads), at
ss, 1.4 V, 0 C, res and cap high, code 32, in these runs on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Time
   * - Pelgrom coefficients
     - ``signoff sim benches/sensitivity.toml pelgrom --corner ss --samples 0``
     - 16:03, and again at 17:04 with the committed script, same figures
   * - +5 mV shift of 66 groups
     - ``SENSITIVITY_SIGNS=+ signoff sim benches/sensitivity.toml sensitivity --corner ss --samples 0``
     - 16:07 to 16:50
   * - ±5 mV shift of the top six
     - the same with ``SENSITIVITY_SIGNS=+-`` and ``SENSITIVITY_GROUPS`` naming them
     - 16:52 to 17:02
   * - Ranking
     - ``python3 benches/sensitivity.py rank`` on the three results
     - 17:03

``make sensitivity`` runs the first two with both signs for every group, about
80 minutes at two runs at a time, and prints the ranking.

Not run: the −5 mV shift of all but the top six groups, the charge and
discharge bits 0 to 4 (switched off at code 32, so their thresholds cannot reach
T), the start-up devices of the bias (off once it runs), the Schmitt trigger's
inverters, the resistors and the capacitor (estimated above), the extracted
layout, and a new 30-sample mismatch run after the sink.
