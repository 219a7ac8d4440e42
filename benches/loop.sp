* rannoch-clock closed loop, N = 16 (4.8 GHz): ten reference cycles of the whole transistor deck
* (every analog block of spice/pll.sp) started in lock, the second run of the specification's
* two-run form. Nothing is behavioural; the logic is not in this run: its codes and controls are
* held, each through 1 kOhm from a tie supply (the preset band and the logic's pump code for N = 16,
* pump and output enabled, preset and bypass off, trim code 32, N = 16).
* Start in lock, from the preset (it does not wait for the settling run, which runs beside it):
* vctrl and C1's node hold the voltage at which the oscillator's law, measured in the same bench,
* gives exactly 4.8 GHz in the preset band, from the operating point, and the ring starts at once.
* The bench runs this deck twice: a probe with the reference and the pump parked beyond its end,
* which gives fb's edges; then the run itself, identical until the reference's first edge, which
* the bench places so that fb lags it at the PFD by a few ps (refbuf's delay taken as 20 ps; the
* start error is measured), with the pump enabled between two edges (both low). Template for
* build/bin/rbench loop (tools/rbench/bench_loop.cpp), which fills the double-braced fields.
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
* pump enable: a real edge through 1 kOhm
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

* The operating point holds vctrl and C1's node at the preset voltage and one ring pair apart
* (.ic), so that the ring starts at once with its filtered bias settled; KLU and 1 GOhm from every
* node to ground (rshunt) for the nodes of dynamic logic that have no DC path.
.ic v(vctrl)={{vctrl0}} v(xpll.xlpf.nc1)={{vnc10}} v(xpll.xvco.a1r)=0 v(xpll.xvco.b1r)=0.5
* The feedback counter starts at count 2 (s2 s1 s0 = 010; each flip-flop's master node m at its
* output's value, its slave node s at the inverse: spice/fbdiv.sp), so that fb rises on ck2's third
* rising edge, about 1 ns in (1.04 ns at tt), and the probe and the wait before the reference's
* first edge stay short; from the operating point's own count fb first rose anywhere up to one
* reference period later (3.12 ns at tt).
.ic v(xpll.xfbdiv.xf2.m)=0 v(xpll.xfbdiv.xf2.s)={{vdd_ic}} v(xpll.xfbdiv.xf1.m)={{vdd_ic}} v(xpll.xfbdiv.xf1.s)=0
+ v(xpll.xfbdiv.xf0.m)=0 v(xpll.xfbdiv.xf0.s)={{vdd_ic}}
* The PFD's two halves start in their reset state (ub, xd, xs high: both outputs low, both decisions
* precharged), as pfdcp.sp starts them: with the clear la the operating point otherwise found no
* solution in some decks (docs/notes/pfd-op-start-state.md).
.ic v(xpll.xpfd.xu.ub)={{vdd_ic}} v(xpll.xpfd.xd.ub)={{vdd_ic}} v(xpll.xpfd.xu.xd)={{vdd_ic}} v(xpll.xpfd.xd.xd)={{vdd_ic}} v(xpll.xpfd.xu.xs)={{vdd_ic}} v(xpll.xpfd.xd.xs)={{vdd_ic}}
.options method=trap klu rshunt=1e9 {{options}}
.save v(ref) v(fb) v(refsrc) v(vctrl) v(xpll.xlpf.nc1) i(vdd) v(cp_en) v(xpll.ckp) v(xpll.up) v(xpll.dn)
.tran 1p {{tstop}} 0 {{tmax}}
.end
