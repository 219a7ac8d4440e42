* pfdcp: the PFD and the pump as in the top level, one phase error per reference cycle.
* Template for build/bin/rbench pfdcp (tools/rbench/pfd_transfer.cpp fills the double-braced fields).
* refclk_in from a 300 MHz source with real edges through the line's 50 Ohm into refbuf; fb from a
* driver with a source resistance (1 kOhm from a supply-level source with 25 ps edges) whose edges
* the bench places, one a reference cycle, each at its own phase error. pfd drives cp and lockwin
* with every crossing wire of spice/pll.sp; ref carries lockwin, the crossing wire and vwin's clock
* input (its measured charge, 0.68 fC an edge at tt: about 0.97 fF). cp's current comes from the bias
* block; its output runs through a 0 V sense source (Vsns, pump current positive into vctrl) into
* the loop filter, whose preset switches hold vctrl and C1 at vmid from the bias block (the window's
* middle), so that every cycle sees the same control voltage. cp_en rises through 1 kOhm before the
* first reference edge; codes and static controls come from a tie supply through 1 kOhm.
* Step pilot (the B-sources and 1 pF capacitors the bench writes below): a sine and a cosine on
* capacitors of their own, connected to nothing of the IP, gated on in windows after every source
* edge; a second, faster pair in windows around the dead-zone cycles' edges. Their truncation error
* keeps the solver's steps near {{step_note}} inside the windows and lets them grow to
* the maximum step between edges. The gates are pwl() expressions of B-sources, which set no
* breakpoints. ngspice stops on this kit (no convergence at any step) after too long a step across
* a fast edge, and the kit's devices add no truncation error of their own to limit the step
* (docs/notes/pfd-bench-solver-steps.md).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tref = {1/300e6}
.param tedge = 25p

Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
.subckt pfdcp_tie out hi vss v=0
R1 out n {1k}
Vx n vss {v}
.ends pfdcp_tie
Xi0 i0 tie 0 pfdcp_tie v={{icp0}}
Xi1 i1 tie 0 pfdcp_tie v={{icp1}}
Xi2 i2 tie 0 pfdcp_tie v={{icp2}}
Xi3 i3 tie 0 pfdcp_tie v={{icp3}}
Xen en tie 0 pfdcp_tie v={vdd}
Xpre pre tie 0 pfdcp_tie v={vdd}
Vcpen cpsrc 0 PWL(0 0 {{t_cpen}} 0 {{{t_cpen}}+tedge} {vdd})
Rcpen cpsrc cp_en 1k

* reference: 300 MHz, real edges, through the line's 50 Ohm
Vref refsrc 0 PULSE(0 {vdd} {{t_ref}} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
* feedback driver: edges placed by the bench
{{fb_source}}
Rfb fbsrc fb 1k

Xrefbuf refclk_in ref vdd 0 refbuf
Xpfd ref fb cp_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb i0 i1 i2 i3 cp_en ibias_cp cpo vdd 0 cp
Vsns cpo vctrl 0
Xlpf vctrl vmid pre vdd 0 lpf
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Xlw up dn ref wide vdd 0 lockwin
* vwin's clock input on ref (the block itself is not in this deck)
Cvwin ref 0 {0.97f*cfac}
* the bias block's other outputs sink into their receivers' diodes (vco's and dutydet's input devices)
Nrv ibias_vco ibias_vco vdd vdd pmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrd ibias_dd ibias_dd vdd vdd pmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* crossing wires, as in spice/pll.sp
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
Cx_cpen cp_en 0 {cwx*cfac}

{{pilot}}

* The operating point starts every storage node in its reset state (outputs low, decision and
* one-shot nodes precharged, lockwin's sticky stage clear and its flip-flop holding 0).
.ic v(xpfd.xu.ub)={vdd} v(xpfd.xd.ub)={vdd} v(xpfd.xu.xd)={vdd} v(xpfd.xd.xd)={vdd}
+ v(xpfd.xu.xs)={vdd} v(xpfd.xd.xs)={vdd} v(xlw.sb)={vdd} v(xlw.xff.sl)={vdd}
.options method=trap klu rshunt=1e9
.save v(ref) v(fb) v(up) v(dn) i(vsns) v(wide) v(vctrl)
.tran 1p {{tstop}} 0 {{tmax}}
.end
