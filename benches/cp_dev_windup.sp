* cp_dev_windup: design-time deck of the pump (spice/cp.sp) under a one-sided phase error.
* The PFD-like drivers of benches/cp_dev_tran.sp feed up/upb and dn/dnb; vctrl is held by a source
* at vc; code 9; the bias block supplies ibias. Stimulus at the pins (T = 3.3333 ns):
*   cycle A at 2 ns: dn leads up by 12 ps, both reset 25 ps after up (the at-rest reference);
*   30 cycles from 5.33 ns: up high for 3.025 ns of each cycle, dn for the last 25 ps (a phase
*   error of about +3 ns, as in the pfdcp bench's fb-lagging sweep or during acquisition);
*   cycles B and C right after: dn leads up by 12 ps again.
* Printed: fa, fb, fc = net charge into vctrl over cycles A, B, C (fC, up positive): all three must
* be negative (dn's sign); vbn0 / vbn1 = the sinks' gate before / after the 30 cycles, vbnmin and
* vbnmax its range over them, dmp0 / dmp1 = the dump node before / after.
* Run: build/bin/rbench dev benches/cp_dev_windup.sp CORNER RUNDIR bias cp
* Results: docs/notes/cp-servo-windup.md.
* The PWL lines and window times are generated: the deck's body (from ".include $SIGNOFF_HEADER"
* on) is what the python3 lines below write into windup.sp from a template holding @SU@, @SD@ and
* the @W..@/@T..@ times in their places (this deck with those fields put back; `python3 gen.py 30`);
* they are kept here as comments. fail counts the cycles of the wrong sign (rbench dev exits 1).
*| # writes windup.sp: up high for most of each of NCYC reference cycles, then two 12 ps dn-leading cycles
*| import sys
*| T=3.3333e-9; NCYC=int(sys.argv[1]) if len(sys.argv)>1 else 30
*| edge=10e-12; rst=25e-12
*| up=[]; dn=[]   # (rise, fall) times of the pin-level pulse
*| tA=2e-9
*| dn.append((tA, tA+12e-12+rst)); up.append((tA+12e-12, tA+12e-12+rst))
*| t0=tA+T
*| for k in range(NCYC):
*|     tk=t0+k*T
*|     up.append((tk, tk+3.0e-9+rst)); dn.append((tk+3.0e-9, tk+3.0e-9+rst))
*| tB=t0+NCYC*T
*| for j in range(2):
*|     tb=tB+j*T
*|     dn.append((tb, tb+12e-12+rst)); up.append((tb+12e-12, tb+12e-12+rst))
*| def pwl(p):
*|     # source is the complement (low while the pin is high)
*|     s=["0 {vdd}"]
*|     for r,f in p:
*|         s.append("%.6gn {vdd} %.6gn 0 %.6gn 0 %.6gn {vdd}"%(r*1e9-edge*1e9,r*1e9,f*1e9-edge*1e9,f*1e9))
*|     return " ".join(s)
*| tend=tB+2*T
*| deck=open("windup.tmpl").read()
*| deck=deck.replace("@SU@",pwl(up)).replace("@SD@",pwl(dn))
*| deck=deck.replace("@WA0@","%.6gn"%((tA-0.3e-9)*1e9)).replace("@WA1@","%.6gn"%((tA+3.0e-9)*1e9))
*| deck=deck.replace("@WB0@","%.6gn"%((tB-0.3e-9)*1e9)).replace("@WB1@","%.6gn"%((tB+3.0e-9)*1e9))
*| deck=deck.replace("@WC0@","%.6gn"%((tB+T-0.3e-9)*1e9)).replace("@WC1@","%.6gn"%((tB+T+3.0e-9)*1e9))
*| deck=deck.replace("@TS@","%.6gn"%((tB-0.5e-9)*1e9)).replace("@T0@","%.6gn"%((t0-0.5e-9)*1e9))
*| deck=deck.replace("@TEND@","%.6gn"%(tend*1e9))
*| open("windup.sp","w").write(deck)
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
Vsu su 0 PWL(0 {vdd} 2.002n {vdd} 2.012n 0 2.027n 0 2.037n {vdd} 5.3233n {vdd} 5.3333n 0 8.3483n 0 8.3583n {vdd} 8.6566n {vdd} 8.6666n 0 11.6816n 0 11.6916n {vdd} 11.9899n {vdd} 11.9999n 0 15.0149n 0 15.0249n {vdd} 15.3232n {vdd} 15.3332n 0 18.3482n 0 18.3582n {vdd} 18.6565n {vdd} 18.6665n 0 21.6815n 0 21.6915n {vdd} 21.9898n {vdd} 21.9998n 0 25.0148n 0 25.0248n {vdd} 25.3231n {vdd} 25.3331n 0 28.3481n 0 28.3581n {vdd} 28.6564n {vdd} 28.6664n 0 31.6814n 0 31.6914n {vdd} 31.9897n {vdd} 31.9997n 0 35.0147n 0 35.0247n {vdd} 35.323n {vdd} 35.333n 0 38.348n 0 38.358n {vdd} 38.6563n {vdd} 38.6663n 0 41.6813n 0 41.6913n {vdd} 41.9896n {vdd} 41.9996n 0 45.0146n 0 45.0246n {vdd} 45.3229n {vdd} 45.3329n 0 48.3479n 0 48.3579n {vdd} 48.6562n {vdd} 48.6662n 0 51.6812n 0 51.6912n {vdd} 51.9895n {vdd} 51.9995n 0 55.0145n 0 55.0245n {vdd} 55.3228n {vdd} 55.3328n 0 58.3478n 0 58.3578n {vdd} 58.6561n {vdd} 58.6661n 0 61.6811n 0 61.6911n {vdd} 61.9894n {vdd} 61.9994n 0 65.0144n 0 65.0244n {vdd} 65.3227n {vdd} 65.3327n 0 68.3477n 0 68.3577n {vdd} 68.656n {vdd} 68.666n 0 71.681n 0 71.691n {vdd} 71.9893n {vdd} 71.9993n 0 75.0143n 0 75.0243n {vdd} 75.3226n {vdd} 75.3326n 0 78.3476n 0 78.3576n {vdd} 78.6559n {vdd} 78.6659n 0 81.6809n 0 81.6909n {vdd} 81.9892n {vdd} 81.9992n 0 85.0142n 0 85.0242n {vdd} 85.3225n {vdd} 85.3325n 0 88.3475n 0 88.3575n {vdd} 88.6558n {vdd} 88.6658n 0 91.6808n 0 91.6908n {vdd} 91.9891n {vdd} 91.9991n 0 95.0141n 0 95.0241n {vdd} 95.3224n {vdd} 95.3324n 0 98.3474n 0 98.3574n {vdd} 98.6557n {vdd} 98.6657n 0 101.681n 0 101.691n {vdd} 101.989n {vdd} 101.999n 0 105.014n 0 105.024n {vdd} 105.334n {vdd} 105.344n 0 105.359n 0 105.369n {vdd} 108.668n {vdd} 108.678n 0 108.693n 0 108.703n {vdd})
Vsd sd 0 PWL(0 {vdd} 1.99n {vdd} 2n 0 2.027n 0 2.037n {vdd} 8.3233n {vdd} 8.3333n 0 8.3483n 0 8.3583n {vdd} 11.6566n {vdd} 11.6666n 0 11.6816n 0 11.6916n {vdd} 14.9899n {vdd} 14.9999n 0 15.0149n 0 15.0249n {vdd} 18.3232n {vdd} 18.3332n 0 18.3482n 0 18.3582n {vdd} 21.6565n {vdd} 21.6665n 0 21.6815n 0 21.6915n {vdd} 24.9898n {vdd} 24.9998n 0 25.0148n 0 25.0248n {vdd} 28.3231n {vdd} 28.3331n 0 28.3481n 0 28.3581n {vdd} 31.6564n {vdd} 31.6664n 0 31.6814n 0 31.6914n {vdd} 34.9897n {vdd} 34.9997n 0 35.0147n 0 35.0247n {vdd} 38.323n {vdd} 38.333n 0 38.348n 0 38.358n {vdd} 41.6563n {vdd} 41.6663n 0 41.6813n 0 41.6913n {vdd} 44.9896n {vdd} 44.9996n 0 45.0146n 0 45.0246n {vdd} 48.3229n {vdd} 48.3329n 0 48.3479n 0 48.3579n {vdd} 51.6562n {vdd} 51.6662n 0 51.6812n 0 51.6912n {vdd} 54.9895n {vdd} 54.9995n 0 55.0145n 0 55.0245n {vdd} 58.3228n {vdd} 58.3328n 0 58.3478n 0 58.3578n {vdd} 61.6561n {vdd} 61.6661n 0 61.6811n 0 61.6911n {vdd} 64.9894n {vdd} 64.9994n 0 65.0144n 0 65.0244n {vdd} 68.3227n {vdd} 68.3327n 0 68.3477n 0 68.3577n {vdd} 71.656n {vdd} 71.666n 0 71.681n 0 71.691n {vdd} 74.9893n {vdd} 74.9993n 0 75.0143n 0 75.0243n {vdd} 78.3226n {vdd} 78.3326n 0 78.3476n 0 78.3576n {vdd} 81.6559n {vdd} 81.6659n 0 81.6809n 0 81.6909n {vdd} 84.9892n {vdd} 84.9992n 0 85.0142n 0 85.0242n {vdd} 88.3225n {vdd} 88.3325n 0 88.3475n 0 88.3575n {vdd} 91.6558n {vdd} 91.6658n 0 91.6808n 0 91.6908n {vdd} 94.9891n {vdd} 94.9991n 0 95.0141n 0 95.0241n {vdd} 98.3224n {vdd} 98.3324n 0 98.3474n 0 98.3574n {vdd} 101.656n {vdd} 101.666n 0 101.681n 0 101.691n {vdd} 104.989n {vdd} 104.999n 0 105.014n 0 105.024n {vdd} 105.322n {vdd} 105.332n 0 105.359n 0 105.369n {vdd} 108.656n {vdd} 108.666n 0 108.693n 0 108.703n {vdd})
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
tran 1p 111.999n 0 4p
meas tran qa integ i(vvc) from=1.7n to=5n
meas tran qb integ i(vvc) from=105.032n to=108.332n
meas tran qc integ i(vvc) from=108.366n to=111.666n
meas tran vbn0 find v(x1.vbn) at=4.8333n
meas tran vbn1 find v(x1.vbn) at=104.832n
meas tran dmp0 find v(x1.dump) at=4.8333n
meas tran dmp1 find v(x1.dump) at=104.832n
meas tran vbnmin min v(x1.vbn) from=4.8333n to=104.832n
meas tran vbnmax max v(x1.vbn) from=4.8333n to=104.832n
let fa=1e15*qa
let fb=1e15*qb
let fc=1e15*qc
let fail=(fa ge 0)+(fb ge 0)+(fc ge 0)
print fail fa fb fc vbn0 vbn1 vbnmin vbnmax dmp0 dmp1
write windup.raw v(x1.vbn) v(x1.dump) i(vvc) v(up) v(dn)
.endc
.end
