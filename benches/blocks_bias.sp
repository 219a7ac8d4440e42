* blocks_bias: the bias block from en rising, and the filter's preset from vmid, for the loop model
* at the corner (template for tools/rbench/blocks_meas.cpp, measure_bias; rbench fills the
* double-braced fields).
* The bias block with its receivers as in spice/pll.sp: ibias_cp into the pump (its enable low, as
* in the BIAS state), ibias_dd into the duty detector (its clocks still), ibias_vco into a stand-in
* of the VCO's bias input (a 4-fin PMOS diode with the 1 pF bias filter bypassed onto it, as while
* `byp` is high), vlo and vhi on the window comparators (clock still, low), vmid on the loop
* filter's preset switches (the real lpf). A 0 V source in series with each ibias line reads its
* current. en and preset come from the logic through 1 kOhm with 20 ps edges: en rises at 2 ns,
* preset at {{t_preset}} s (once the bias has settled) with C1's node and vctrl at 0 V, falls 200 ns
* later; a PMOS switch then pulls C1's node towards vdd through 200 Ohm for 80 ns, and preset rises
* again at {{t_preset}} + 300 ns (C1 from near vdd). The block starts from off: the operating point
* with en low.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tpre={{t_preset}}

* the bias block alone on Vdd; the receivers, logic drivers and loads on Vrx
Vdd vdd 0 {vdd}
Vrx vrx 0 {vdd}
Vens ens 0 PWL(0 0 2n 0 2.02n {vdd})
Ren ens en 1k
Cx_en en 0 {cwx*cfac}
Xb en ibcp ibvco ibdd vmid vlo vhi vdd 0 bias
Cx_ibcp ibcp 0 {cwx*cfac}
Cx_ibvco ibvco 0 {cwx*cfac}
Cx_ibdd ibdd 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_vlo vlo 0 {cwx*cfac}
Cx_vhi vhi 0 {cwx*cfac}
* ammeters: i(vmcp) is the current that the bias block sinks from the pump (positive)
Vmcp rcp ibcp 0
Vmvco rvco ibvco 0
Vmdd rdd ibdd 0

* the pump, disabled (cp_en low, up/dn low as the PFD holds them with its enable low), code 15
Vlow lows 0 0
Rlow lows lo0 1k
Rhi1 vrx hi1 1k
Xcp lo0 hi1 lo0 hi1 hi1 hi1 hi1 hi1 lo0 rcp vctrl vrx 0 cp
* the duty detector, clocks still
Xdd lo0 lo0 lo0 rdd ddec vrx 0 dutydet
Cx_dec ddec 0 {cwx*cfac}
* the VCO's bias input (stand-in): diode, and the filter capacitor to vdd bypassed onto it
Nvd rvco rvco vrx vrx pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Cvf rvco vrx {1p*cfac}
* the window comparators on vlo and vhi (clock low), vctrl from the filter
Xvw vctrl vlo vhi lo0 wlo whi vrx 0 vwin
Cx_wlo wlo 0 {cwx*cfac}
Cx_whi whi 0 {cwx*cfac}
* the loop filter and its preset
Vpre pres 0 PWL(0 0 {tpre} 0 {tpre+20p} {vdd} {tpre+200n} {vdd} {tpre+200.02n} 0 {tpre+300n} 0
+ {tpre+300.02n} {vdd})
Rpre pres preset 1k
Cx_pre preset 0 {cwx*cfac}
Xlpf vctrl vmid preset vrx 0 lpf
Cx_vctrl vctrl 0 {cwx*cfac}
Vpu pus 0 PWL(0 {vdd} {tpre+210n} {vdd} {tpre+210.2n} 0 {tpre+290n} 0 {tpre+290.2n} {vdd})
Npu nc1u pus vrx vrx pmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Rpu nc1u xlpf.nc1 200

.ic v(vctrl)=0 v(xlpf.nc1)=0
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
.save v(en) v(preset) v(vmid) v(vlo) v(vhi) v(vctrl) v(xlpf.nc1) i(vmcp) i(vmvco) i(vmdd) i(vdd)
.tran 0.1n {{tstop}} 0 0.5n
.end
