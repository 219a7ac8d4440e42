* noise_edge: the slopes of the edges that reach the PFD, refbuf's ref and the dividers' fb (div2 ->
* fbdiv at N = 16), at each stage's crossing, for the random-jitter estimate (template for
* tools/rbench/loop_noise.cpp, measure_edge_noise; the stages' noise at their frozen switching points
* comes from benches/noise_edge_op.sp). rbench fills <tstop>.
* The circuit is blocks_delay.sp's: div2 -> fbdiv and refbuf, each loaded as in spice/pll.sp (ckp
* also drives outbuf's 1-fin input inverter; fb and ref drive the pfd, the logic's clock buffer and
* lockwin / vwin, with their crossing wires). The oscillator is a pulse source with 15 ps edges at
* 4.8 GHz through two 4-fin inverters (its output driver); the reference 300 MHz with 25 ps edges
* through the line's 50 ohm. The PFD runs (en high), so its outputs load lockwin.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fvco=4.8e9
.param tref={1/300e6}
.param tedge=25p

Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
* --- oscillator stand-in and the loads of ckp ---
Vck cks 0 DC 0 PULSE(0 {vdd} 0 15p 15p {0.5/fvco-15p} {1/fvco})
Nb1p c1 cks tie tie pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb1n c1 cks 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb2p ckp c1 tie tie pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb2n ckp c1 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nobp ob ckp tie tie pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nobn ob ckp 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Cob ob 0 {cwl*cfac}
Cx_ckp ckp 0 {cwx*cfac}
* --- dividers at N = 16 (sel = 11) ---
Xd2 ckp ck2 vdd 0 div2
Cx_ck2 ck2 0 {cwx*cfac}
Vs0 s0s 0 {vdd}
Rs0 s0s sel0 1k
Vs1 s1s 0 {vdd}
Rs1 s1s sel1 1k
Cx_s0 sel0 0 {cwx*cfac}
Cx_s1 sel1 0 {cwx*cfac}
Xfb ck2 sel0 sel1 fb vdd 0 fbdiv
Cx_fb fb 0 {cwx*cfac}
* --- reference ---
Vref refsrc 0 DC 0 PULSE(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
Cx_rin refclk_in 0 {cwx*cfac}
Xrb refclk_in ref vdd 0 refbuf
Cx_ref ref 0 {cwx*cfac}
* --- the PFD (en low) and what reads ref and fb ---
Ven ens 0 {vdd}
Ren ens en 1k
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Xlw up dn ref wide vdd 0 lockwin
Cx_wide wide 0 {cwx*cfac}
Vvc vcs 0 {vdd/2}
Rvc vcs vctrl 10k
Cvc vctrl 0 {0.73p*cfac}
Vvl vls 0 {0.357*vdd}
Rvl vls vlo 100k
Vvh vhs 0 {0.643*vdd}
Rvh vhs vhi 100k
Xvw vctrl vlo vhi ref lo hi vdd 0 vwin
Cx_lo lo 0 {cwx*cfac}
Cx_hi hi 0 {cwx*cfac}
Nlrp lr ref tie tie pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlrn lr ref 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlfp lf fb tie tie pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlfn lf fb 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Clr lr 0 {cwl*cfac}
Clf lf 0 {cwl*cfac}

* the transient's start state (blocks_delay.sp's): the counter at its terminal count
.ic v(c1)={vdd} v(xd2.ckn)={vdd} v(xd2.qb)=0 v(xd2.y)={vdd} v(xd2.qo)={vdd} v(ck2)=0
+ v(xfb.ckb)={vdd} v(xfb.ckl)=0
+ v(xfb.s0)=0 v(xfb.s0b)={vdd} v(xfb.xf0.s)={vdd} v(xfb.xf0.m)=0 v(xfb.xf0.mb)={vdd}
+ v(xfb.s1)=0 v(xfb.s1b)={vdd} v(xfb.xf1.s)={vdd} v(xfb.xf1.m)=0 v(xfb.xf1.mb)={vdd}
+ v(xfb.s2)=0 v(xfb.s2b)={vdd} v(xfb.xf2.s)={vdd} v(xfb.xf2.m)=0 v(xfb.xf2.mb)={vdd} v(fb)=0
+ v(vctrl)={vdd/2} v(vlo)={0.357*vdd} v(vhi)={0.643*vdd}
+ v(xpfd.xu.ub)={vdd} v(xpfd.xd.ub)={vdd} v(xpfd.xu.xd)={vdd} v(xpfd.xd.xd)={vdd} v(xpfd.xu.xs)={vdd} v(xpfd.xd.xs)={vdd}
.options method=trap sparse
.save v(refsrc) v(refclk_in) v(xrb.r1) v(ref) v(ckp) v(xd2.ckn) v(xd2.y) v(xd2.qb) v(xd2.qo) v(ck2) v(xfb.ckb) v(xfb.ckl)
+ v(xfb.xf2.s) v(xfb.s2) v(xfb.s2b) v(fb)
.tran 1p {{tstop}} 0 1p uic
.end
