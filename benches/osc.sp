* rannoch-clock oscillator bench: vco with the bias block (its ibias_vco), loaded by div2 on ckp and
* outbuf on ckp and ckn, vctrl fed through the filter's network (lpf, preset low, its vmid from the
* bias block). Template for build/bin/rbench osc (tools/rbench/vco_table.cpp), which fills the
* double-braced fields: the stimulus of each pin as a PWL list, the stop time, the largest step.
*
* The run starts as the chip does: en low (ring supply grounded, every ring node held low), then en
* rises through its driver. In the chip one enable starts the bias block and the vco together; here
* the bias block is on from the start (its operating point is found with its en high), so that the
* run does not simulate the bias block's own start-up of about 10 ns (the state reached is the
* same; the bias block's start-up is its own bench's). byp is high while the bias block starts and the filtered bias slews (and
* through the sweep: pg is the replica's voltage, as in the band search). No .ic and no rshunt: the
* operating point is the vco's own with en low and its supply on. The loads are powered up from 0 V
* over the first ns (Vdl ramps): div2's dynamic stage and outbuf's flip-flops have no operating
* point of their own at -40 C (ngspice's gmin and source stepping fail on them).
* The sweep then steps vctrl over the control window and, at each level, every band code.
*
* Supplies: Vdd feeds the vco alone (its current is the vco's); Vdb the bias block and the filter's
* switches; Vdl the loads.
* Logic-driven pins (en, byp, band, preset, oe, trim) come from sources with 20 ps edges through 1 kOhm.
* vctrl comes from a source through 100 Ohm into the lpf's vctrl node, standing in for the pump.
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
Voe oes 0 0
Roe oes oe 1k
Vtlo tlos 0 0
Vthi this 0 {vdd}
Rt0 tlos t0 1k
Rt1 tlos t1 1k
Rt2 tlos t2 1k
Rt3 tlos t3 1k
Rt4 tlos t4 1k
Rt5 this t5 1k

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
Xob ckp ckn t0 t1 t2 t3 t4 t5 oe clk_out vdl 0 outbuf
Cload clk_out 0 {20f*cfac}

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
Cx_clk clk_out 0 {cwx*cfac}

.options method=trap klu
.save v(ckp) v(vctrl) i(vdd) v(xvco.pg) v(xvco.pk) {{save_extra}}
{{nodeset}}
.tran 1p {{tstop}} 0 {{tmax}}
.end
