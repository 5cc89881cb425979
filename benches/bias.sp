katro_bias start-up with the trim dac as its load
.include netlist/katro_bias.spice
.include netlist/katro_dac.spice

.param code=32
.param rtrim=10k
.param ramp=10u
.csparam vfinal={vdd}
.csparam ramp={ramp}

* supply ramp from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbsup vdd vddb 0
xbias vddb 0 biasout katro_bias
vmref biasout iref 0
xdac vdd 0 iref t0 t1 t2 t3 t4 t5 ichg idis io ii ifold ib1 ib2 isink katro_dac

* trim pins follow the supply through 10 kohm
et0 c0 0 vdd 0 {floor(code/1) - 2*floor(code/2)}
et1 c1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
et2 c2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
et3 c3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
et4 c4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
et5 c5 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
rt0 c0 t0 {rtrim}
rt1 c1 t1 {rtrim}
rt2 c2 t2 {rtrim}
rt3 c3 t3 {rtrim}
rt4 c4 t4 {rtrim}
rt5 c5 t5 {rtrim}

* core-side loads rise with the supply: the ramp keeps ichg near 0.8 v, the sinks sit near 0.6 v
vmchg ichg lchg 0
elchg lchg 0 vdd 0 {0.8/vdd}
eldis idis 0 vdd 0 {0.6/vdd}
elio io 0 vdd 0 {0.6/vdd}
elii ii 0 vdd 0 {0.6/vdd}
elfold ifold 0 vdd 0 {0.6/vdd}
elsink isink 0 vdd 0 {0.3/vdd}
elib1 ib1 0 vdd 0 {0.6/vdd}
elib2 ib2 0 vdd 0 {0.6/vdd}

.save i(vmref) i(vmchg) i(vbsup)

.control
option klu
tran 1n 30u 0 10n uic

* t0 from the ramp equation, not from a crossing
let t0 = ramp*1.4/vfinal
meas tran ireffin find i(vmref) at=29.5u
meas tran ichgfin find i(vmchg) at=29.5u
let ibias_ua = ireffin*1e6
let ichg_ua = ichgfin*1e6

* last time outside 2 %
let dref = abs(i(vmref)/ireffin - 1)
let dchg = abs(i(vmchg)/ichgfin - 1)
* a bias that never starts leaves no last crossing, and a failed meas keeps the value
* set here, the run's end, so that start_us fails the row rather than voiding the run
let tref = 30e-6
let tchg = 30e-6
meas tran tref when dref=0.02 cross=last
meas tran tchg when dchg=0.02 cross=last
let iref_start_us = (tref - t0)*1e6
let ichg_start_us = (tchg - t0)*1e6

* the later of the two, so the load's gate line is counted
let start_us = iref_start_us
if ichg_start_us > iref_start_us
  let start_us = ichg_start_us
end
meas tran isupfin find i(vbsup) at=29.5u
let ibias_sup_ua = isupfin*1e6
echo "start_us = $&start_us"
echo "iref_start_us = $&iref_start_us"
echo "ichg_start_us = $&ichg_start_us"
echo "ibias_ua = $&ibias_ua"
echo "ichg_ua = $&ichg_ua"
echo "ibias_sup_ua = $&ibias_sup_ua"

* supply sensitivity, a dc sweep after the start-up run
* iref_dc_ua must agree with ibias_ua, which shows that the sweep holds the running state
dc vdd 1.4 1.98 0.02
let iswept = i(vmref)
let irlow = iswept[0]
let irhigh = iswept[length(iswept) - 1]
meas dc irmid find i(vmref) at=1.8
let iref_supply_pct = (irhigh - irlow)/irmid*100
let iref_spread_pct = (vecmax(iswept) - vecmin(iswept))/irmid*100
let iref_dc_ua = irmid*1e6
echo "iref_supply_pct = $&iref_supply_pct"
echo "iref_spread_pct = $&iref_spread_pct"
echo "iref_dc_ua = $&iref_dc_ua"
.endc
.end
