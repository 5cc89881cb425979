katro_dac testbench, fed by the real bias
.include netlist/katro_bias.spice
.include netlist/katro_dac.spice

.param code=32
.param rtrim=10k

vdd vdd 0 {vdd}
vbsup vdd vddb 0
xbias vddb 0 iref katro_bias
xdac vdd 0 iref t0 t1 t2 t3 t4 t5 ichg idis io ii ifold ib1 ib2 isink katro_dac

* trim code through a real source impedance
vt0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rt0 c0 t0 {rtrim}
rt1 c1 t1 {rtrim}
rt2 c2 t2 {rtrim}
rt3 c3 t3 {rtrim}
rt4 c4 t4 {rtrim}
rt5 c5 t5 {rtrim}

* outputs held where the core keeps them
vmchg ichg lchg 0
vlchg lchg 0 0.8
vmdis ldis idis 0
vldis ldis 0 0.6
vmio lio io 0
vlio lio 0 0.6
vmii lii ii 0
vlii lii 0 0.6
vmfold lfold ifold 0
vlfold lfold 0 0.6
vmsink lsink isink 0
vlsink lsink 0 0.3
vmib1 lib1 ib1 0
vlib1 lib1 0 0.6
vmib2 lib2 ib2 0
vlib2 lib2 0 0.6

.control
op
let ichg_ua = i(vmchg)*1e6
let idis_ua = i(vmdis)*1e6
let io_ua = i(vmio)*1e6
let ii_ua = i(vmii)*1e6
let ifold_ua = i(vmfold)*1e6
let isink_ua = i(vmsink)*1e6
let ib1_ua = i(vmib1)*1e6
let ib2_ua = i(vmib2)*1e6
let chg_over_io = ichg_ua/io_ua
let dis_over_io = idis_ua/io_ua
let freq_ratio = 2/(io_ua/ichg_ua + io_ua/idis_ua)
let ibias_sup_ua = i(vbsup)*1e6
let idac_sup_ua = -i(vdd)*1e6 - ibias_sup_ua
let iref_v = v(iref)
echo "ichg_ua = $&ichg_ua"
echo "idis_ua = $&idis_ua"
echo "io_ua = $&io_ua"
echo "ii_ua = $&ii_ua"
echo "ifold_ua = $&ifold_ua"
echo "isink_ua = $&isink_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "chg_over_io = $&chg_over_io"
echo "dis_over_io = $&dis_over_io"
echo "freq_ratio = $&freq_ratio"
echo "ibias_sup_ua = $&ibias_sup_ua"
echo "idac_sup_ua = $&idac_sup_ua"
echo "viref = $&iref_v"

* every code, bounded by count
setplot const
let chg = vector(64)
let dis = vector(64)
let fixed = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  let chg[k] = i(vmchg)
  let dis[k] = i(vmdis)
  let fixed[k] = i(vmio)
  let k = k + 1
end
let ichg0_ua = chg[0]*1e6
let ichg63_ua = chg[63]*1e6
let idis0_ua = dis[0]*1e6
let idis63_ua = dis[63]*1e6
let io0_ua = fixed[0]*1e6
let io63_ua = fixed[63]*1e6
let step_max_pct = 0
let step_min_pct = 100
let k = 0
while k < 63
  let stepc = 100*(chg[k+1] - chg[k])/chg[k]
  let stepd = 100*(dis[k+1] - dis[k])/dis[k]
  if stepc > step_max_pct
    let step_max_pct = stepc
  end
  if stepd > step_max_pct
    let step_max_pct = stepd
  end
  if stepc < step_min_pct
    let step_min_pct = stepc
  end
  if stepd < step_min_pct
    let step_min_pct = stepd
  end
  let k = k + 1
end
let span = chg[63]/chg[0]
echo "ichg0_ua = $&ichg0_ua"
echo "ichg63_ua = $&ichg63_ua"
echo "idis0_ua = $&idis0_ua"
echo "idis63_ua = $&idis63_ua"
echo "io0_ua = $&io0_ua"
echo "io63_ua = $&io63_ua"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "span_63_0 = $&span"
.endc
.end
