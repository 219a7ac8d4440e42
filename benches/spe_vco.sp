* spe_vco: a probe of the oscillator's gain near 4.8 GHz for the static-phase-error bench
* (tools/rbench/bench_spe.cpp; two points a run, cheaper than the oscillator bench's sweep of every
* band, see the bench's header). vco with the bias block (its ibias_vco), loaded on ckp by div2 and
* on both outputs by an inverter like outbuf's input stage; band code and enables through 1 kOhm;
* byp low (the filtered bias at its operating point, as in lock); vctrl from a source through
* 1 kOhm, stepped from <va> to <vb> at 1.2 ns. The ring is started by an initial condition on one
* stage's pair (a1r, b1r), as in benches/loop_vco.sp; it runs in its differential mode (ckp and ckn
* half a period apart in a design-time run at tt, band 2).
* Fields: <band0>..<band3> (0 or {vdd}), <va>, <vb>, <raw>.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
.subckt spe_tie out vss v=0
R1 out n {1k}
Vx n vss {v}
.ends spe_tie
Xb0 b0 0 spe_tie v={{band0}}
Xb1 b1 0 spe_tie v={{band1}}
Xb2 b2 0 spe_tie v={{band2}}
Xb3 b3 0 spe_tie v={{band3}}
Xen en 0 spe_tie v={vdd}
Xbyp byp 0 spe_tie v=0
Vvs vs 0 PWL(0 {{va}} 1.2n {{va}} 1.22n {{vb}})
Rvs vs vctrl 1k
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
* the bias block's other outputs, loaded as in their blocks (the diodes Ndio of spice/cp.sp and Nib
* of spice/dutydet.sp)
Nlc ibias_cp ibias_cp vdd vdd pmos_lvt l=100n nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nld ibias_dd ibias_dd vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Xvco vctrl b0 b1 b2 b3 ibias_vco en byp ckp ckn vdd 0 vco
Xdiv2 ckp ck2 vdd 0 div2
Cx_ck2 ck2 0 {cwx*cfac}
* outbuf's input stage on ckp and ckn (1-fin inverters)
Nop ap ckp vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Non ap ckp 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nnp an ckn vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nnn an ckn 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Cx_ckp ckp 0 {cwx*cfac}
Cx_ckn ckn 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_ibvco ibias_vco 0 {cwx*cfac}
.ic v(xvco.a1r)=0 v(xvco.b1r)={vdd}
.options method=trap klu rshunt=1e9
.control
tran 1p 2.4n 0 3p
write {{raw}} v(ckp)
.endc
.end
