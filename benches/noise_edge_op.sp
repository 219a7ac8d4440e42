* noise_edge_op: the stages on the paths of refbuf's ref and the dividers' fb (div2 -> fbdiv at
* N = 16) frozen one at a time at their switching points, for the random-jitter estimate (template
* for tools/rbench/loop_noise.cpp, measure_edge_noise): ngspice's devices are silent in transient,
* so each stage's output noise is taken from .noise with its input held where its output sits at
* vdd / 2 (found by a DC sweep of that hold), and divided by its slope there (benches/noise_edge.sp's
* transient with the real loads). rbench fills <analyses>: the DC sweeps, or the operating points
* and noise analyses with their write lines.
* The circuit is noise_edge.sp's, but for ref's and fb's loads: the pfd, lockwin and vwin hold
* latches clocked by ref or fb, which have no operating point with their clock at mid-rail, so here
* each stands as the gates it puts on that net (an inverter of the same devices and fins, into a
* wire's load): on ref the PFD's input NAND (lvt 2 P / 3 N fins), lockwin's delay inverter (lvt 1 / 1),
* vwin's sense amplifier (lvt 6 P / 4 N) and clock inverter (rvt 4 / 4); on fb the PFD's NAND. The
* logic's clock buffers are 2-fin inverters as in noise_edge.sp. The reference's 50 ohm is noiseless
* (the reference's own noise is the SoC's).
* Holds: every node on the two paths, and the dividers' latching nodes off the path, each through
* Rh_* (noiseless) from Vh_* at its level just before the edge (refclk_in low, ref low; ckp high,
* about to fall; the counter at its terminal count, each master holding the next state 111, fb low).
* rbench closes them all (1 mOhm) so that every node is defined at DC, then opens the hold of the
* frozen stage's output and moves the hold of its input (and of any input that has switched by
* then). A held node's own noise (the previous stage's) is shorted there: each stage's noise is its
* own, and the stages add as independent sources.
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
Rref refsrc refclk_in 50 noisy=0
Cx_rin refclk_in 0 {cwx*cfac}
Xrb refclk_in ref vdd 0 refbuf
Cx_ref ref 0 {cwx*cfac}
* --- ref's and fb's loads: each block's gates on the net as an inverter of the same devices
Npfr1 lpr ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Npfr2 lpr ref 0 0 nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08
Nlwr1 llw ref vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nlwr2 llw ref 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nvwr1 lvw ref vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.7e-08
Nvwr2 lvw ref 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=1.458e-15 psej=1.62e-07 pdej=2.7e-08
Nvwc1 lvc ref vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=1.458e-15 psej=1.62e-07 pdej=2.7e-08
Nvwc2 lvc ref 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=1.458e-15 psej=1.62e-07 pdej=2.7e-08
Npff1 lpf fb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Npff2 lpf fb 0 0 nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08
Clpr lpr 0 {cwl*cfac}
Cllw llw 0 {cwl*cfac}
Clvw lvw 0 {cwl*cfac}
Clvc lvc 0 {cwl*cfac}
Clpf lpf 0 {cwl*cfac}
Nlrp lr ref tie tie pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlrn lr ref 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlfp lf fb tie tie pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlfn lf fb 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Clr lr 0 {cwl*cfac}
Clf lf 0 {cwl*cfac}

* --- holds (above): open (1e15 ohm) as written, closed by rbench
Vh_rin h_rin 0 DC {0} AC 1
Rh_rin h_rin refclk_in 1e15 noisy=0
Vh_r1 h_r1 0 DC {vdd} AC 1
Rh_r1 h_r1 xrb.r1 1e15 noisy=0
Vh_ref h_ref 0 DC {0} AC 1
Rh_ref h_ref ref 1e15 noisy=0
Vh_ckp h_ckp 0 DC {vdd} AC 1
Rh_ckp h_ckp ckp 1e15 noisy=0
Vh_ckn h_ckn 0 DC {0} AC 1
Rh_ckn h_ckn xd2.ckn 1e15 noisy=0
Vh_x h_x 0 DC {vdd} AC 1
Rh_x h_x xd2.x 1e15 noisy=0
Vh_y h_y 0 DC {vdd} AC 1
Rh_y h_y xd2.y 1e15 noisy=0
Vh_qb h_qb 0 DC {0} AC 1
Rh_qb h_qb xd2.qb 1e15 noisy=0
Vh_qo h_qo 0 DC {vdd} AC 1
Rh_qo h_qo xd2.qo 1e15 noisy=0
Vh_ck2 h_ck2 0 DC {0} AC 1
Rh_ck2 h_ck2 ck2 1e15 noisy=0
Vh_ckb h_ckb 0 DC {vdd} AC 1
Rh_ckb h_ckb xfb.ckb 1e15 noisy=0
Vh_ckl h_ckl 0 DC {0} AC 1
Rh_ckl h_ckl xfb.ckl 1e15 noisy=0
Vh_mb h_mb 0 DC {0} AC 1
Rh_mb h_mb xfb.xf2.mb 1e15 noisy=0
Vh_s h_s 0 DC {vdd} AC 1
Rh_s h_s xfb.xf2.s 1e15 noisy=0
Vh_s2 h_s2 0 DC {0} AC 1
Rh_s2 h_s2 xfb.s2 1e15 noisy=0
Vh_s2b h_s2b 0 DC {vdd} AC 1
Rh_s2b h_s2b xfb.s2b 1e15 noisy=0
Vh_fb h_fb 0 DC {0} AC 1
Rh_fb h_fb fb 1e15 noisy=0

Vh_m0 h_m0 0 DC {vdd} AC 1
Rh_m0 h_m0 xfb.xf0.m 1e15 noisy=0
Vh_mb0 h_mb0 0 DC {0} AC 1
Rh_mb0 h_mb0 xfb.xf0.mb 1e15 noisy=0
Vh_sl0 h_sl0 0 DC {vdd} AC 1
Rh_sl0 h_sl0 xfb.xf0.s 1e15 noisy=0
Vh_q0 h_q0 0 DC {0} AC 1
Rh_q0 h_q0 xfb.s0 1e15 noisy=0
Vh_m1 h_m1 0 DC {vdd} AC 1
Rh_m1 h_m1 xfb.xf1.m 1e15 noisy=0
Vh_mb1 h_mb1 0 DC {0} AC 1
Rh_mb1 h_mb1 xfb.xf1.mb 1e15 noisy=0
Vh_sl1 h_sl1 0 DC {vdd} AC 1
Rh_sl1 h_sl1 xfb.xf1.s 1e15 noisy=0
Vh_q1 h_q1 0 DC {0} AC 1
Rh_q1 h_q1 xfb.s1 1e15 noisy=0
Vh_m2 h_m2 0 DC {vdd} AC 1
Rh_m2 h_m2 xfb.xf2.m 1e15 noisy=0

* rshunt: 1 nS from every node to ground, noiseless (a conductance, not a resistor device): without
* it the operating points with the holds closed found no solution (nan at the oscillator stand-in's
* node in source stepping); 1 nS is far below any switching node's conductance here.
.options method=trap sparse rshunt=1e9
.control
set appendwrite
{{analyses}}
.endc
.end
