* rannoch-clock closed loop on transistors at N = 16 (4.8 GHz): every analog block of spice/pll.sp.
* Template for build/bin/rbench loopfull (outside CI: `make loop-tt`), which fills the double-braced
* fields: the preset band and pump codes, the preset control voltage (.ic on vctrl and on C1's node),
* the reference's first edge and the time at which the pump is enabled, the stop time and the nodes
* saved.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/pll.sp

.param tref = {1/300e6}
.param tedge = 25p

Vdd vdd 0 {vdd}
* codes and static controls: a separate tie supply through 1 kOhm, so that Vdd carries the IP alone
Vtie tie 0 {vdd}
.subckt loop_tie out hi vss v=0
R1 out n {1k}
Vx n vss {v}
.ends loop_tie
Xb0 b0 tie 0 loop_tie v={{band0}}
Xb1 b1 tie 0 loop_tie v={{band1}}
Xb2 b2 tie 0 loop_tie v={{band2}}
Xb3 b3 tie 0 loop_tie v={{band3}}
Xi0 i0 tie 0 loop_tie v={{icp0}}
Xi1 i1 tie 0 loop_tie v={{icp1}}
Xi2 i2 tie 0 loop_tie v={{icp2}}
Xi3 i3 tie 0 loop_tie v={{icp3}}
Xt0 t0 tie 0 loop_tie v=0
Xt1 t1 tie 0 loop_tie v=0
Xt2 t2 tie 0 loop_tie v=0
Xt3 t3 tie 0 loop_tie v=0
Xt4 t4 tie 0 loop_tie v=0
Xt5 t5 tie 0 loop_tie v={vdd}
Xs0 s0 tie 0 loop_tie v={vdd}
Xs1 s1 tie 0 loop_tie v={vdd}
Xen en tie 0 loop_tie v={vdd}
Xpre pre tie 0 loop_tie v=0
Xoe oe tie 0 loop_tie v={vdd}
Xchop chop tie 0 loop_tie v=0
Xbyp byp tie 0 loop_tie v=0
* pump enable: a real edge through 1 kOhm, between two reference edges
Vcpen cpsrc 0 PWL(0 0 {{t_cpen}} 0 {{{t_cpen}}+tedge} {vdd})
Rcpen cpsrc cp_en 1k
* reference: 300 MHz from a source with real edges through the 50 Ohm of the line
Vref refsrc 0 PULSE(0 {vdd} {{t_ref}} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
* the duty detector's decision clock from the reference source (it idles here)
Rdclk refsrc dclk 1k

Xpll refclk_in clk_out b0 b1 b2 b3 i0 i1 i2 i3 t0 t1 t2 t3 t4 t5 s0 s1 en cp_en pre byp oe chop dclk
+ ref fb wide lo hi dec vctrl vdd 0 pll
* the SoC's clock load: 20 fF and a crossing wire
Cload clk_out 0 {20f*cfac}

.ic v(vctrl)={{vctrl0}} {{ic_extra}}
* The run starts from the operating point with the preset voltage held on vctrl and C1's node and
* one ring pair held apart (.ic), so the VCO's filtered bias starts settled. The operating point
* needs KLU, and 1 GOhm from every node to ground (rshunt) for the nodes of dynamic logic that
* have no DC path; on vctrl that leaks 0.35 nA against the pump's 20 uA.
* The PFD's two halves start in their reset state (ub, xd, xs high: both outputs low, both decisions
* precharged), as pfdcp.sp starts them: with the clear la the operating point otherwise found no
* solution in some decks (docs/notes/pfd-op-start-state.md).
.ic v(xpll.xpfd.xu.ub)={vdd} v(xpll.xpfd.xd.ub)={vdd} v(xpll.xpfd.xu.xd)={vdd} v(xpll.xpfd.xd.xd)={vdd} v(xpll.xpfd.xu.xs)={vdd} v(xpll.xpfd.xd.xs)={vdd}
.options method=trap klu rshunt=1e9
.save v(ref) v(fb) v(vctrl) i(vdd) v(clk_out) {{save_extra}}
.tran {{tstep}} {{tstop}} 0 {{tmax}}
.end
