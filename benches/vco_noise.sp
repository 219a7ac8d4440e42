* rannoch-clock oscillator: the ring's device noise at points of its cycle (phase noise). One ring
* stage of the vco (spice/vco.sp, vco_stage: the vco's second, inputs a1r b1r, outputs a2r b2r)
* with the next stage's gates and one band bank on its output a2r, every node held by a source at
* its value at one point of the cycle (from the kick transient, benches/vco_isf.sp), so that the
* devices sit at that bias point; the noise current into a2r is the current noise of its hold
* source Voa, read as a voltage through the noiseless sense Hs (1 V/A). .noise at each point in
* turn (the control block's alter lines), every generator's part written (pts_per_summary 1).
* Template for build/bin/rbench (tools/rbench/vco_noise.cpp), which fills the double-braced fields:
* the band lines' levels and the control lines (alter, noise and write a point at a time).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Xst ia ib oa ob vr vdd 0 vco_stage
Xnx oa ob na nb vr vdd 0 vco_stage
Xbk oa l0 l1 l2 l3 vdd 0 vco_bank
Cwa oa 0 {cwl*cfac}
Vl0 l0 0 {{l0}}
Vl1 l1 0 {{l1}}
Vl2 l2 0 {{l2}}
Vl3 l3 0 {{l3}}
Via ia 0 dc 0 ac 1
Vib ib 0 dc 0
Voa oa 0 dc 0
Vob ob 0 dc 0
Vvr vr 0 dc 0
Vna na 0 dc 0
Vnb nb 0 dc 0
Hs hs 0 Voa 1

.options sparse
.control
set appendwrite
{{points}}
.endc
.end
