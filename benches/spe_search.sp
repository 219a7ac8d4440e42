* spe_search: the open-loop part of the static-phase-error bench (tools/rbench/bench_spe.cpp).
* refbuf, pfd, cp and bias on transistors; vctrl held by a source at the control voltage that gives
* 4.8 GHz (the closed run's lock point), so that the pump's net charge per reference cycle can be
* read against the phase error at the PFD's inputs. fb comes from the same behavioural source as in
* the closed run (benches/spe_loop.sp): a clock whose phase in cycles is fref*time - 1/4 + theta,
* with edges of about 20 ps (10-90 %), through 1 kOhm; theta (node thp) is stepped by the bench in
* the middle of fb's low half, one value per reference cycle: a larger theta moves fb earlier.
* Fields: <icp0>..<icp3> (0 or {vdd}), <vctrl>, <t_en>, <t_ref_shift>, <theta_pwl>,
* <tstop>, <tmax>, <alters> (mismatch), <raw>.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tref = {1/300e6}
.param fref = 300e6
.param tedge = 25p

Vdd vdd 0 {vdd}
* codes and static enables through 1 kOhm from supply-level sources
.subckt spe_tie out vss v=0
R1 out n {1k}
Vx n vss {v}
.ends spe_tie
Xi0 i0 0 spe_tie v={{icp0}}
Xi1 i1 0 spe_tie v={{icp1}}
Xi2 i2 0 spe_tie v={{icp2}}
Xi3 i3 0 spe_tie v={{icp3}}
Xen en 0 spe_tie v={vdd}
* pump and PFD enable: low at the operating point (PFD outputs held low, the pump's legs parked on
* its dump node, so its balance servo starts settled), rising with a real edge at <t_en>
Vcpen cpsrc 0 PWL(0 0 {{t_en}} 0 {{{t_en}}+tedge} {vdd})
Rcpen cpsrc cp_en 1k

Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
* the bias block's other outputs, loaded as in their blocks (the diodes N10 of spice/vco.sp and Nib
* of spice/dutydet.sp)
Nlv ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nld ibias_dd ibias_dd vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Xrefbuf refclk_in ref vdd 0 refbuf
Xpfd ref fb cp_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb i0 i1 i2 i3 cp_en ibias_cp vctrl vdd 0 cp
* the other loads of ref, up and dn in spice/pll.sp, as their input gates (lockwin and vwin are not in
* this deck): lockwin's NOR2 on up and dn; on ref, one inverter with the gate of vwin's two latches'
* clock devices (8 NMOS and 12 PMOS fins) and lockwin's first delay stage (1 and 1)
Nlw1 lw1 up vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nlw2 lwo dn lw1 vdd pmos_lvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Nlw3 lwo up 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nlw4 lwo dn 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Cx_lwo lwo 0 {cwl*cfac}
Nrl1 rlo ref vdd vdd pmos_lvt l=20n nfin=13 asej=9.477e-15 adej=4.738e-15 psej=4.05e-07 pdej=2.7e-08
Nrl2 rlo ref 0 0 nmos_lvt l=20n nfin=9 asej=6.561e-15 adej=3.28e-15 psej=2.97e-07 pdej=2.7e-08
Cx_rlo rlo 0 {cwl*cfac}

* crossing-wire loads on the nets between blocks, as in spice/pll.sp
Cx_ref ref 0 {cwx*cfac}
Cx_fb fb 0 {cwx*cfac}
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_i0 i0 0 {cwx*cfac}
Cx_i1 i1 0 {cwx*cfac}
Cx_i2 i2 0 {cwx*cfac}
Cx_i3 i3 0 {cwx*cfac}
Cx_en en 0 {cwx*cfac}
Cx_cpen cp_en 0 {cwx*cfac}

* reference: 300 MHz from a source with 25 ps edges through the 50 Ohm of the line; its edges'
* mid-points at (k + 1/4) tref plus <t_ref_shift>
Vref refsrc 0 PULSE(0 {vdd} {tref/4-tedge/2+({{t_ref_shift}})} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
* vctrl held at the lock point; its current is the pump's output (positive: into vctrl)
Vvc vctrl 0 {{vctrl}}

* fb: behavioural clock (the only behavioural part), edges through 1 kOhm
Vth thp 0 PWL({{theta_pwl}})
Bfb fbsrc 0 V={vdd}/2*(1+tanh(50*sin(2*pi*({fref}*time-0.25+v(thp)))))
Rfb fbsrc fb 1k
* the delay chains' run after ref's falling edge (both PFD halves together in lock): a 2 ps largest
* step from 20 ps before its mid-point for 250 ps (about twice the chains' run at ss), the deck's
* <tmax> elsewhere. At a coarser step there the fb half's clear stack (nodes ln1..ln3) made ngspice's
* Newton iteration run away at ff and stop the run (benches/step_window.va,
* docs/notes/spe-ff-closed-stop.md)
.model spe_stepwin step_window period={tref} tw={3*tref/4-20p+({{t_ref_shift}})} width=250p hmax=2p
Nsw 0 spe_stepwin

* rshunt: 1 GOhm from every node to ground for the PFD's dynamic nodes at the operating point;
* chgtol: the kit's fF-scale charges need it for the step control (the default lets the step run
* over the PFD's delay chain and the run aborts)
* The PFD's two halves start in their reset state (ub, xd, xs high: both outputs low, both decisions
* precharged), as pfdcp.sp starts them: with the clear la the operating point otherwise found no
* solution in some decks (docs/notes/pfd-op-start-state.md).
.ic v(xpfd.xu.ub)={vdd} v(xpfd.xd.ub)={vdd} v(xpfd.xu.xd)={vdd} v(xpfd.xd.xd)={vdd} v(xpfd.xu.xs)={vdd} v(xpfd.xd.xs)={vdd}
.options {{numerics}} rshunt=1e9 chgtol=1e-16
.control
pre_osdi $ROOT/build/osdi/step_window.osdi
{{alters}}
tran 1p {{tstop}} 0 {{tmax}}
write {{raw}} v(ref) v(fb) i(vvc) v(thp)
.endc
.end
