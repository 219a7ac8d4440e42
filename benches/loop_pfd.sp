* rannoch-clock loop bench: the PFD's transfer for the model's side of the step comparison, with the
* blocks and loads of the settling run (benches/loop_behav.sp) but the loop open: refbuf, pfd, cp,
* lpf, bias, lockwin and vwin on transistors, wired as in spice/pll.sp; vctrl and C1's node start at
* the preset voltage (the filter free, preset off, as in the settling run); the pump's output runs
* through a 0 V sense source (Vsns, current positive into vctrl). fb comes from a driver with 20 ps
* edges through 1 kOhm (the settling run's fb driver), one rising edge a reference cycle, each at its
* own phase error, placed by the bench; the pump code and the static controls come from a tie supply
* through 1 kOhm, the pump enabled by an edge before the first reference edge.
* Template for build/bin/rbench loop (tools/rbench/loop_model.cpp), which fills the double-braced
* fields: the pump code, the preset voltage, the pump's enable, fb's source, the stop time and the
* step control.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tref = {1/300e6}
.param tedge = 25p

Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
.subckt looppfd_tie out hi vss v=0
R1 out n {1k}
Vx n vss {v}
.ends looppfd_tie
Xi0 icp0 tie 0 looppfd_tie v={{icp0}}
Xi1 icp1 tie 0 looppfd_tie v={{icp1}}
Xi2 icp2 tie 0 looppfd_tie v={{icp2}}
Xi3 icp3 tie 0 looppfd_tie v={{icp3}}
Xen aen tie 0 looppfd_tie v={vdd}
Xpre preset tie 0 looppfd_tie v=0
* pump enable: low through the operating point (as in the settling run, where the logic raises it),
* then a real edge through 1 kOhm while ref and fb are both low
Vcpen cpsrc 0 PWL(0 0 {{t_cpen}} 0 {{{t_cpen}}+tedge} {vdd})
Rcpen cpsrc cp_en 1k

* ---- reference: 300 MHz from a source with real edges through the 50 Ohm of the line
Vref refsrc 0 PULSE(0 {vdd} {{t_ref}} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
* ---- fb: a supply-level source with 20 ps edges through 1 kOhm
Vfb fbsrc 0 PWL({{fb_pwl}})
Rfb fbsrc fb 1k

* ---- transistor blocks, wired as in spice/pll.sp
Xrefbuf refclk_in ref vdd 0 refbuf
Xpfd ref fb cp_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 cp_en ibias_cp cpo vdd 0 cp
Vsns cpo vctrl 0
Xlpf vctrl vmid preset vdd 0 lpf
Xbias aen ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Xlockwin up dn ref wide vdd 0 lockwin
Xvwin vctrl vlo vhi ref lo hi vdd 0 vwin
* the receivers of ibias_vco and ibias_dd, whose blocks are not in this run: their input diodes, as
* drawn in spice/vco.sp (N10) and spice/dutydet.sp (Nib)
Nvd ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndd ibias_dd ibias_dd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* the oscillator's load on vctrl: its V-I input device with its degeneration, as drawn in
* spice/vco.sp (N21, R20), the drain held at vdd
Nvi vdd vctrl vsv 0 nmos_slvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Rvi vsv 0 {5000*rfac}
* crossing-wire loads, as in spice/pll.sp
Cx_ref ref 0 {cwx*cfac}
Cx_fb fb 0 {cwx*cfac}
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
Cx_ibvco ibias_vco 0 {cwx*cfac}
Cx_ibdd ibias_dd 0 {cwx*cfac}
Cx_vlo vlo 0 {cwx*cfac}
Cx_vhi vhi 0 {cwx*cfac}
Cx_wide wide 0 {cwx*cfac}
Cx_lo lo 0 {cwx*cfac}
Cx_hi hi 0 {cwx*cfac}
Cx_i3 icp3 0 {cwx*cfac}
Cx_i2 icp2 0 {cwx*cfac}
Cx_i1 icp1 0 {cwx*cfac}
Cx_i0 icp0 0 {cwx*cfac}
Cx_pre preset 0 {cwx*cfac}
Cx_cpen cp_en 0 {cwx*cfac}
Cx_aen aen 0 {cwx*cfac}

* Start as the settling run does: the preset voltage on vctrl and C1's node (.ic), 1 GOhm from every
* node to ground for the dynamic nodes (rshunt); the PFD's and lockwin's storage nodes in their reset
* state, as the pfdcp bench starts them (benches/pfdcp.sp: without them the operating point failed at
* ff). Step control from the bench (docs/notes/loop-settling-steps.md); {{numerics}} is the solver
* (KLU, or Sparse when KLU finds no operating point).
.ic v(vctrl)={{vctrl0}} v(xlpf.nc1)={{vctrl0}}
.ic v(xpfd.xu.ub)={vdd} v(xpfd.xd.ub)={vdd} v(xpfd.xu.xd)={vdd} v(xpfd.xd.xd)={vdd}
+ v(xpfd.xu.xs)={vdd} v(xpfd.xd.xs)={vdd} v(xlockwin.sb)={vdd} v(xlockwin.xff.sl)={vdd}
.options {{numerics}} rshunt=1e9 {{options}}
.save v(ref) v(fb) v(refsrc) v(up) v(dn) i(vsns) v(vctrl) v(vmid) v(vlo) v(vhi)
.tran 1p {{tstop}} 0 {{tmax}}
.end
