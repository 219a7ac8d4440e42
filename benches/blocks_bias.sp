* blocks_bias: the bias block from en rising, and the filter's preset from vmid, for the loop model
* at the corner (template for tools/rbench/blocks_meas.cpp, measure_bias; rbench fills the
* double-braced fields).
* The bias block with its receivers as in spice/pll.sp: ibias_cp into the pump (its enable low, as
* in the BIAS state), ibias_dd into the duty detector (its clocks still), ibias_vco into a stand-in
* of the VCO's bias input (a 4-fin PMOS diode with the 1 pF bias filter bypassed onto it, as while
* `byp` is high), vlo and vhi on the window comparators (clock still, low), vmid on the loop
* filter's preset switches (the real lpf). A 0 V source in series with each ibias line reads its
* current. en and preset come from the logic through 1 kOhm with 20 ps edges: en rises at 2 ns,
* preset at {{t_preset}} s, once the bias has settled. C1's node and vctrl start at {{c1_ic}} V;
* every other node starts at 0 V with the supplies on (uic: the block starts from off).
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
Vpre pres 0 PWL(0 0 {tpre} 0 {tpre+20p} {vdd})
Rpre pres preset 1k
Cx_pre preset 0 {cwx*cfac}
Xlpf vctrl vmid preset vrx 0 lpf
Cx_vctrl vctrl 0 {cwx*cfac}

.ic v(vctrl)={{c1_ic}} v(xlpf.nc1)={{c1_ic}}
* gear: en (1 kOhm, 1 fF) is a stiff node; with trap it rang and the run stopped at the start-up
.options method=gear klu
.save v(en) v(preset) v(vmid) v(vlo) v(vhi) v(vctrl) v(xlpf.nc1) i(vmcp) i(vmvco) i(vmdd) i(vdd)
.tran 0.1n {{tstop}} 0 0.5n
.end
