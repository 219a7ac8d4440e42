* blocks_delay: the dividers' and the reference buffer's delays for the loop model, at the corner
* (template for tools/rbench/blocks_meas.cpp, measure_delays; rbench fills the double-braced fields).
* div2 -> fbdiv and refbuf, each loaded as in spice/pll.sp: ckp also drives outbuf's 1-fin input
* inverter; fb drives the pfd, the logic's feedback clock (a 2-fin inverter stands for its clock
* buffer) and its crossing wire; ref drives the pfd, lockwin, vwin's clock, the logic's clock (a
* 2-fin inverter) and its crossing wire. The pfd runs (en high), so its outputs load lockwin.
* The oscillator: a pulse source with 15 ps edges at fvco through two 4-fin inverters, as the VCO's
* output driver. The reference: 300 MHz, 25 ps edges, through the line's 50 ohm. Logic-driven pins
* (sel, en) through 1 kOhm from a tie supply. The counter starts at its terminal count (state 0), div2
* in its evaluate phase, every other node at 0 V with the supplies on (uic).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fvco={{fvco}}
.param tref={1/300e6}
.param tedge=25p
.param vsel0={{sel0}}
.param vsel1={{sel1}}

Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
* --- oscillator stand-in and the loads of ckp ---
Vck cks 0 PULSE(0 {vdd} 0 15p 15p {0.5/fvco-15p} {1/fvco})
Nb1p c1 cks tie tie pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb1n c1 cks 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb2p ckp c1 tie tie pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb2n ckp c1 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* outbuf's input inverter on ckp (1 fin, lvt), its output on a local wire
Nobp ob ckp tie tie pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nobn ob ckp 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Cob ob 0 {cwl*cfac}
Cx_ckp ckp 0 {cwx*cfac}
* --- dividers ---
Xd2 ckp ck2 vdd 0 div2
Cx_ck2 ck2 0 {cwx*cfac}
Vs0 s0s 0 {vsel0*vdd}
Rs0 s0s sel0 1k
Vs1 s1s 0 {vsel1*vdd}
Rs1 s1s sel1 1k
Cx_s0 sel0 0 {cwx*cfac}
Cx_s1 sel1 0 {cwx*cfac}
Xfb ck2 sel0 sel1 fb vdd 0 fbdiv
Cx_fb fb 0 {cwx*cfac}
* --- reference ---
Vref refsrc 0 PULSE(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
Cx_rin refclk_in 0 {cwx*cfac}
Xrb refclk_in ref vdd 0 refbuf
Cx_ref ref 0 {cwx*cfac}
* --- the PFD and what reads ref and fb ---
Ven ens 0 {vdd}
Ren ens en 1k
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Xlw up dn ref wide vdd 0 lockwin
Cx_wide wide 0 {cwx*cfac}
* vwin's inputs held inside the window (vctrl at vdd/2 through the filter's 10 kOhm, vlo and vhi
* through the divider's 100 kOhm)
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
* the logic's clock buffers on ref and fb (2-fin inverters)
Nlrp lr ref tie tie pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlrn lr ref 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlfp lf fb tie tie pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlfn lf fb 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Clr lr 0 {cwl*cfac}
Clf lf 0 {cwl*cfac}

.ic v(c1)={vdd} v(xd2.ckn)={vdd} v(xd2.qb)=0 v(xd2.y)={vdd} v(xd2.qo)={vdd} v(ck2)=0
+ v(xfb.ckb)={vdd} v(xfb.ckl)=0
+ v(xfb.s0)=0 v(xfb.s0b)={vdd} v(xfb.xf0.s)={vdd} v(xfb.xf0.m)=0 v(xfb.xf0.mb)={vdd}
+ v(xfb.s1)=0 v(xfb.s1b)={vdd} v(xfb.xf1.s)={vdd} v(xfb.xf1.m)=0 v(xfb.xf1.mb)={vdd}
+ v(xfb.s2)=0 v(xfb.s2b)={vdd} v(xfb.xf2.s)={vdd} v(xfb.xf2.m)=0 v(xfb.xf2.mb)={vdd} v(fb)=0
+ v(vctrl)={vdd/2} v(vlo)={0.357*vdd} v(vhi)={0.643*vdd}
* The PFD's two halves start in their reset state (ub, xd, xs high: both outputs low, both decisions
* precharged), as pfdcp.sp starts them: with the clear la the operating point otherwise found no
* solution in some decks (docs/notes/pfd-op-start-state.md).
.ic v(xpfd.xu.ub)={vdd} v(xpfd.xd.ub)={vdd} v(xpfd.xu.xd)={vdd} v(xpfd.xd.xd)={vdd} v(xpfd.xu.xs)={vdd} v(xpfd.xd.xs)={vdd}
.options method=trap
.save v(ckp) v(ck2) v(fb) v(refsrc) v(refclk_in) v(ref)
* the step is held at 1 ps (2 ps stopped ngspice at a clock edge in the dividers' design deck)
.tran 1p {{tstop}} 0 1p uic
.end
