* rannoch-clock oscillator bias-settling deck (review L3): the vco with the bias block, vctrl through the
* filter's network, ckp loaded by div2 (its output by a clock inverter like fbdiv's), ckn by an
* inverter of div2's input size; at one band and vctrl, byp falls after the start-up and the run goes
* on with the filtered bias relaxing. Template for build/bin/rbench (tools/rbench/vco_table.cpp,
* measure_vco_bias_settling), which fills the double-braced fields. outbuf is left out: it loads the
* vco only through its output drivers, and what settles here is the filtered bias node pg.
*
* The start is the osc bench's (benches/osc.sp): bias block on, the vco's en rising through its
* driver, byp high while the replica slews pg; no .ic and no rshunt.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vdl vdl 0 PWL(0 0 1n {vdd})

* logic drivers: a source with real edges through 1 kOhm
Ven ens 0 PWL({{en_pwl}})
Ren ens en 1k
Venb enbs 0 {vdd}
Renb enbs enbias 1k
Vbyp byps 0 PWL({{byp_pwl}})
Rbyp byps byp 1k
Vb0 b0s 0 PWL({{b0_pwl}})
Rb0 b0s b0 1k
Vb1 b1s 0 PWL({{b1_pwl}})
Rb1 b1s b1 1k
Vb2 b2s 0 PWL({{b2_pwl}})
Rb2 b2s b2 1k
Vb3 b3s 0 PWL({{b3_pwl}})
Rb3 b3s b3 1k
Vpre pres 0 0
Rpre pres preset 1k

* vctrl: the pump's stand-in, into the filter's network
Vc vcs 0 PWL({{vc_pwl}})
Rc vcs vctrl 100
Xlpf vctrl vmid preset vdb 0 lpf

* bias block: ibias_vco to the vco; ibias_cp and ibias_dd into PMOS diodes as in their blocks
Xbias enbias ibcp ibias ibdd vmid vlo vhi vdb 0 bias
Ncp ibcp ibcp vdb vdb pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndd ibdd ibdd vdb vdb pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07

Xvco vctrl b0 b1 b2 b3 ibias en byp ckp ckn vdd 0 vco

* loads: div2 on ckp (its output into a clock inverter like fbdiv's), outbuf on ckp and ckn
Xdiv ckp ck2 vdl 0 div2
Nf1 ck2b ck2 vdl vdl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nf2 ck2b ck2 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nn1 cknb ckn vdl vdl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nn2 cknb ckn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08

* crossing wires on every net between blocks
Cx_ckp ckp 0 {cwx*cfac}
Cx_ckn ckn 0 {cwx*cfac}
Cx_ck2 ck2 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_ibias ibias 0 {cwx*cfac}
Cx_en en 0 {cwx*cfac}
Cx_enb enbias 0 {cwx*cfac}
Cx_byp byp 0 {cwx*cfac}
Cx_b0 b0 0 {cwx*cfac}
Cx_b1 b1 0 {cwx*cfac}
Cx_b2 b2 0 {cwx*cfac}
Cx_b3 b3 0 {cwx*cfac}

.options method=trap klu
.save v(ckp) v(vctrl) i(vdd) v(xvco.pg) v(xvco.pk) {{save_extra}}
{{nodeset}}
.tran 1p {{tstop}} 0 {{tmax}}
.end
