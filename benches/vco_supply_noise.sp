* rannoch-clock oscillator: the noise current into the ring's supply vr from the filtered bias
* header (the bias block, its replica and filter R10 C10, the header N14) and from the V-I stage's
* mirrors (R20, R21 into their diodes, mirrored 40:1 into vr: review T5). The vco with the bias
* block at one band and vctrl, en high and byp low (the filter in), vr held by the source Vvr at the
* running ring's mean supply (from the kick transient, benches/vco_isf.sp); the current noise of
* Vvr, read as a voltage through the noiseless sense Hs (1 V/A), is the Norton current that those
* devices push into vr. vctrl comes from an ideal source: the loop filter's noise is not counted
* here. .noise with every generator's part (pts_per_summary 1); the ring's own devices are counted
* by the ring's measurement and left out of this one by name. The operating point's pg and pk are
* written too: the transient decks start the filtered bias there (benches/vco_isf.sp).
* Template for build/bin/rbench (tools/rbench/vco_noise.cpp), which fills the double-braced fields.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Ven en 0 {vdd}
Vbyp byp 0 0
Vb0 b0 0 {{b0}}
Vb1 b1 0 {{b1}}
Vb2 b2 0 {{b2}}
Vb3 b3 0 {{b3}}
Vc vctrl 0 dc {{vctrl}} ac 1

* bias block: ibias_vco to the vco; ibias_cp and ibias_dd into PMOS diodes as in their blocks
Xbias vdb ibcp ibias ibdd vmid vlo vhi vdb 0 bias
Ncp ibcp ibcp vdb vdb pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndd ibdd ibdd vdb vdb pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07

Xvco vctrl b0 b1 b2 b3 ibias en byp ckp ckn vdd 0 vco
Cx_ibias ibias 0 {cwx*cfac}

* the ring supply held at the running ring's mean
Vvr xvco.vr 0 {{vr}}
Hs hs 0 Vvr 1
* the ring's nodes held at half of it: the ring's static point (every inverter at its threshold) has
* no operating point at ff (docs/notes/vco-op-ff.md); the ring's devices are left out of this
* deck's figures, and with vr held the header's and the V-I's bias does not depend on them. Even so
* the operating point failed at ff below -30 C (gmin and source stepping) until rshunt gave every
* node 1 TOhm to ground (docs/notes/vco-noise-ff-op.md): 4kT/R = 1.3e-16 A/rtHz a node, five orders
* below the currents measured here, and no device of the figures' lists.
Vn1 xvco.a1r 0 {{vnode}}
Vn2 xvco.b1r 0 {{vnode}}
Vn3 xvco.a2r 0 {{vnode}}
Vn4 xvco.b2r 0 {{vnode}}
Vn5 xvco.a3r 0 {{vnode}}
Vn6 xvco.b3r 0 {{vnode}}
Vn7 xvco.a4 0 {{vnode}}
Vn8 xvco.b4 0 {{vnode}}

.options sparse rshunt=1e12
.control
op
write {{raw_op}} v(xvco.pg) v(xvco.pk) i(vvr)
noise v(hs) vc dec 10 1k 1g 1
setplot previous
write {{raw}}
.endc
.end
