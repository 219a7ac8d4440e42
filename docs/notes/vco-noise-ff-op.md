# vco-noise: the decks' operating points (kick deck, and the supply's .noise at ff)

Three stops while the oscillator's phase-noise decks were built (benches/vco_isf.sp,
benches/vco_supply_noise.sp; tools/rbench/vco_noise.cpp), each with its cause and fix.

**1. Kick deck, tt: "Transient op failed, timestep too small".** The first kick deck powered the
loads (div2 on ckp, an inverter on ckn) from vdd at t = 0, with the vco's en high. Cause: div2's
dynamic stage has nodes with no DC path (docs/notes/vco-op-ff.md, "also seen"). Fix: the loads'
supply ramps from 0 V over the first ns, as in the osc decks; the operating point then solved at tt.

**2. Kick deck, ff: no operating point with the vco's en high.** At ff (-40 C) the same deck
failed in gmin and source stepping ("trouble with node xbias.enb"), with and without a `.nodeset`
of the ring's nodes near their threshold and with an `.ic` that places the ring off its static
point: the known open item of docs/notes/vco-op-ff.md. Fix: the deck starts as the osc bench does,
the vco's en low at the operating point and rising through its driver at 0.1 ns; pg starts at the
filter's operating point (an `.ic` of the replica node pk from the supply deck's operating point),
so that the ring runs from about 0.2 ns. The ring's start lifts its supply vr, whose Miller kick on
the header's gate pg the replica takes about 10 ns to take back: the period settles to under
0.001 ps a cycle by 12 ns at tt and ff (scratch runs of the deck, 2026-12-21), and both transients
measure from 12 ns on. This costs about 8 ns of the kick run (about 40 s of its 1 ps steps) against
a start with en high, which tt and ss would allow; one start for every corner keeps them alike.

**3. Supply noise deck, ff: no operating point, even with vr and the ring's nodes held.** The .noise
deck (the vco with the bias block, en high, byp low, vr held by a source, every ring node held at
vr / 2) failed at ff in `.op` with `.options sparse` and with KLU ("trouble with node xbias.enb",
NaN on pk and pg). Stepping the temperature down from 25 C in the control block, each point from
the last, solved down to -30 C and failed at -35 C, so some node loses its last conduction path in
the cold. Fix: `.options rshunt=1e12` (1 TOhm from every node to ground) solved it at once (0.8 s):
its noise, 4kT/R = 1.3e-16 A/rtHz a node, lies five orders below the currents the deck measures
(1e-11 A/rtHz and more), and none of its resistors is in the figures' device lists. The node that
loses its path was not found; the vco's own note on the ff operating point stays open for decks
without rshunt.

**The same option elsewhere (a find, not used here).** `.options rshunt=1e12` also gives the osc
bias-step deck (benches/osc_byp.sp) its operating point with the vco's en high at ff, the case that
signoff/pending's vco-bias-ff leaves open: band 2, vctrl 0.40 V, byp high pg = pk = 0.4157 V, byp
low pg - pk = -0.025 mV (scratch runs of the rendered deck, 2026-12-21). At pg, rshunt's 0.4 pA
is under 1 % of the leakage that sets pg - pk there (about 70 pA). A candidate for the model bench's
measure_vco_bias_dc at ff; not made or checked further here.
