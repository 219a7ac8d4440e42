* cp_dev_windup: design-time deck of the pump (spice/cp.sp) under long one-sided trains of each sign.
* The PFD-like drivers of benches/cp_dev_tran.sp feed up/upb and dn/dnb; vctrl is a source that
* moves as a loop filter's node would under the trains (a ramp of +0.10 V over the up train and of
* -0.20 V over the dn train from vc = 0.35 V), so that the servo sees vctrl move while one side
* alone drives it (the wind-up of docs/notes/cp-servo-windup.md and docs/notes/pfd-ff-pump-windup.md);
* the pump code is the field {{code}}; the bias block supplies ibias. Plan (T = 3.3333 ns):
*   settled short-pulse sets at vc (a), vc + 0.10 V (p) and vc - 0.10 V (m), each after 15 idle
*     cycles at that vctrl: four cycles, up alone 60 ps and 120 ps, dn alone 60 ps and 120 ps, one a
*     cycle; the currents s?up, s?dn (uA) are the charge's slope against the width (60 ps apart), as
*     the pump table (tools/rbench/pump_table.cpp) reads them;
*   30 cycles with up high for 3.0 ns of each and dn for the last 25 ps (a reset pulse, as after a
*     PFD's set): cu0..cu29, up's current (uA) averaged over 0.5-2.5 ns into each cycle's pulse;
*     ru0..ru29 the settled short-pulse value at that cycle's vctrl (linear between a, p, m);
*     vu0..vu29 the sinks' gate vbn 3.2 ns into each cycle;
*   b: a short-pulse set right after the up train (not settled: sbup, sbdn);
*   30 cycles with dn high for 3.0 ns and up for the last 25 ps: cd0..cd29 (dn's current, positive),
*     rd0..rd29, vd0..vd29;
*   c: a short-pulse set right after the dn train (scup, scdn).
* Printed: the currents above; park_hi_mv / park_lo_mv = the follower's output park less vctrl at
* its highest and lowest over the run (mV: its loaded error while it takes a parked side's current);
* worst_up_pct / worst_dn_pct = the largest |cuK / ruK - 1| and |cdK / rdK - 1| over the 30 cycles
* (percent: against the settled short-pulse value at the same vctrl, the pump's own slope with
* vctrl taken out); worst_up_vc_pct / worst_dn_vc_pct the same against the value at vc alone (saup,
* sadn); fail = how many of worst_up_pct, worst_dn_pct exceed 10 % (rbench dev exits 1 when fail is
* not 0).
* Run: build/bin/rbench dev benches/cp_dev_windup.sp CORNER RUNDIR bias cp -- code=6
* Results: runs/cp-onesided.txt, docs/notes/cp-servo-windup.md.
* Generated: the deck's stimulus and its .control block (from "Vvc" on) are what the python3 lines
* below write into body.sp (`python3 gen.py`; the line @FIXED@ stands for the fixed part of the
* deck between them, kept as it is). Largest step 10 ps, as in every deck with the pump on
* transistors.
*| # writes the body of benches/cp_dev_windup.sp (one-sided trains of both signs) from the plan below
*| T=3.3333e-9; NCYC=30; edge=10e-12; rst=25e-12; hi=3.0e-9; VC=0.35
*| DV=0.10                          # vctrl: settled points at vc, vc + DV, vc - DV; the up train ramps +DV, the dn train -2 DV
*| IDLE=15                          # idle cycles after each move of vctrl before a settled short-pulse set
*| up=[]; dn=[]                     # (rise, fall) of each pin-level pulse
*| meas=[]; vpts=[(0,0.0)]          # ngspice meas lines; vctrl's PWL (time, offset from vc)
*| t=2e-9
*| def short(tag):
*|     # four cycles at a held vctrl: up alone 60 / 120 ps, dn alone 60 / 120 ps
*|     global t
*|     for j,(w,side) in enumerate([(60e-12,'u'),(120e-12,'u'),(60e-12,'d'),(120e-12,'d')]):
*|         (up if side=='u' else dn).append((t,t+w))
*|         meas.append("meas tran q%s%d integ i(vvc) from=%.6gn to=%.6gn"%(tag,j,(t-0.3e-9)*1e9,(t+2.5e-9)*1e9))
*|         t+=T
*| def move(dv):
*|     # vctrl to vc + dv over one cycle, then IDLE cycles with neither side on
*|     global t
*|     vpts.append((t,vpts[-1][1])); t+=T; vpts.append((t,dv)); t+=IDLE*T
*| def train(tag,side,v0,v1):
*|     global t
*|     t0=t; vs=[]
*|     vpts.append((t,v0))
*|     for k in range(NCYC):
*|         a=(t,t+hi+rst); b=(t+hi,t+hi+rst)
*|         if side=='u': up.append(a); dn.append(b)
*|         else: dn.append(a); up.append(b)
*|         meas.append("meas tran i%s%d avg i(vvc) from=%.6gn to=%.6gn"%(tag,k,(t+0.5e-9)*1e9,(t+2.5e-9)*1e9))
*|         meas.append("meas tran v%s%d find v(x1.vbn) at=%.6gn"%(tag,k,(t+3.2e-9)*1e9))
*|         vs.append(v0+(v1-v0)*(k+0.45)/NCYC)   # vctrl's offset at the middle of the averaging window
*|         t+=T
*|     vpts.append((t,v1))
*|     return vs
*| short('a')            # settled, at vc
*| move(+DV); short('p') # settled, at vc + DV
*| move(-DV); short('m') # settled, at vc - DV
*| move(0.0)
*| vu=train('u','u',0.0,+DV)
*| short('b')
*| vd=train('d','d',+DV,-DV)
*| short('c')
*| vpts.append((t,vpts[-1][1]))
*| tend=t
*| def pwl(p):
*|     s=["0 {vdd}"]
*|     for r,f in p:
*|         s.append("%.6gn {vdd} %.6gn 0 %.6gn 0 %.6gn {vdd}"%((r-edge)*1e9,r*1e9,(f-edge)*1e9,f*1e9))
*|     return " ".join(s)
*| out=["Vvc vctrl 0 PWL(%s)"%" ".join("%.6gn {vc%+g}"%(tt*1e9,dv) for tt,dv in vpts[1:]).replace("0n","0n",1)]
*| out[0]=out[0].replace("PWL(","PWL(0 {vc} ",1)
*| out.append("Vsu su 0 PWL(%s)"%pwl(up))
*| out.append("Vsd sd 0 PWL(%s)"%pwl(dn))
*| ctl=[".options method=trap klu chgtol=1e-17 reltol=1e-4 rshunt=1e9",".control",
*|      "tran 1p %.6gn 0 10p"%(tend*1e9)]
*| ctl+=meas
*| # short-pulse currents: the slope of charge against width (60 ps apart), uA
*| for g in 'apmbc':
*|     ctl.append("let s%sup=1e6*(q%s1-q%s0)/60e-12"%(g,g,g))
*|     ctl.append("let s%sdn=-1e6*(q%s3-q%s2)/60e-12"%(g,g,g))
*| ctl.append("print saup sadn spup spdn smup smdn sbup sbdn scup scdn")
*| def ref(side,dv):
*|     # the settled short-pulse value at vc + dv: linear between the settled points
*|     a="sa"+side; o=("sp" if dv>=0 else "sm")+side
*|     return "(%s+(%s-%s)*%.6g)"%(a,o,a,abs(dv)/DV)
*| for tag,side,vs in (('u','up',vu),('d','dn',vd)):
*|     sign='' if tag=='u' else '-'
*|     for k in range(NCYC):
*|         ctl.append("let c%s%d=%s1e6*i%s%d"%(tag,k,sign,tag,k))
*|         ctl.append("let r%s%d=%s"%(tag,k,ref(side,vs[k])))
*|     ctl.append("compose t%s values "%tag+" ".join("c%s%d"%(tag,k) for k in range(NCYC)))
*|     ctl.append("compose g%s values "%tag+" ".join("r%s%d"%(tag,k) for k in range(NCYC)))
*|     ctl.append("let w%s=vecmax(abs(t%s/g%s-1))"%(tag,tag,tag))
*|     ctl.append("let x%s=vecmax(abs(t%s/sa%s-1))"%(tag,tag,side))
*|     ctl.append("print "+" ".join("c%s%d"%(tag,k) for k in range(NCYC)))
*|     ctl.append("print "+" ".join("r%s%d"%(tag,k) for k in range(NCYC)))
*|     ctl.append("print "+" ".join("v%s%d"%(tag,k) for k in range(NCYC)))
*| ctl.append("let dpk=v(x1.park)-v(vctrl)")
*| ctl.append("let park_hi_mv=1e3*vecmax(dpk)")
*| ctl.append("let park_lo_mv=1e3*vecmin(dpk)")
*| ctl.append("print park_hi_mv park_lo_mv")
*| ctl.append("let worst_up_pct=100*wu")
*| ctl.append("let worst_dn_pct=100*wd")
*| ctl.append("let worst_up_vc_pct=100*xu")
*| ctl.append("let worst_dn_vc_pct=100*xd")
*| ctl.append("let fail=(wu gt 0.1)+(wd gt 0.1)")
*| ctl.append("print fail worst_up_pct worst_dn_pct worst_up_vc_pct worst_dn_vc_pct")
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
Vvc vctrl 0 PWL(0 {vc} 15.3332n {vc+0} 18.6665n {vc+0.1} 81.9992n {vc+0.1} 85.3325n {vc-0.1} 148.665n {vc-0.1} 151.998n {vc+0} 201.998n {vc+0} 301.997n {vc+0.1} 315.33n {vc+0.1} 415.329n {vc-0.1} 428.662n {vc-0.1})
Vsu su 0 PWL(0 {vdd} 1.99n {vdd} 2n 0 2.05n 0 2.06n {vdd} 5.3233n {vdd} 5.3333n 0 5.4433n 0 5.4533n {vdd} 68.656n {vdd} 68.666n 0 68.716n 0 68.726n {vdd} 71.9893n {vdd} 71.9993n 0 72.1093n 0 72.1193n {vdd} 135.322n {vdd} 135.332n 0 135.382n 0 135.392n {vdd} 138.655n {vdd} 138.665n 0 138.775n 0 138.785n {vdd} 201.988n {vdd} 201.998n 0 205.013n 0 205.023n {vdd} 205.321n {vdd} 205.331n 0 208.346n 0 208.356n {vdd} 208.655n {vdd} 208.665n 0 211.68n 0 211.69n {vdd} 211.988n {vdd} 211.998n 0 215.013n 0 215.023n {vdd} 215.321n {vdd} 215.331n 0 218.346n 0 218.356n {vdd} 218.654n {vdd} 218.664n 0 221.679n 0 221.689n {vdd} 221.988n {vdd} 221.998n 0 225.013n 0 225.023n {vdd} 225.321n {vdd} 225.331n 0 228.346n 0 228.356n {vdd} 228.654n {vdd} 228.664n 0 231.679n 0 231.689n {vdd} 231.988n {vdd} 231.998n 0 235.013n 0 235.023n {vdd} 235.321n {vdd} 235.331n 0 238.346n 0 238.356n {vdd} 238.654n {vdd} 238.664n 0 241.679n 0 241.689n {vdd} 241.988n {vdd} 241.998n 0 245.013n 0 245.023n {vdd} 245.321n {vdd} 245.331n 0 248.346n 0 248.356n {vdd} 248.654n {vdd} 248.664n 0 251.679n 0 251.689n {vdd} 251.988n {vdd} 251.998n 0 255.013n 0 255.023n {vdd} 255.321n {vdd} 255.331n 0 258.346n 0 258.356n {vdd} 258.654n {vdd} 258.664n 0 261.679n 0 261.689n {vdd} 261.987n {vdd} 261.997n 0 265.012n 0 265.022n {vdd} 265.321n {vdd} 265.331n 0 268.346n 0 268.356n {vdd} 268.654n {vdd} 268.664n 0 271.679n 0 271.689n {vdd} 271.987n {vdd} 271.997n 0 275.012n 0 275.022n {vdd} 275.321n {vdd} 275.331n 0 278.346n 0 278.356n {vdd} 278.654n {vdd} 278.664n 0 281.679n 0 281.689n {vdd} 281.987n {vdd} 281.997n 0 285.012n 0 285.022n {vdd} 285.321n {vdd} 285.331n 0 288.346n 0 288.356n {vdd} 288.654n {vdd} 288.664n 0 291.679n 0 291.689n {vdd} 291.987n {vdd} 291.997n 0 295.012n 0 295.022n {vdd} 295.32n {vdd} 295.33n 0 298.345n 0 298.355n {vdd} 298.654n {vdd} 298.664n 0 301.679n 0 301.689n {vdd} 301.987n {vdd} 301.997n 0 302.047n 0 302.057n {vdd} 305.32n {vdd} 305.33n 0 305.44n 0 305.45n {vdd} 318.32n {vdd} 318.33n 0 318.345n 0 318.355n {vdd} 321.654n {vdd} 321.664n 0 321.679n 0 321.689n {vdd} 324.987n {vdd} 324.997n 0 325.012n 0 325.022n {vdd} 328.32n {vdd} 328.33n 0 328.345n 0 328.355n {vdd} 331.653n {vdd} 331.663n 0 331.678n 0 331.688n {vdd} 334.987n {vdd} 334.997n 0 335.012n 0 335.022n {vdd} 338.32n {vdd} 338.33n 0 338.345n 0 338.355n {vdd} 341.653n {vdd} 341.663n 0 341.678n 0 341.688n {vdd} 344.987n {vdd} 344.997n 0 345.012n 0 345.022n {vdd} 348.32n {vdd} 348.33n 0 348.345n 0 348.355n {vdd} 351.653n {vdd} 351.663n 0 351.678n 0 351.688n {vdd} 354.987n {vdd} 354.997n 0 355.012n 0 355.022n {vdd} 358.32n {vdd} 358.33n 0 358.345n 0 358.355n {vdd} 361.653n {vdd} 361.663n 0 361.678n 0 361.688n {vdd} 364.986n {vdd} 364.996n 0 365.011n 0 365.021n {vdd} 368.32n {vdd} 368.33n 0 368.345n 0 368.355n {vdd} 371.653n {vdd} 371.663n 0 371.678n 0 371.688n {vdd} 374.986n {vdd} 374.996n 0 375.011n 0 375.021n {vdd} 378.32n {vdd} 378.33n 0 378.345n 0 378.355n {vdd} 381.653n {vdd} 381.663n 0 381.678n 0 381.688n {vdd} 384.986n {vdd} 384.996n 0 385.011n 0 385.021n {vdd} 388.32n {vdd} 388.33n 0 388.345n 0 388.355n {vdd} 391.653n {vdd} 391.663n 0 391.678n 0 391.688n {vdd} 394.986n {vdd} 394.996n 0 395.011n 0 395.021n {vdd} 398.319n {vdd} 398.329n 0 398.344n 0 398.354n {vdd} 401.653n {vdd} 401.663n 0 401.678n 0 401.688n {vdd} 404.986n {vdd} 404.996n 0 405.011n 0 405.021n {vdd} 408.319n {vdd} 408.329n 0 408.344n 0 408.354n {vdd} 411.653n {vdd} 411.663n 0 411.678n 0 411.688n {vdd} 414.986n {vdd} 414.996n 0 415.011n 0 415.021n {vdd} 415.319n {vdd} 415.329n 0 415.379n 0 415.389n {vdd} 418.653n {vdd} 418.663n 0 418.773n 0 418.783n {vdd})
Vsd sd 0 PWL(0 {vdd} 8.6566n {vdd} 8.6666n 0 8.7166n 0 8.7266n {vdd} 11.9899n {vdd} 11.9999n 0 12.1099n 0 12.1199n {vdd} 75.3226n {vdd} 75.3326n 0 75.3826n 0 75.3926n {vdd} 78.6559n {vdd} 78.6659n 0 78.7759n 0 78.7859n {vdd} 141.989n {vdd} 141.999n 0 142.049n 0 142.059n {vdd} 145.322n {vdd} 145.332n 0 145.442n 0 145.452n {vdd} 204.988n {vdd} 204.998n 0 205.013n 0 205.023n {vdd} 208.321n {vdd} 208.331n 0 208.346n 0 208.356n {vdd} 211.655n {vdd} 211.665n 0 211.68n 0 211.69n {vdd} 214.988n {vdd} 214.998n 0 215.013n 0 215.023n {vdd} 218.321n {vdd} 218.331n 0 218.346n 0 218.356n {vdd} 221.654n {vdd} 221.664n 0 221.679n 0 221.689n {vdd} 224.988n {vdd} 224.998n 0 225.013n 0 225.023n {vdd} 228.321n {vdd} 228.331n 0 228.346n 0 228.356n {vdd} 231.654n {vdd} 231.664n 0 231.679n 0 231.689n {vdd} 234.988n {vdd} 234.998n 0 235.013n 0 235.023n {vdd} 238.321n {vdd} 238.331n 0 238.346n 0 238.356n {vdd} 241.654n {vdd} 241.664n 0 241.679n 0 241.689n {vdd} 244.988n {vdd} 244.998n 0 245.013n 0 245.023n {vdd} 248.321n {vdd} 248.331n 0 248.346n 0 248.356n {vdd} 251.654n {vdd} 251.664n 0 251.679n 0 251.689n {vdd} 254.988n {vdd} 254.998n 0 255.013n 0 255.023n {vdd} 258.321n {vdd} 258.331n 0 258.346n 0 258.356n {vdd} 261.654n {vdd} 261.664n 0 261.679n 0 261.689n {vdd} 264.987n {vdd} 264.997n 0 265.012n 0 265.022n {vdd} 268.321n {vdd} 268.331n 0 268.346n 0 268.356n {vdd} 271.654n {vdd} 271.664n 0 271.679n 0 271.689n {vdd} 274.987n {vdd} 274.997n 0 275.012n 0 275.022n {vdd} 278.321n {vdd} 278.331n 0 278.346n 0 278.356n {vdd} 281.654n {vdd} 281.664n 0 281.679n 0 281.689n {vdd} 284.987n {vdd} 284.997n 0 285.012n 0 285.022n {vdd} 288.321n {vdd} 288.331n 0 288.346n 0 288.356n {vdd} 291.654n {vdd} 291.664n 0 291.679n 0 291.689n {vdd} 294.987n {vdd} 294.997n 0 295.012n 0 295.022n {vdd} 298.32n {vdd} 298.33n 0 298.345n 0 298.355n {vdd} 301.654n {vdd} 301.664n 0 301.679n 0 301.689n {vdd} 308.654n {vdd} 308.664n 0 308.714n 0 308.724n {vdd} 311.987n {vdd} 311.997n 0 312.107n 0 312.117n {vdd} 315.32n {vdd} 315.33n 0 318.345n 0 318.355n {vdd} 318.654n {vdd} 318.664n 0 321.679n 0 321.689n {vdd} 321.987n {vdd} 321.997n 0 325.012n 0 325.022n {vdd} 325.32n {vdd} 325.33n 0 328.345n 0 328.355n {vdd} 328.653n {vdd} 328.663n 0 331.678n 0 331.688n {vdd} 331.987n {vdd} 331.997n 0 335.012n 0 335.022n {vdd} 335.32n {vdd} 335.33n 0 338.345n 0 338.355n {vdd} 338.653n {vdd} 338.663n 0 341.678n 0 341.688n {vdd} 341.987n {vdd} 341.997n 0 345.012n 0 345.022n {vdd} 345.32n {vdd} 345.33n 0 348.345n 0 348.355n {vdd} 348.653n {vdd} 348.663n 0 351.678n 0 351.688n {vdd} 351.987n {vdd} 351.997n 0 355.012n 0 355.022n {vdd} 355.32n {vdd} 355.33n 0 358.345n 0 358.355n {vdd} 358.653n {vdd} 358.663n 0 361.678n 0 361.688n {vdd} 361.986n {vdd} 361.996n 0 365.011n 0 365.021n {vdd} 365.32n {vdd} 365.33n 0 368.345n 0 368.355n {vdd} 368.653n {vdd} 368.663n 0 371.678n 0 371.688n {vdd} 371.986n {vdd} 371.996n 0 375.011n 0 375.021n {vdd} 375.32n {vdd} 375.33n 0 378.345n 0 378.355n {vdd} 378.653n {vdd} 378.663n 0 381.678n 0 381.688n {vdd} 381.986n {vdd} 381.996n 0 385.011n 0 385.021n {vdd} 385.32n {vdd} 385.33n 0 388.345n 0 388.355n {vdd} 388.653n {vdd} 388.663n 0 391.678n 0 391.688n {vdd} 391.986n {vdd} 391.996n 0 395.011n 0 395.021n {vdd} 395.319n {vdd} 395.329n 0 398.344n 0 398.354n {vdd} 398.653n {vdd} 398.663n 0 401.678n 0 401.688n {vdd} 401.986n {vdd} 401.996n 0 405.011n 0 405.021n {vdd} 405.319n {vdd} 405.329n 0 408.344n 0 408.354n {vdd} 408.653n {vdd} 408.663n 0 411.678n 0 411.688n {vdd} 411.986n {vdd} 411.996n 0 415.011n 0 415.021n {vdd} 421.986n {vdd} 421.996n 0 422.046n 0 422.056n {vdd} 425.319n {vdd} 425.329n 0 425.439n 0 425.449n {vdd})
.options method=trap klu chgtol=1e-17 reltol=1e-4 rshunt=1e9
.control
tran 1p 428.662n 0 10p
meas tran qa0 integ i(vvc) from=1.7n to=4.5n
meas tran qa1 integ i(vvc) from=5.0333n to=7.8333n
meas tran qa2 integ i(vvc) from=8.3666n to=11.1666n
meas tran qa3 integ i(vvc) from=11.6999n to=14.4999n
meas tran qp0 integ i(vvc) from=68.366n to=71.166n
meas tran qp1 integ i(vvc) from=71.6993n to=74.4993n
meas tran qp2 integ i(vvc) from=75.0326n to=77.8326n
meas tran qp3 integ i(vvc) from=78.3659n to=81.1659n
meas tran qm0 integ i(vvc) from=135.032n to=137.832n
meas tran qm1 integ i(vvc) from=138.365n to=141.165n
meas tran qm2 integ i(vvc) from=141.699n to=144.499n
meas tran qm3 integ i(vvc) from=145.032n to=147.832n
meas tran iu0 avg i(vvc) from=202.498n to=204.498n
meas tran vu0 find v(x1.vbn) at=205.198n
meas tran iu1 avg i(vvc) from=205.831n to=207.831n
meas tran vu1 find v(x1.vbn) at=208.531n
meas tran iu2 avg i(vvc) from=209.165n to=211.165n
meas tran vu2 find v(x1.vbn) at=211.865n
meas tran iu3 avg i(vvc) from=212.498n to=214.498n
meas tran vu3 find v(x1.vbn) at=215.198n
meas tran iu4 avg i(vvc) from=215.831n to=217.831n
meas tran vu4 find v(x1.vbn) at=218.531n
meas tran iu5 avg i(vvc) from=219.164n to=221.164n
meas tran vu5 find v(x1.vbn) at=221.864n
meas tran iu6 avg i(vvc) from=222.498n to=224.498n
meas tran vu6 find v(x1.vbn) at=225.198n
meas tran iu7 avg i(vvc) from=225.831n to=227.831n
meas tran vu7 find v(x1.vbn) at=228.531n
meas tran iu8 avg i(vvc) from=229.164n to=231.164n
meas tran vu8 find v(x1.vbn) at=231.864n
meas tran iu9 avg i(vvc) from=232.498n to=234.498n
meas tran vu9 find v(x1.vbn) at=235.198n
meas tran iu10 avg i(vvc) from=235.831n to=237.831n
meas tran vu10 find v(x1.vbn) at=238.531n
meas tran iu11 avg i(vvc) from=239.164n to=241.164n
meas tran vu11 find v(x1.vbn) at=241.864n
meas tran iu12 avg i(vvc) from=242.498n to=244.498n
meas tran vu12 find v(x1.vbn) at=245.198n
meas tran iu13 avg i(vvc) from=245.831n to=247.831n
meas tran vu13 find v(x1.vbn) at=248.531n
meas tran iu14 avg i(vvc) from=249.164n to=251.164n
meas tran vu14 find v(x1.vbn) at=251.864n
meas tran iu15 avg i(vvc) from=252.498n to=254.498n
meas tran vu15 find v(x1.vbn) at=255.198n
meas tran iu16 avg i(vvc) from=255.831n to=257.831n
meas tran vu16 find v(x1.vbn) at=258.531n
meas tran iu17 avg i(vvc) from=259.164n to=261.164n
meas tran vu17 find v(x1.vbn) at=261.864n
meas tran iu18 avg i(vvc) from=262.497n to=264.497n
meas tran vu18 find v(x1.vbn) at=265.197n
meas tran iu19 avg i(vvc) from=265.831n to=267.831n
meas tran vu19 find v(x1.vbn) at=268.531n
meas tran iu20 avg i(vvc) from=269.164n to=271.164n
meas tran vu20 find v(x1.vbn) at=271.864n
meas tran iu21 avg i(vvc) from=272.497n to=274.497n
meas tran vu21 find v(x1.vbn) at=275.197n
meas tran iu22 avg i(vvc) from=275.831n to=277.831n
meas tran vu22 find v(x1.vbn) at=278.531n
meas tran iu23 avg i(vvc) from=279.164n to=281.164n
meas tran vu23 find v(x1.vbn) at=281.864n
meas tran iu24 avg i(vvc) from=282.497n to=284.497n
meas tran vu24 find v(x1.vbn) at=285.197n
meas tran iu25 avg i(vvc) from=285.831n to=287.831n
meas tran vu25 find v(x1.vbn) at=288.531n
meas tran iu26 avg i(vvc) from=289.164n to=291.164n
meas tran vu26 find v(x1.vbn) at=291.864n
meas tran iu27 avg i(vvc) from=292.497n to=294.497n
meas tran vu27 find v(x1.vbn) at=295.197n
meas tran iu28 avg i(vvc) from=295.83n to=297.83n
meas tran vu28 find v(x1.vbn) at=298.53n
meas tran iu29 avg i(vvc) from=299.164n to=301.164n
meas tran vu29 find v(x1.vbn) at=301.864n
meas tran qb0 integ i(vvc) from=301.697n to=304.497n
meas tran qb1 integ i(vvc) from=305.03n to=307.83n
meas tran qb2 integ i(vvc) from=308.364n to=311.164n
meas tran qb3 integ i(vvc) from=311.697n to=314.497n
meas tran id0 avg i(vvc) from=315.83n to=317.83n
meas tran vd0 find v(x1.vbn) at=318.53n
meas tran id1 avg i(vvc) from=319.164n to=321.164n
meas tran vd1 find v(x1.vbn) at=321.864n
meas tran id2 avg i(vvc) from=322.497n to=324.497n
meas tran vd2 find v(x1.vbn) at=325.197n
meas tran id3 avg i(vvc) from=325.83n to=327.83n
meas tran vd3 find v(x1.vbn) at=328.53n
meas tran id4 avg i(vvc) from=329.163n to=331.163n
meas tran vd4 find v(x1.vbn) at=331.863n
meas tran id5 avg i(vvc) from=332.497n to=334.497n
meas tran vd5 find v(x1.vbn) at=335.197n
meas tran id6 avg i(vvc) from=335.83n to=337.83n
meas tran vd6 find v(x1.vbn) at=338.53n
meas tran id7 avg i(vvc) from=339.163n to=341.163n
meas tran vd7 find v(x1.vbn) at=341.863n
meas tran id8 avg i(vvc) from=342.497n to=344.497n
meas tran vd8 find v(x1.vbn) at=345.197n
meas tran id9 avg i(vvc) from=345.83n to=347.83n
meas tran vd9 find v(x1.vbn) at=348.53n
meas tran id10 avg i(vvc) from=349.163n to=351.163n
meas tran vd10 find v(x1.vbn) at=351.863n
meas tran id11 avg i(vvc) from=352.497n to=354.497n
meas tran vd11 find v(x1.vbn) at=355.197n
meas tran id12 avg i(vvc) from=355.83n to=357.83n
meas tran vd12 find v(x1.vbn) at=358.53n
meas tran id13 avg i(vvc) from=359.163n to=361.163n
meas tran vd13 find v(x1.vbn) at=361.863n
meas tran id14 avg i(vvc) from=362.496n to=364.496n
meas tran vd14 find v(x1.vbn) at=365.196n
meas tran id15 avg i(vvc) from=365.83n to=367.83n
meas tran vd15 find v(x1.vbn) at=368.53n
meas tran id16 avg i(vvc) from=369.163n to=371.163n
meas tran vd16 find v(x1.vbn) at=371.863n
meas tran id17 avg i(vvc) from=372.496n to=374.496n
meas tran vd17 find v(x1.vbn) at=375.196n
meas tran id18 avg i(vvc) from=375.83n to=377.83n
meas tran vd18 find v(x1.vbn) at=378.53n
meas tran id19 avg i(vvc) from=379.163n to=381.163n
meas tran vd19 find v(x1.vbn) at=381.863n
meas tran id20 avg i(vvc) from=382.496n to=384.496n
meas tran vd20 find v(x1.vbn) at=385.196n
meas tran id21 avg i(vvc) from=385.83n to=387.83n
meas tran vd21 find v(x1.vbn) at=388.53n
meas tran id22 avg i(vvc) from=389.163n to=391.163n
meas tran vd22 find v(x1.vbn) at=391.863n
meas tran id23 avg i(vvc) from=392.496n to=394.496n
meas tran vd23 find v(x1.vbn) at=395.196n
meas tran id24 avg i(vvc) from=395.829n to=397.829n
meas tran vd24 find v(x1.vbn) at=398.529n
meas tran id25 avg i(vvc) from=399.163n to=401.163n
meas tran vd25 find v(x1.vbn) at=401.863n
meas tran id26 avg i(vvc) from=402.496n to=404.496n
meas tran vd26 find v(x1.vbn) at=405.196n
meas tran id27 avg i(vvc) from=405.829n to=407.829n
meas tran vd27 find v(x1.vbn) at=408.529n
meas tran id28 avg i(vvc) from=409.163n to=411.163n
meas tran vd28 find v(x1.vbn) at=411.863n
meas tran id29 avg i(vvc) from=412.496n to=414.496n
meas tran vd29 find v(x1.vbn) at=415.196n
meas tran qc0 integ i(vvc) from=415.029n to=417.829n
meas tran qc1 integ i(vvc) from=418.363n to=421.163n
meas tran qc2 integ i(vvc) from=421.696n to=424.496n
meas tran qc3 integ i(vvc) from=425.029n to=427.829n
let saup=1e6*(qa1-qa0)/60e-12
let sadn=-1e6*(qa3-qa2)/60e-12
let spup=1e6*(qp1-qp0)/60e-12
let spdn=-1e6*(qp3-qp2)/60e-12
let smup=1e6*(qm1-qm0)/60e-12
let smdn=-1e6*(qm3-qm2)/60e-12
let sbup=1e6*(qb1-qb0)/60e-12
let sbdn=-1e6*(qb3-qb2)/60e-12
let scup=1e6*(qc1-qc0)/60e-12
let scdn=-1e6*(qc3-qc2)/60e-12
print saup sadn spup spdn smup smdn sbup sbdn scup scdn
let cu0=1e6*iu0
let ru0=(saup+(spup-saup)*0.015)
let cu1=1e6*iu1
let ru1=(saup+(spup-saup)*0.0483333)
let cu2=1e6*iu2
let ru2=(saup+(spup-saup)*0.0816667)
let cu3=1e6*iu3
let ru3=(saup+(spup-saup)*0.115)
let cu4=1e6*iu4
let ru4=(saup+(spup-saup)*0.148333)
let cu5=1e6*iu5
let ru5=(saup+(spup-saup)*0.181667)
let cu6=1e6*iu6
let ru6=(saup+(spup-saup)*0.215)
let cu7=1e6*iu7
let ru7=(saup+(spup-saup)*0.248333)
let cu8=1e6*iu8
let ru8=(saup+(spup-saup)*0.281667)
let cu9=1e6*iu9
let ru9=(saup+(spup-saup)*0.315)
let cu10=1e6*iu10
let ru10=(saup+(spup-saup)*0.348333)
let cu11=1e6*iu11
let ru11=(saup+(spup-saup)*0.381667)
let cu12=1e6*iu12
let ru12=(saup+(spup-saup)*0.415)
let cu13=1e6*iu13
let ru13=(saup+(spup-saup)*0.448333)
let cu14=1e6*iu14
let ru14=(saup+(spup-saup)*0.481667)
let cu15=1e6*iu15
let ru15=(saup+(spup-saup)*0.515)
let cu16=1e6*iu16
let ru16=(saup+(spup-saup)*0.548333)
let cu17=1e6*iu17
let ru17=(saup+(spup-saup)*0.581667)
let cu18=1e6*iu18
let ru18=(saup+(spup-saup)*0.615)
let cu19=1e6*iu19
let ru19=(saup+(spup-saup)*0.648333)
let cu20=1e6*iu20
let ru20=(saup+(spup-saup)*0.681667)
let cu21=1e6*iu21
let ru21=(saup+(spup-saup)*0.715)
let cu22=1e6*iu22
let ru22=(saup+(spup-saup)*0.748333)
let cu23=1e6*iu23
let ru23=(saup+(spup-saup)*0.781667)
let cu24=1e6*iu24
let ru24=(saup+(spup-saup)*0.815)
let cu25=1e6*iu25
let ru25=(saup+(spup-saup)*0.848333)
let cu26=1e6*iu26
let ru26=(saup+(spup-saup)*0.881667)
let cu27=1e6*iu27
let ru27=(saup+(spup-saup)*0.915)
let cu28=1e6*iu28
let ru28=(saup+(spup-saup)*0.948333)
let cu29=1e6*iu29
let ru29=(saup+(spup-saup)*0.981667)
compose tu values cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16 cu17 cu18 cu19 cu20 cu21 cu22 cu23 cu24 cu25 cu26 cu27 cu28 cu29
compose gu values ru0 ru1 ru2 ru3 ru4 ru5 ru6 ru7 ru8 ru9 ru10 ru11 ru12 ru13 ru14 ru15 ru16 ru17 ru18 ru19 ru20 ru21 ru22 ru23 ru24 ru25 ru26 ru27 ru28 ru29
let wu=vecmax(abs(tu/gu-1))
let xu=vecmax(abs(tu/saup-1))
print cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16 cu17 cu18 cu19 cu20 cu21 cu22 cu23 cu24 cu25 cu26 cu27 cu28 cu29
print ru0 ru1 ru2 ru3 ru4 ru5 ru6 ru7 ru8 ru9 ru10 ru11 ru12 ru13 ru14 ru15 ru16 ru17 ru18 ru19 ru20 ru21 ru22 ru23 ru24 ru25 ru26 ru27 ru28 ru29
print vu0 vu1 vu2 vu3 vu4 vu5 vu6 vu7 vu8 vu9 vu10 vu11 vu12 vu13 vu14 vu15 vu16 vu17 vu18 vu19 vu20 vu21 vu22 vu23 vu24 vu25 vu26 vu27 vu28 vu29
let cd0=-1e6*id0
let rd0=(sadn+(spdn-sadn)*0.97)
let cd1=-1e6*id1
let rd1=(sadn+(spdn-sadn)*0.903333)
let cd2=-1e6*id2
let rd2=(sadn+(spdn-sadn)*0.836667)
let cd3=-1e6*id3
let rd3=(sadn+(spdn-sadn)*0.77)
let cd4=-1e6*id4
let rd4=(sadn+(spdn-sadn)*0.703333)
let cd5=-1e6*id5
let rd5=(sadn+(spdn-sadn)*0.636667)
let cd6=-1e6*id6
let rd6=(sadn+(spdn-sadn)*0.57)
let cd7=-1e6*id7
let rd7=(sadn+(spdn-sadn)*0.503333)
let cd8=-1e6*id8
let rd8=(sadn+(spdn-sadn)*0.436667)
let cd9=-1e6*id9
let rd9=(sadn+(spdn-sadn)*0.37)
let cd10=-1e6*id10
let rd10=(sadn+(spdn-sadn)*0.303333)
let cd11=-1e6*id11
let rd11=(sadn+(spdn-sadn)*0.236667)
let cd12=-1e6*id12
let rd12=(sadn+(spdn-sadn)*0.17)
let cd13=-1e6*id13
let rd13=(sadn+(spdn-sadn)*0.103333)
let cd14=-1e6*id14
let rd14=(sadn+(spdn-sadn)*0.0366667)
let cd15=-1e6*id15
let rd15=(sadn+(smdn-sadn)*0.03)
let cd16=-1e6*id16
let rd16=(sadn+(smdn-sadn)*0.0966667)
let cd17=-1e6*id17
let rd17=(sadn+(smdn-sadn)*0.163333)
let cd18=-1e6*id18
let rd18=(sadn+(smdn-sadn)*0.23)
let cd19=-1e6*id19
let rd19=(sadn+(smdn-sadn)*0.296667)
let cd20=-1e6*id20
let rd20=(sadn+(smdn-sadn)*0.363333)
let cd21=-1e6*id21
let rd21=(sadn+(smdn-sadn)*0.43)
let cd22=-1e6*id22
let rd22=(sadn+(smdn-sadn)*0.496667)
let cd23=-1e6*id23
let rd23=(sadn+(smdn-sadn)*0.563333)
let cd24=-1e6*id24
let rd24=(sadn+(smdn-sadn)*0.63)
let cd25=-1e6*id25
let rd25=(sadn+(smdn-sadn)*0.696667)
let cd26=-1e6*id26
let rd26=(sadn+(smdn-sadn)*0.763333)
let cd27=-1e6*id27
let rd27=(sadn+(smdn-sadn)*0.83)
let cd28=-1e6*id28
let rd28=(sadn+(smdn-sadn)*0.896667)
let cd29=-1e6*id29
let rd29=(sadn+(smdn-sadn)*0.963333)
compose td values cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14 cd15 cd16 cd17 cd18 cd19 cd20 cd21 cd22 cd23 cd24 cd25 cd26 cd27 cd28 cd29
compose gd values rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29
let wd=vecmax(abs(td/gd-1))
let xd=vecmax(abs(td/sadn-1))
print cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14 cd15 cd16 cd17 cd18 cd19 cd20 cd21 cd22 cd23 cd24 cd25 cd26 cd27 cd28 cd29
print rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29
print vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 vd8 vd9 vd10 vd11 vd12 vd13 vd14 vd15 vd16 vd17 vd18 vd19 vd20 vd21 vd22 vd23 vd24 vd25 vd26 vd27 vd28 vd29
let dpk=v(x1.park)-v(vctrl)
let park_hi_mv=1e3*vecmax(dpk)
let park_lo_mv=1e3*vecmin(dpk)
print park_hi_mv park_lo_mv
let worst_up_pct=100*wu
let worst_dn_pct=100*wd
let worst_up_vc_pct=100*xu
let worst_dn_vc_pct=100*xd
let fail=(wu gt 0.1)+(wd gt 0.1)
print fail worst_up_pct worst_dn_pct worst_up_vc_pct worst_dn_vc_pct
.endc
.end
