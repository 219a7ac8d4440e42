* rannoch-clock oscillator kick deck (phase noise): the vco with the bias block, ckp loaded by div2
* (its output by a clock inverter like fbdiv's), ckn by an inverter of div2's input size, as in
* benches/osc_byp.sp; vctrl from an ideal source (the loop filter's noise is not this deck's). The
* start is the osc bench's: the operating point with the vco's en low (with en high there is none at
* ff, docs/notes/vco-op-ff.md), the bias block on, then en rises through its driver at 0.1 ns; byp is
* high throughout (pg equals the replica's node pk; with byp low it sits 0.6 mV or less off it,
* docs/notes/vco-bias-filter.md). pg starts at pg_ic, the operating point's pk of
* benches/vco_supply_noise.sp at the same corner, band and vctrl, so that the replica need not slew
* the filter's 15.9 pF from vdd: the ring runs from about 0.2 ns; its start lifts vr, whose Miller
* kick on pg (12 mV at tt) the replica takes back through the bypass with tau = 3.3 ns at tt, so the
* measurement starts at 40 ns (tools/rbench/vco_noise.cpp, kStart; with the first 5.3 pF, 12 ns).
* Template for build/bin/rbench (tools/rbench/vco_noise.cpp), which fills the double-braced fields:
*   kick_pwl   the charge kicks (A, short pulses) into kick_node, ring node a2r (the impulse
*              sensitivity function) or, in design runs, the ring supply vr
*   istep_pwl  a small current into the ring supply vr (A): the frequency's sensitivity to it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vdl vdl 0 PWL(0 0 1n {vdd})
Ven ens 0 PWL(0 0 0.1n 0 0.12n {vdd})
Ren ens en 1k
Vbyp byp 0 {vdd}
Vb0 b0 0 {{b0}}
Vb1 b1 0 {{b1}}
Vb2 b2 0 {{b2}}
Vb3 b3 0 {{b3}}
Vc vctrl 0 {{vctrl}}

* bias block: ibias_vco to the vco; ibias_cp and ibias_dd into PMOS diodes as in their blocks
Xbias vdb ibcp ibias ibdd vmid vlo vhi vdb 0 bias
Ncp ibcp ibcp vdb vdb pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndd ibdd ibdd vdb vdb pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Cvmid vmid 0 {30p*cfac}

Xvco vctrl b0 b1 b2 b3 ibias en byp ckp ckn vdd 0 vco

* loads: div2 on ckp (its output into a clock inverter like fbdiv's), an inverter on ckn
Xdiv ckp ck2 vdl 0 div2
Nf1 ck2b ck2 vdl vdl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nf2 ck2b ck2 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nn1 cknb ckn vdl vdl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nn2 cknb ckn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08

* crossing wires on the nets between blocks
Cx_ckp ckp 0 {cwx*cfac}
Cx_ckn ckn 0 {cwx*cfac}
Cx_ck2 ck2 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_ibias ibias 0 {cwx*cfac}
Cx_en en 0 {cwx*cfac}

* the kicks and the supply step
Ikick 0 xvco.{{kick_node}} PWL({{kick_pwl}})
Istep 0 xvco.vr PWL({{istep_pwl}})

.ic v(xvco.pg)={{pg_ic}}
.options method=trap klu
.save v(xvco.pg) v(xvco.a1r) v(xvco.b1r) v(xvco.a2r) v(xvco.b2r) v(xvco.a3r) v(xvco.b3r) v(xvco.a4) v(xvco.b4) v(xvco.vr)
+ @n.xvco.n14[ids] @n.xvco.n24[ids] @n.xvco.n29[ids] {{save_extra}}
.tran 1p {{tstop}} 0 {{tmax}}
.end
