* rannoch-clock oscillator at this corner for the loop bench's behavioural oscillator: vco with the
* bias block, loaded as in spice/pll.sp by div2 and outbuf (clk_out with the SoC's 20 fF), vctrl
* and the band code stepped through a list of levels, each held for {{t_level}}.
* Template for build/bin/rbench loop (tools/rbench/loop_vco.cpp), which fills the double-braced
* fields: the band bits' and vctrl's piecewise-linear sources and the stop time.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
* band code and vctrl: real edges through 1 kOhm
Vb0 b0s 0 PWL({{pwl_b0}})
Vb1 b1s 0 PWL({{pwl_b1}})
Vb2 b2s 0 PWL({{pwl_b2}})
Vb3 b3s 0 PWL({{pwl_b3}})
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k
Vc vcs 0 PWL({{pwl_vctrl}})
Rc vcs vctrl 1k
* controls: analog enabled, bypass off, output enabled, trim code 32
Ren tie en 1k
Rbyp byp 0 1k
Roe tie oe 1k
Rt5 tie t5 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Xvco vctrl band0 band1 band2 band3 ibias_vco en byp ckp ckn vdd 0 vco
Xdiv2 ckp ck2 vdd 0 div2
Xoutbuf ckp ckn t0 t1 t2 t3 t4 t5 oe clk_out vdd 0 outbuf
* the bias block's other outputs: their receivers' input diodes (spice/cp.sp Ndio, spice/dutydet.sp Nib)
Ncp ibias_cp ibias_cp vdd vdd pmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndd ibias_dd ibias_dd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* div2's load: fbdiv's clock input (a 2-fin inverter, spice/fbdiv.sp)
Nfp ckb ck2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nfn ckb ck2 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Cload clk_out 0 {20f*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_ckp ckp 0 {cwx*cfac}
Cx_ckn ckn 0 {cwx*cfac}
Cx_ck2 ck2 0 {cwx*cfac}
Cx_ibvco ibias_vco 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
Cx_ibdd ibias_dd 0 {cwx*cfac}
Cx_clk clk_out 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_vlo vlo 0 {cwx*cfac}
Cx_vhi vhi 0 {cwx*cfac}

* the ring's kick (docs/notes/vco-op-sparse.md): one pair held apart at the operating point
.ic v(xvco.a1r)=0 v(xvco.b1r)=0.5
.options method=trap klu rshunt=1e9
.save v(ckp) v(vctrl) v(band0) v(band1) v(band2) v(band3)
.tran 1p {{tstop}} 0 3p
.end
