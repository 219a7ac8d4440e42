* bias_dev: design-time deck for the bias block (schematic, one corner a run).
* Run: build/bin/rbench dev benches/bias_dev.sp CORNER RUNDIR bias cp dutydet lpf vwin -- seed=N
* (seed=0: no mismatch; seed N: every transistor's delvtrand for seed N.)
* The block starts from off (the operating point with en low); en comes from the logic through 1 kOhm
* (20 ps edge) and rises at 10 ns. Its outputs go where spice/pll.sp sends them: ibias_cp into the
* pump (disabled, code 15), ibias_dd into the duty detector (clocks still), ibias_vco into a stand-in
* of the VCO's bias input (a 4-fin PMOS diode, l = 40 nm, with the 1 pF filter capacitor bypassed
* onto it as while `byp` is high); vlo and vhi on the window comparators (clock still) through 0 V
* ammeters that read their gate leakage; vmid on the filter's preset switches (the real lpf):
* preset rises at 300 ns with C1 at 0 V, falls at 500 ns, and C1 is then pulled to vdd and
* preset on again at 600 ns (the two directions).
* Prints: the current drawn with en low (0..10 ns) from the block's supply and into each output;
* each output current once settled and its ratio to the reference branch's current (the current in
* R1: v(s2)/R1); vmid, vlo, vhi against vdd/2, 0.25 V and vdd - 0.25 V; the start-up node x; the
* gate leakage into vlo and vhi and its share of the divider's current; the time from en to every
* output within 1 % of its value at 290 ns; the preset's settling to 1 mV of vmid in each direction;
* the block's supply power. bias_fail counts: a current outside 5 uA +-25 %, a start-up that fails,
* a settling later than 250 ns, and a preset not settled to 1 mV.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* Backward Euler (gear, maxord=1): with trap or second-order gear, ngspice stopped now and then at
* en's or preset's edge ("timestep too small", trouble with node en or the enable inverter's output),
* at one corner or seed or another, with steps of 0.1 to 0.5 ns and even with en held by its source;
* those runs went through with the kit's gate tunnelling switched off (igcmod, igbmod), so Newton
* stalls on the gate-current model there. Backward Euler went through every such case (tt seeds
* 4 and 6 among them) and moved the settling figures by about 1 % against second-order gear at
* 0.1 ns steps. reltol 1e-4 and itl1 1000: the operating point of seed 8 at tt needed more
* iterations than 100. rshunt: 1 GOhm from every node to ground gives the off pump, duty detector
* and divider a DC path at -40 C (without it ngspice found no operating point at ff).
.options method=gear maxord=1 klu rshunt=1e9 reltol=1e-4 itl1=1000
.csparam vddv={vdd}
.csparam r1v={13.8e3*rfac}

Vdd vdd 0 {vdd}
Vrx vrx 0 {vdd}
Vens ens 0 PWL(0 0 10n 0 10.02n {vdd})
Ren ens en 1k
Cx_en en 0 {cwx*cfac}
Xb en ibcp ibvco ibdd vmid vlo vhi vdd 0 bias
Cx_ibcp ibcp 0 {cwx*cfac}
Cx_ibvco ibvco 0 {cwx*cfac}
Cx_ibdd ibdd 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_vlo vlo 0 {cwx*cfac}
Cx_vhi vhi 0 {cwx*cfac}
Vmcp rcp ibcp 0
Vmvco rvco ibvco 0
Vmdd rdd ibdd 0
Vmlo vlo rlo 0
Vmhi vhi rhi 0
* the pump, disabled (cp_en low, up/dn low), code 15
Vlow lows 0 0
Rlow lows lo0 1k
Rhi1 vrx hi1 1k
Xcp lo0 hi1 lo0 hi1 hi1 hi1 hi1 hi1 lo0 rcp vctrl vrx 0 cp
* the duty detector, clocks still
Xdd lo0 lo0 lo0 rdd ddec vrx 0 dutydet
Cx_dec ddec 0 {cwx*cfac}
* the VCO's bias input (stand-in)
Nvd rvco rvco vrx vrx pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Cvf rvco vrx {1p*cfac}
* the window comparators, clock low
Xvw vctrl rlo rhi lo0 wlo whi vrx 0 vwin
Cx_wlo wlo 0 {cwx*cfac}
Cx_whi whi 0 {cwx*cfac}
* the loop filter and its preset; C1 is pulled to vdd between the two presets (a 200 Ohm pull-up
* switched by a PMOS from the logic)
Vpre pres 0 PWL(0 0 300n 0 300.02n {vdd} 500n {vdd} 500.02n 0 600n 0 600.02n {vdd})
Rpre pres preset 1k
Cx_pre preset 0 {cwx*cfac}
Xlpf vctrl vmid preset vrx 0 lpf
Cx_vctrl vctrl 0 {cwx*cfac}
Vpu pus 0 PWL(0 {vdd} 510n {vdd} 510.02n 0 590n 0 590.02n {vdd})
Npu nc1u pus vrx vrx pmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Rpu nc1u xlpf.nc1 200
.ic v(vctrl)=0 v(xlpf.nc1)=0
.save v(en) v(preset) v(vmid) v(vlo) v(vhi) v(vctrl) v(xlpf.nc1) v(xb.s2) v(xb.x) i(vmcp) i(vmvco) i(vmdd)
+ i(vmlo) i(vmhi) i(vdd)
.tran 0.1n 800n 0 0.5n

.control
{{alters}}
run
let fail = 0
* en low: leakage
meas tran ioff avg i(vdd) from=2n to=9n
meas tran ioffcp avg i(vmcp) from=2n to=9n
meas tran ioffvco avg i(vmvco) from=2n to=9n
meas tran ioffdd avg i(vmdd) from=2n to=9n
* settled values, before the preset
meas tran icp avg i(vmcp) from=270n to=290n
meas tran ivco avg i(vmvco) from=270n to=290n
meas tran idd avg i(vmdd) from=270n to=290n
meas tran vs2 avg v(xb.s2) from=270n to=290n
meas tran vmid_v avg v(vmid) from=270n to=290n
meas tran vlo_v avg v(vlo) from=270n to=290n
meas tran vhi_v avg v(vhi) from=270n to=290n
meas tran vx avg v(xb.x) from=270n to=290n
meas tran ilo avg i(vmlo) from=270n to=290n
meas tran ihi avg i(vmhi) from=270n to=290n
meas tran ivdd avg i(vdd) from=270n to=290n
let iref = vs2/r1v
let a = ioff*(-1e9)
echo "ioff_na = $&a"
let a = ioffcp*1e9
echo "ioff_cp_na = $&a"
let a = ioffvco*1e9
echo "ioff_vco_na = $&a"
let a = ioffdd*1e9
echo "ioff_dd_na = $&a"
let a = iref*1e6
echo "iref_ua = $&a"
let a = icp*1e6
echo "ibias_cp_ua = $&a"
let a = ivco*1e6
echo "ibias_vco_ua = $&a"
let a = idd*1e6
echo "ibias_dd_ua = $&a"
let a = 100*(icp/iref - 1)
echo "cp_vs_ref_pct = $&a"
let a = 100*(ivco/iref - 1)
echo "vco_vs_ref_pct = $&a"
let a = 100*(idd/iref - 1)
echo "dd_vs_ref_pct = $&a"
let a = 100*(icp/ivco - 1)
echo "cp_vs_vco_pct = $&a"
echo "vmid_v = $&vmid_v"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
let a = 1e3*(vmid_v - vddv/2)
echo "vmid_err_mv = $&a"
let a = 1e3*(vlo_v - 0.25)
echo "vlo_vs_250mv_mv = $&a"
let a = 1e3*(vhi_v - (vddv - 0.25))
echo "vhi_vs_vdd_less_250mv_mv = $&a"
echo "x_v = $&vx"
* less the 1 GOhm shunt's own current (rshunt)
let a = (ilo - vlo_v/1e9)*1e12
echo "leak_vlo_pa = $&a"
let a = (ihi - vhi_v/1e9)*1e12
echo "leak_vhi_pa = $&a"
let a = -ivdd*vddv*1e6
echo "power_uw = $&a"
* start-up: the currents rise from 0 and the voltages fall from vdd (the divider is off while en
* is low): the last crossing of 99 % or 101 % of the settled value, from en's 50 % point
let vh = vddv/2
meas tran ten when v(en)=$&vh rise=1
let t1 = 0
let k = 0
let lo1 = 0
let hi1 = 0
let tlast = 0
let lo1 = 0.99*icp
let hi1 = 1.01*icp
meas tran ta when i(vmcp)=$&lo1 rise=last from=10n to=290n
let tlast = ta
let lo1 = 0.99*ivco
meas tran tb when i(vmvco)=$&lo1 rise=last from=10n to=290n
if tb > tlast
  let tlast = tb
end
let lo1 = 0.99*idd
meas tran tc when i(vmdd)=$&lo1 rise=last from=10n to=290n
if tc > tlast
  let tlast = tc
end
let lo1 = 1.01*vmid_v
meas tran td when v(vmid)=$&lo1 fall=last from=10n to=290n
if td > tlast
  let tlast = td
end
let lo1 = 1.01*vlo_v
meas tran te when v(vlo)=$&lo1 fall=last from=10n to=290n
if te > tlast
  let tlast = te
end
let lo1 = 1.01*vhi_v
meas tran tf when v(vhi)=$&lo1 fall=last from=10n to=290n
if tf > tlast
  let tlast = tf
end
let a = (tlast - ten)*1e9
echo "start_to_1pct_ns = $&a"
if tlast - ten > 250n
  let fail = fail + 1
end
* preset: C1's node to 1 mV of vmid, up from 0 V and down from vdd
let lo1 = vmid_v - 1e-3
let hi1 = vmid_v + 1e-3
meas tran tpu when v(xlpf.nc1)=$&lo1 rise=1 from=300n to=500n
meas tran tpd when v(xlpf.nc1)=$&hi1 fall=1 from=600n to=800n
meas tran c1a avg v(xlpf.nc1) from=480n to=500n
meas tran c1b avg v(xlpf.nc1) from=780n to=800n
meas tran c1pk max v(xlpf.nc1) from=580n to=600n
let a = (tpu - 300n)*1e9
echo "preset_up_ns = $&a"
let a = (tpd - 600n)*1e9
echo "preset_down_ns = $&a"
let a = 1e3*(c1a - vmid_v)
echo "preset_up_end_mv = $&a"
let a = 1e3*(c1b - vmid_v)
echo "preset_down_end_mv = $&a"
echo "c1_before_down_v = $&c1pk"
if abs(c1a - vmid_v) > 1e-3
  let fail = fail + 1
end
if abs(c1b - vmid_v) > 1e-3
  let fail = fail + 1
end
* 5 uA +-25 %
if icp < 3.75e-6
  let fail = fail + 1
end
if icp > 6.25e-6
  let fail = fail + 1
end
if ivco < 3.75e-6
  let fail = fail + 1
end
if ivco > 6.25e-6
  let fail = fail + 1
end
if idd < 3.75e-6
  let fail = fail + 1
end
if idd > 6.25e-6
  let fail = fail + 1
end
echo "bias_fail = $&fail"
.endc
.end
