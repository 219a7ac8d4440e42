* cp_dev_tran: design-time transient bench of the charge pump (spice/cp.sp) with the bias block.
* The pump's fixed charge per cycle when up and dn pulse together (as inside the PFD's dead zone at
* lock): up/upb and dn/dnb come from two copies of a PFD-like output stage (two inverters for the
* output, an always-on transmission gate and an inverter for the complement, as in spice/pfd.sp),
* both fed from one source, so the pulses at the pump's pins are equal. Both pulse for 25, 35 and
* 45 ps (net charge printed as f25, f35, f45 in fC), then up alone and dn alone for 35 ps (fu, fd).
* vctrl held by a source at vc; code 9. Fine steps (1 ps, reltol 1e-4): the default steps leave
* about 0.02 fC of numerical noise.
* Run: tools/simdeck.sh benches/cp_dev_tran.sp CORNER RUNDIR bias cp   (edit vc on the .param line)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param code=9 vc=0.35
Vdd vdd 0 {vdd}
Vbe ben 0 {vdd}
Xbias ben ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Nlv ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nld ibias_dd ibias_dd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Vvc vctrl 0 {vc}
Vi0 i0 0 {vdd*(code-2*floor(code/2))}
Vi1 i1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vi2 i2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vi3 i3 0 {vdd*floor(code/8)}
Vcpen cpsrc 0 PWL(0 0 0.3n 0 0.325n {vdd})
Rcpen cpsrc cp_en 1k
Cx0 cp_en 0 1f
.subckt drv ui o ob vdd vss
N1 o1 ui vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
N2 o1 ui vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
N3 o o1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
N4 o o1 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
N5 t1 vdd ui vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
N6 t1 vss ui vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
N7 ob t1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
N8 ob t1 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
.ends drv
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
N2 y a vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
.ends inv
* both pulse: widths 25, 35, 45 ps at 1, 4, 7 ns; up alone 35 at 10n; dn alone 35 at 13n
Vsu su 0 PWL(0 {vdd} 1n {vdd} 1.01n 0 1.025n 0 1.035n {vdd} 4n {vdd} 4.01n 0 4.035n 0 4.045n {vdd} 7n {vdd} 7.01n 0 7.045n 0 7.055n {vdd} 10n {vdd} 10.01n 0 10.035n 0 10.045n {vdd})
Vsd sd 0 PWL(0 {vdd} 1n {vdd} 1.01n 0 1.025n 0 1.035n {vdd} 4n {vdd} 4.01n 0 4.035n 0 4.045n {vdd} 7n {vdd} 7.01n 0 7.045n 0 7.055n {vdd} 13n {vdd} 13.01n 0 13.035n 0 13.045n {vdd})
Xa su uu vdd 0 inv
Xb sd dd vdd 0 inv
Xdu uu up upb vdd 0 drv
Xdd dd dn dnb vdd 0 drv
Cx1 up 0 {cwx*cfac}
Cx2 upb 0 {cwx*cfac}
Cx3 dn 0 {cwx*cfac}
Cx4 dnb 0 {cwx*cfac}
X1 up upb dn dnb i0 i1 i2 i3 cp_en ibias_cp vctrl vdd 0 cp
Cx5 vctrl 0 {cwx*cfac}
.options method=trap klu chgtol=1e-17 reltol=1e-4 rshunt=1e9
.control
tran 0.5p 16n 0 1p
meas tran q25 integ i(vvc) from=0.9n to=3.9n
meas tran q35 integ i(vvc) from=3.9n to=6.9n
meas tran q45 integ i(vvc) from=6.9n to=9.9n
meas tran qu integ i(vvc) from=9.9n to=12.9n
meas tran qd integ i(vvc) from=12.9n to=15.9n
meas tran qb integ i(vvc) from=0.5n to=0.9n
let f25=1e15*q25
let f35=1e15*q35
let f45=1e15*q45
let fu=1e15*qu
let fd=1e15*qd
let fb=1e15*qb*7.5
print f25 f35 f45 fu fd fb
.endc
.end
