* cp_dev_windup: design-time deck of the pump (spice/cp.sp) under long one-sided trains of each sign.
* The PFD-like drivers of benches/cp_dev_tran.sp feed up/upb and dn/dnb; vctrl is a source that
* moves as a loop filter's node would under the trains (a ramp of +0.10 V over the up train and of
* -0.20 V over the dn train from vc), so that the servo sees vctrl move while one side alone drives
* it (the wind-up of docs/notes/cp-servo-windup.md and docs/notes/pfd-ff-pump-windup.md); the pump
* code is the field {{code}}; the bias block supplies ibias. Stimulus at the pins (T = 3.3333 ns):
*   a (from 2 ns, vctrl at vc): four short-pulse cycles, up alone 60 ps and 120 ps, dn alone 60 ps
*     and 120 ps, one a cycle: the short-pulse currents saup, sadn (uA) are the charge's slope
*     against the width (60 ps apart), as the pump table (tools/rbench/pump_table.cpp) reads them;
*   30 cycles with up high for 3.0 ns of each and dn for the last 25 ps (a reset pulse, as after a
*     PFD's set): cu0..cu29, up's current (uA) averaged over 0.5-2.5 ns into each cycle's pulse, and
*     vu0..vu29 the sinks' gate vbn 3.2 ns into each cycle;
*   b: the four short-pulse cycles again (sbup, sbdn, at vc + 0.10 V);
*   30 cycles with dn high for 3.0 ns and up for the last 25 ps: cd0..cd29 (dn's current, uA,
*     positive) and vd0..vd29;
*   c: the four short-pulse cycles again (scup, scdn, at vc - 0.10 V).
* Printed: the currents above, worst_up_pct / worst_dn_pct = the largest |cuK / saup - 1| and
* |cdK / sadn - 1| over the 30 cycles (percent), fail = how many of the two exceed 10 % (rbench dev
* exits 1 when fail is not 0).
* Run: build/bin/rbench dev benches/cp_dev_windup.sp CORNER RUNDIR bias cp -- code=6
* Results: runs/cp-onesided.txt, docs/notes/cp-servo-windup.md.
* Generated: the deck's stimulus and its .control block (from "Vvc" on) are what the python3 lines
* below write into body.sp (`python3 gen.py`; the line @FIXED@ stands for the fixed part of the
* deck between them, kept as it is). Largest step 10 ps, as in every deck with the pump on
* transistors.
*| # writes the body of benches/cp_dev_windup.sp (one-sided trains of both signs) from the plan below
*| import sys
*| T=3.3333e-9; NCYC=30; edge=10e-12; rst=25e-12; hi=3.0e-9
*| DV_UP=0.10; DV_DN=-0.20          # vctrl's ramp over the up train and over the dn train (V)
*| up=[]; dn=[]                     # (rise, fall) of each pin-level pulse
*| meas=[]                          # ngspice meas lines
*| t=2e-9
*| def short(tag):
*|     # four cycles at a held vctrl: up alone 60 / 120 ps, dn alone 60 / 120 ps
*|     global t
*|     for j,(w,side) in enumerate([(60e-12,'u'),(120e-12,'u'),(60e-12,'d'),(120e-12,'d')]):
*|         (up if side=='u' else dn).append((t,t+w))
*|         meas.append("meas tran q%s%d integ i(vvc) from=%.6gn to=%.6gn"%(tag,j,(t-0.3e-9)*1e9,(t+2.5e-9)*1e9))
*|         t+=T
*| def train(tag,side):
*|     global t
*|     t0=t
*|     for k in range(NCYC):
*|         a=(t,t+hi+rst); b=(t+hi,t+hi+rst)
*|         if side=='u': up.append(a); dn.append(b)
*|         else: dn.append(a); up.append(b)
*|         meas.append("meas tran i%s%d avg i(vvc) from=%.6gn to=%.6gn"%(tag,k,(t+0.5e-9)*1e9,(t+2.5e-9)*1e9))
*|         meas.append("meas tran v%s%d find v(x1.vbn) at=%.6gn"%(tag,k,(t+3.2e-9)*1e9))
*|         t+=T
*|     return t0,t
*| s1=t; short('a')
*| u0,u1=train('u','u')
*| s2=t; short('b')
*| d0,d1=train('d','d')
*| s3=t; short('c')
*| tend=t
*| def pwl(p):
*|     s=["0 {vdd}"]
*|     for r,f in p:
*|         s.append("%.6gn {vdd} %.6gn 0 %.6gn 0 %.6gn {vdd}"%((r-edge)*1e9,r*1e9,(f-edge)*1e9,f*1e9))
*|     return " ".join(s)
*| vc="0 {vc} %.6gn {vc} %.6gn {vc+%g} %.6gn {vc+%g} %.6gn {vc+%g}"%(u0*1e9,u1*1e9,DV_UP,d0*1e9,DV_UP,d1*1e9,DV_UP+DV_DN)
*| out=[]
*| out.append("Vvc vctrl 0 PWL(%s)"%vc)
*| out.append("Vsu su 0 PWL(%s)"%pwl(up))
*| out.append("Vsd sd 0 PWL(%s)"%pwl(dn))
*| ctl=[".options method=trap klu chgtol=1e-17 reltol=1e-4 rshunt=1e9",".control",
*|      "tran 1p %.6gn 0 10p"%(tend*1e9)]
*| ctl+=meas
*| # short-pulse currents: the slope of charge against width (60 ps apart), uA
*| for g in 'abc':
*|     ctl.append("let s%sup=1e6*(q%s1-q%s0)/60e-12"%(g,g,g))
*|     ctl.append("let s%sdn=-1e6*(q%s3-q%s2)/60e-12"%(g,g,g))
*| ctl.append("print sauup sadn sbup sbdn scup scdn".replace("sauup","saup"))
*| for tag,ref in (('u','saup'),('d','sadn')):
*|     sign='' if tag=='u' else '-'
*|     for k in range(NCYC):
*|         ctl.append("let c%s%d=%s1e6*i%s%d"%(tag,k,sign,tag,k))
*|     ctl.append("compose t%s values "%tag+" ".join("c%s%d"%(tag,k) for k in range(NCYC)))
*|     ctl.append("let w%s=vecmax(abs(t%s/%s-1))"%(tag,tag,ref))
*|     ctl.append("print "+" ".join("c%s%d"%(tag,k) for k in range(NCYC)))
*|     ctl.append("print "+" ".join("v%s%d"%(tag,k) for k in range(NCYC)))
*| ctl.append("let worst_up_pct=100*wu")
*| ctl.append("let worst_dn_pct=100*wd")
*| ctl.append("let fail=(wu gt 0.1)+(wd gt 0.1)")
*| ctl.append("print fail worst_up_pct worst_dn_pct")
*| ctl+=[".endc",".end"]
*| open("body.sp","w").write("\n".join(out)+"\n@FIXED@\n"+"\n".join(ctl)+"\n")
*| print(tend)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param code={{code}} vc=0.35
Vdd vdd 0 {vdd}
Vbe ben 0 {vdd}
Xbias ben ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Nlv ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nld ibias_dd ibias_dd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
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
Vvc vctrl 0 PWL(0 {vc} 15.3332n {vc} 115.332n {vc+0.1} 128.665n {vc+0.1} 228.664n {vc+-0.1})
Vsu su 0 PWL(0 {vdd} 1.99n {vdd} 2n 0 2.05n 0 2.06n {vdd} 5.3233n {vdd} 5.3333n 0 5.4433n 0 5.4533n {vdd} 15.3232n {vdd} 15.3332n 0 18.3482n 0 18.3582n {vdd} 18.6565n {vdd} 18.6665n 0 21.6815n 0 21.6915n {vdd} 21.9898n {vdd} 21.9998n 0 25.0148n 0 25.0248n {vdd} 25.3231n {vdd} 25.3331n 0 28.3481n 0 28.3581n {vdd} 28.6564n {vdd} 28.6664n 0 31.6814n 0 31.6914n {vdd} 31.9897n {vdd} 31.9997n 0 35.0147n 0 35.0247n {vdd} 35.323n {vdd} 35.333n 0 38.348n 0 38.358n {vdd} 38.6563n {vdd} 38.6663n 0 41.6813n 0 41.6913n {vdd} 41.9896n {vdd} 41.9996n 0 45.0146n 0 45.0246n {vdd} 45.3229n {vdd} 45.3329n 0 48.3479n 0 48.3579n {vdd} 48.6562n {vdd} 48.6662n 0 51.6812n 0 51.6912n {vdd} 51.9895n {vdd} 51.9995n 0 55.0145n 0 55.0245n {vdd} 55.3228n {vdd} 55.3328n 0 58.3478n 0 58.3578n {vdd} 58.6561n {vdd} 58.6661n 0 61.6811n 0 61.6911n {vdd} 61.9894n {vdd} 61.9994n 0 65.0144n 0 65.0244n {vdd} 65.3227n {vdd} 65.3327n 0 68.3477n 0 68.3577n {vdd} 68.656n {vdd} 68.666n 0 71.681n 0 71.691n {vdd} 71.9893n {vdd} 71.9993n 0 75.0143n 0 75.0243n {vdd} 75.3226n {vdd} 75.3326n 0 78.3476n 0 78.3576n {vdd} 78.6559n {vdd} 78.6659n 0 81.6809n 0 81.6909n {vdd} 81.9892n {vdd} 81.9992n 0 85.0142n 0 85.0242n {vdd} 85.3225n {vdd} 85.3325n 0 88.3475n 0 88.3575n {vdd} 88.6558n {vdd} 88.6658n 0 91.6808n 0 91.6908n {vdd} 91.9891n {vdd} 91.9991n 0 95.0141n 0 95.0241n {vdd} 95.3224n {vdd} 95.3324n 0 98.3474n 0 98.3574n {vdd} 98.6557n {vdd} 98.6657n 0 101.681n 0 101.691n {vdd} 101.989n {vdd} 101.999n 0 105.014n 0 105.024n {vdd} 105.322n {vdd} 105.332n 0 108.347n 0 108.357n {vdd} 108.656n {vdd} 108.666n 0 111.681n 0 111.691n {vdd} 111.989n {vdd} 111.999n 0 115.014n 0 115.024n {vdd} 115.322n {vdd} 115.332n 0 115.382n 0 115.392n {vdd} 118.655n {vdd} 118.665n 0 118.775n 0 118.785n {vdd} 131.655n {vdd} 131.665n 0 131.68n 0 131.69n {vdd} 134.989n {vdd} 134.999n 0 135.014n 0 135.024n {vdd} 138.322n {vdd} 138.332n 0 138.347n 0 138.357n {vdd} 141.655n {vdd} 141.665n 0 141.68n 0 141.69n {vdd} 144.989n {vdd} 144.999n 0 145.014n 0 145.024n {vdd} 148.322n {vdd} 148.332n 0 148.347n 0 148.357n {vdd} 151.655n {vdd} 151.665n 0 151.68n 0 151.69n {vdd} 154.988n {vdd} 154.998n 0 155.013n 0 155.023n {vdd} 158.322n {vdd} 158.332n 0 158.347n 0 158.357n {vdd} 161.655n {vdd} 161.665n 0 161.68n 0 161.69n {vdd} 164.988n {vdd} 164.998n 0 165.013n 0 165.023n {vdd} 168.322n {vdd} 168.332n 0 168.347n 0 168.357n {vdd} 171.655n {vdd} 171.665n 0 171.68n 0 171.69n {vdd} 174.988n {vdd} 174.998n 0 175.013n 0 175.023n {vdd} 178.322n {vdd} 178.332n 0 178.347n 0 178.357n {vdd} 181.655n {vdd} 181.665n 0 181.68n 0 181.69n {vdd} 184.988n {vdd} 184.998n 0 185.013n 0 185.023n {vdd} 188.321n {vdd} 188.331n 0 188.346n 0 188.356n {vdd} 191.655n {vdd} 191.665n 0 191.68n 0 191.69n {vdd} 194.988n {vdd} 194.998n 0 195.013n 0 195.023n {vdd} 198.321n {vdd} 198.331n 0 198.346n 0 198.356n {vdd} 201.655n {vdd} 201.665n 0 201.68n 0 201.69n {vdd} 204.988n {vdd} 204.998n 0 205.013n 0 205.023n {vdd} 208.321n {vdd} 208.331n 0 208.346n 0 208.356n {vdd} 211.655n {vdd} 211.665n 0 211.68n 0 211.69n {vdd} 214.988n {vdd} 214.998n 0 215.013n 0 215.023n {vdd} 218.321n {vdd} 218.331n 0 218.346n 0 218.356n {vdd} 221.654n {vdd} 221.664n 0 221.679n 0 221.689n {vdd} 224.988n {vdd} 224.998n 0 225.013n 0 225.023n {vdd} 228.321n {vdd} 228.331n 0 228.346n 0 228.356n {vdd} 228.654n {vdd} 228.664n 0 228.714n 0 228.724n {vdd} 231.988n {vdd} 231.998n 0 232.108n 0 232.118n {vdd})
Vsd sd 0 PWL(0 {vdd} 8.6566n {vdd} 8.6666n 0 8.7166n 0 8.7266n {vdd} 11.9899n {vdd} 11.9999n 0 12.1099n 0 12.1199n {vdd} 18.3232n {vdd} 18.3332n 0 18.3482n 0 18.3582n {vdd} 21.6565n {vdd} 21.6665n 0 21.6815n 0 21.6915n {vdd} 24.9898n {vdd} 24.9998n 0 25.0148n 0 25.0248n {vdd} 28.3231n {vdd} 28.3331n 0 28.3481n 0 28.3581n {vdd} 31.6564n {vdd} 31.6664n 0 31.6814n 0 31.6914n {vdd} 34.9897n {vdd} 34.9997n 0 35.0147n 0 35.0247n {vdd} 38.323n {vdd} 38.333n 0 38.348n 0 38.358n {vdd} 41.6563n {vdd} 41.6663n 0 41.6813n 0 41.6913n {vdd} 44.9896n {vdd} 44.9996n 0 45.0146n 0 45.0246n {vdd} 48.3229n {vdd} 48.3329n 0 48.3479n 0 48.3579n {vdd} 51.6562n {vdd} 51.6662n 0 51.6812n 0 51.6912n {vdd} 54.9895n {vdd} 54.9995n 0 55.0145n 0 55.0245n {vdd} 58.3228n {vdd} 58.3328n 0 58.3478n 0 58.3578n {vdd} 61.6561n {vdd} 61.6661n 0 61.6811n 0 61.6911n {vdd} 64.9894n {vdd} 64.9994n 0 65.0144n 0 65.0244n {vdd} 68.3227n {vdd} 68.3327n 0 68.3477n 0 68.3577n {vdd} 71.656n {vdd} 71.666n 0 71.681n 0 71.691n {vdd} 74.9893n {vdd} 74.9993n 0 75.0143n 0 75.0243n {vdd} 78.3226n {vdd} 78.3326n 0 78.3476n 0 78.3576n {vdd} 81.6559n {vdd} 81.6659n 0 81.6809n 0 81.6909n {vdd} 84.9892n {vdd} 84.9992n 0 85.0142n 0 85.0242n {vdd} 88.3225n {vdd} 88.3325n 0 88.3475n 0 88.3575n {vdd} 91.6558n {vdd} 91.6658n 0 91.6808n 0 91.6908n {vdd} 94.9891n {vdd} 94.9991n 0 95.0141n 0 95.0241n {vdd} 98.3224n {vdd} 98.3324n 0 98.3474n 0 98.3574n {vdd} 101.656n {vdd} 101.666n 0 101.681n 0 101.691n {vdd} 104.989n {vdd} 104.999n 0 105.014n 0 105.024n {vdd} 108.322n {vdd} 108.332n 0 108.347n 0 108.357n {vdd} 111.656n {vdd} 111.666n 0 111.681n 0 111.691n {vdd} 114.989n {vdd} 114.999n 0 115.014n 0 115.024n {vdd} 121.989n {vdd} 121.999n 0 122.049n 0 122.059n {vdd} 125.322n {vdd} 125.332n 0 125.442n 0 125.452n {vdd} 128.655n {vdd} 128.665n 0 131.68n 0 131.69n {vdd} 131.989n {vdd} 131.999n 0 135.014n 0 135.024n {vdd} 135.322n {vdd} 135.332n 0 138.347n 0 138.357n {vdd} 138.655n {vdd} 138.665n 0 141.68n 0 141.69n {vdd} 141.989n {vdd} 141.999n 0 145.014n 0 145.024n {vdd} 145.322n {vdd} 145.332n 0 148.347n 0 148.357n {vdd} 148.655n {vdd} 148.665n 0 151.68n 0 151.69n {vdd} 151.988n {vdd} 151.998n 0 155.013n 0 155.023n {vdd} 155.322n {vdd} 155.332n 0 158.347n 0 158.357n {vdd} 158.655n {vdd} 158.665n 0 161.68n 0 161.69n {vdd} 161.988n {vdd} 161.998n 0 165.013n 0 165.023n {vdd} 165.322n {vdd} 165.332n 0 168.347n 0 168.357n {vdd} 168.655n {vdd} 168.665n 0 171.68n 0 171.69n {vdd} 171.988n {vdd} 171.998n 0 175.013n 0 175.023n {vdd} 175.322n {vdd} 175.332n 0 178.347n 0 178.357n {vdd} 178.655n {vdd} 178.665n 0 181.68n 0 181.69n {vdd} 181.988n {vdd} 181.998n 0 185.013n 0 185.023n {vdd} 185.321n {vdd} 185.331n 0 188.346n 0 188.356n {vdd} 188.655n {vdd} 188.665n 0 191.68n 0 191.69n {vdd} 191.988n {vdd} 191.998n 0 195.013n 0 195.023n {vdd} 195.321n {vdd} 195.331n 0 198.346n 0 198.356n {vdd} 198.655n {vdd} 198.665n 0 201.68n 0 201.69n {vdd} 201.988n {vdd} 201.998n 0 205.013n 0 205.023n {vdd} 205.321n {vdd} 205.331n 0 208.346n 0 208.356n {vdd} 208.655n {vdd} 208.665n 0 211.68n 0 211.69n {vdd} 211.988n {vdd} 211.998n 0 215.013n 0 215.023n {vdd} 215.321n {vdd} 215.331n 0 218.346n 0 218.356n {vdd} 218.654n {vdd} 218.664n 0 221.679n 0 221.689n {vdd} 221.988n {vdd} 221.998n 0 225.013n 0 225.023n {vdd} 225.321n {vdd} 225.331n 0 228.346n 0 228.356n {vdd} 235.321n {vdd} 235.331n 0 235.381n 0 235.391n {vdd} 238.654n {vdd} 238.664n 0 238.774n 0 238.784n {vdd})
.options method=trap klu chgtol=1e-17 reltol=1e-4 rshunt=1e9
.control
tran 1p 241.998n 0 10p
meas tran qa0 integ i(vvc) from=1.7n to=4.5n
meas tran qa1 integ i(vvc) from=5.0333n to=7.8333n
meas tran qa2 integ i(vvc) from=8.3666n to=11.1666n
meas tran qa3 integ i(vvc) from=11.6999n to=14.4999n
meas tran iu0 avg i(vvc) from=15.8332n to=17.8332n
meas tran vu0 find v(x1.vbn) at=18.5332n
meas tran iu1 avg i(vvc) from=19.1665n to=21.1665n
meas tran vu1 find v(x1.vbn) at=21.8665n
meas tran iu2 avg i(vvc) from=22.4998n to=24.4998n
meas tran vu2 find v(x1.vbn) at=25.1998n
meas tran iu3 avg i(vvc) from=25.8331n to=27.8331n
meas tran vu3 find v(x1.vbn) at=28.5331n
meas tran iu4 avg i(vvc) from=29.1664n to=31.1664n
meas tran vu4 find v(x1.vbn) at=31.8664n
meas tran iu5 avg i(vvc) from=32.4997n to=34.4997n
meas tran vu5 find v(x1.vbn) at=35.1997n
meas tran iu6 avg i(vvc) from=35.833n to=37.833n
meas tran vu6 find v(x1.vbn) at=38.533n
meas tran iu7 avg i(vvc) from=39.1663n to=41.1663n
meas tran vu7 find v(x1.vbn) at=41.8663n
meas tran iu8 avg i(vvc) from=42.4996n to=44.4996n
meas tran vu8 find v(x1.vbn) at=45.1996n
meas tran iu9 avg i(vvc) from=45.8329n to=47.8329n
meas tran vu9 find v(x1.vbn) at=48.5329n
meas tran iu10 avg i(vvc) from=49.1662n to=51.1662n
meas tran vu10 find v(x1.vbn) at=51.8662n
meas tran iu11 avg i(vvc) from=52.4995n to=54.4995n
meas tran vu11 find v(x1.vbn) at=55.1995n
meas tran iu12 avg i(vvc) from=55.8328n to=57.8328n
meas tran vu12 find v(x1.vbn) at=58.5328n
meas tran iu13 avg i(vvc) from=59.1661n to=61.1661n
meas tran vu13 find v(x1.vbn) at=61.8661n
meas tran iu14 avg i(vvc) from=62.4994n to=64.4994n
meas tran vu14 find v(x1.vbn) at=65.1994n
meas tran iu15 avg i(vvc) from=65.8327n to=67.8327n
meas tran vu15 find v(x1.vbn) at=68.5327n
meas tran iu16 avg i(vvc) from=69.166n to=71.166n
meas tran vu16 find v(x1.vbn) at=71.866n
meas tran iu17 avg i(vvc) from=72.4993n to=74.4993n
meas tran vu17 find v(x1.vbn) at=75.1993n
meas tran iu18 avg i(vvc) from=75.8326n to=77.8326n
meas tran vu18 find v(x1.vbn) at=78.5326n
meas tran iu19 avg i(vvc) from=79.1659n to=81.1659n
meas tran vu19 find v(x1.vbn) at=81.8659n
meas tran iu20 avg i(vvc) from=82.4992n to=84.4992n
meas tran vu20 find v(x1.vbn) at=85.1992n
meas tran iu21 avg i(vvc) from=85.8325n to=87.8325n
meas tran vu21 find v(x1.vbn) at=88.5325n
meas tran iu22 avg i(vvc) from=89.1658n to=91.1658n
meas tran vu22 find v(x1.vbn) at=91.8658n
meas tran iu23 avg i(vvc) from=92.4991n to=94.4991n
meas tran vu23 find v(x1.vbn) at=95.1991n
meas tran iu24 avg i(vvc) from=95.8324n to=97.8324n
meas tran vu24 find v(x1.vbn) at=98.5324n
meas tran iu25 avg i(vvc) from=99.1657n to=101.166n
meas tran vu25 find v(x1.vbn) at=101.866n
meas tran iu26 avg i(vvc) from=102.499n to=104.499n
meas tran vu26 find v(x1.vbn) at=105.199n
meas tran iu27 avg i(vvc) from=105.832n to=107.832n
meas tran vu27 find v(x1.vbn) at=108.532n
meas tran iu28 avg i(vvc) from=109.166n to=111.166n
meas tran vu28 find v(x1.vbn) at=111.866n
meas tran iu29 avg i(vvc) from=112.499n to=114.499n
meas tran vu29 find v(x1.vbn) at=115.199n
meas tran qb0 integ i(vvc) from=115.032n to=117.832n
meas tran qb1 integ i(vvc) from=118.365n to=121.165n
meas tran qb2 integ i(vvc) from=121.699n to=124.499n
meas tran qb3 integ i(vvc) from=125.032n to=127.832n
meas tran id0 avg i(vvc) from=129.165n to=131.165n
meas tran vd0 find v(x1.vbn) at=131.865n
meas tran id1 avg i(vvc) from=132.499n to=134.499n
meas tran vd1 find v(x1.vbn) at=135.199n
meas tran id2 avg i(vvc) from=135.832n to=137.832n
meas tran vd2 find v(x1.vbn) at=138.532n
meas tran id3 avg i(vvc) from=139.165n to=141.165n
meas tran vd3 find v(x1.vbn) at=141.865n
meas tran id4 avg i(vvc) from=142.499n to=144.499n
meas tran vd4 find v(x1.vbn) at=145.199n
meas tran id5 avg i(vvc) from=145.832n to=147.832n
meas tran vd5 find v(x1.vbn) at=148.532n
meas tran id6 avg i(vvc) from=149.165n to=151.165n
meas tran vd6 find v(x1.vbn) at=151.865n
meas tran id7 avg i(vvc) from=152.498n to=154.498n
meas tran vd7 find v(x1.vbn) at=155.198n
meas tran id8 avg i(vvc) from=155.832n to=157.832n
meas tran vd8 find v(x1.vbn) at=158.532n
meas tran id9 avg i(vvc) from=159.165n to=161.165n
meas tran vd9 find v(x1.vbn) at=161.865n
meas tran id10 avg i(vvc) from=162.498n to=164.498n
meas tran vd10 find v(x1.vbn) at=165.198n
meas tran id11 avg i(vvc) from=165.832n to=167.832n
meas tran vd11 find v(x1.vbn) at=168.532n
meas tran id12 avg i(vvc) from=169.165n to=171.165n
meas tran vd12 find v(x1.vbn) at=171.865n
meas tran id13 avg i(vvc) from=172.498n to=174.498n
meas tran vd13 find v(x1.vbn) at=175.198n
meas tran id14 avg i(vvc) from=175.832n to=177.832n
meas tran vd14 find v(x1.vbn) at=178.532n
meas tran id15 avg i(vvc) from=179.165n to=181.165n
meas tran vd15 find v(x1.vbn) at=181.865n
meas tran id16 avg i(vvc) from=182.498n to=184.498n
meas tran vd16 find v(x1.vbn) at=185.198n
meas tran id17 avg i(vvc) from=185.831n to=187.831n
meas tran vd17 find v(x1.vbn) at=188.531n
meas tran id18 avg i(vvc) from=189.165n to=191.165n
meas tran vd18 find v(x1.vbn) at=191.865n
meas tran id19 avg i(vvc) from=192.498n to=194.498n
meas tran vd19 find v(x1.vbn) at=195.198n
meas tran id20 avg i(vvc) from=195.831n to=197.831n
meas tran vd20 find v(x1.vbn) at=198.531n
meas tran id21 avg i(vvc) from=199.165n to=201.165n
meas tran vd21 find v(x1.vbn) at=201.865n
meas tran id22 avg i(vvc) from=202.498n to=204.498n
meas tran vd22 find v(x1.vbn) at=205.198n
meas tran id23 avg i(vvc) from=205.831n to=207.831n
meas tran vd23 find v(x1.vbn) at=208.531n
meas tran id24 avg i(vvc) from=209.165n to=211.165n
meas tran vd24 find v(x1.vbn) at=211.865n
meas tran id25 avg i(vvc) from=212.498n to=214.498n
meas tran vd25 find v(x1.vbn) at=215.198n
meas tran id26 avg i(vvc) from=215.831n to=217.831n
meas tran vd26 find v(x1.vbn) at=218.531n
meas tran id27 avg i(vvc) from=219.164n to=221.164n
meas tran vd27 find v(x1.vbn) at=221.864n
meas tran id28 avg i(vvc) from=222.498n to=224.498n
meas tran vd28 find v(x1.vbn) at=225.198n
meas tran id29 avg i(vvc) from=225.831n to=227.831n
meas tran vd29 find v(x1.vbn) at=228.531n
meas tran qc0 integ i(vvc) from=228.364n to=231.164n
meas tran qc1 integ i(vvc) from=231.698n to=234.498n
meas tran qc2 integ i(vvc) from=235.031n to=237.831n
meas tran qc3 integ i(vvc) from=238.364n to=241.164n
let saup=1e6*(qa1-qa0)/60e-12
let sadn=-1e6*(qa3-qa2)/60e-12
let sbup=1e6*(qb1-qb0)/60e-12
let sbdn=-1e6*(qb3-qb2)/60e-12
let scup=1e6*(qc1-qc0)/60e-12
let scdn=-1e6*(qc3-qc2)/60e-12
print saup sadn sbup sbdn scup scdn
let cu0=1e6*iu0
let cu1=1e6*iu1
let cu2=1e6*iu2
let cu3=1e6*iu3
let cu4=1e6*iu4
let cu5=1e6*iu5
let cu6=1e6*iu6
let cu7=1e6*iu7
let cu8=1e6*iu8
let cu9=1e6*iu9
let cu10=1e6*iu10
let cu11=1e6*iu11
let cu12=1e6*iu12
let cu13=1e6*iu13
let cu14=1e6*iu14
let cu15=1e6*iu15
let cu16=1e6*iu16
let cu17=1e6*iu17
let cu18=1e6*iu18
let cu19=1e6*iu19
let cu20=1e6*iu20
let cu21=1e6*iu21
let cu22=1e6*iu22
let cu23=1e6*iu23
let cu24=1e6*iu24
let cu25=1e6*iu25
let cu26=1e6*iu26
let cu27=1e6*iu27
let cu28=1e6*iu28
let cu29=1e6*iu29
compose tu values cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16 cu17 cu18 cu19 cu20 cu21 cu22 cu23 cu24 cu25 cu26 cu27 cu28 cu29
let wu=vecmax(abs(tu/saup-1))
print cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16 cu17 cu18 cu19 cu20 cu21 cu22 cu23 cu24 cu25 cu26 cu27 cu28 cu29
print vu0 vu1 vu2 vu3 vu4 vu5 vu6 vu7 vu8 vu9 vu10 vu11 vu12 vu13 vu14 vu15 vu16 vu17 vu18 vu19 vu20 vu21 vu22 vu23 vu24 vu25 vu26 vu27 vu28 vu29
let cd0=-1e6*id0
let cd1=-1e6*id1
let cd2=-1e6*id2
let cd3=-1e6*id3
let cd4=-1e6*id4
let cd5=-1e6*id5
let cd6=-1e6*id6
let cd7=-1e6*id7
let cd8=-1e6*id8
let cd9=-1e6*id9
let cd10=-1e6*id10
let cd11=-1e6*id11
let cd12=-1e6*id12
let cd13=-1e6*id13
let cd14=-1e6*id14
let cd15=-1e6*id15
let cd16=-1e6*id16
let cd17=-1e6*id17
let cd18=-1e6*id18
let cd19=-1e6*id19
let cd20=-1e6*id20
let cd21=-1e6*id21
let cd22=-1e6*id22
let cd23=-1e6*id23
let cd24=-1e6*id24
let cd25=-1e6*id25
let cd26=-1e6*id26
let cd27=-1e6*id27
let cd28=-1e6*id28
let cd29=-1e6*id29
compose td values cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14 cd15 cd16 cd17 cd18 cd19 cd20 cd21 cd22 cd23 cd24 cd25 cd26 cd27 cd28 cd29
let wd=vecmax(abs(td/sadn-1))
print cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14 cd15 cd16 cd17 cd18 cd19 cd20 cd21 cd22 cd23 cd24 cd25 cd26 cd27 cd28 cd29
print vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 vd8 vd9 vd10 vd11 vd12 vd13 vd14 vd15 vd16 vd17 vd18 vd19 vd20 vd21 vd22 vd23 vd24 vd25 vd26 vd27 vd28 vd29
let worst_up_pct=100*wu
let worst_dn_pct=100*wd
let fail=(wu gt 0.1)+(wd gt 0.1)
print fail worst_up_pct worst_dn_pct
.endc
.end
