* pfd: edge-detector phase-frequency detector with no reset pulse outside its dead zone.
* After M. Divya and K. Sundaram, "A Novel Blind Zone Free, Low Power Phase Frequency Detector for
* Fast Locking of Charge Pump Phase Locked Loops", Section 2: each output is set by a short window on
* its own clock's rising edge (RH, FH) and cleared by the other clock's window; a reset pulse (both
* outputs high) exists only inside the dead zone.
* Per edge, in each half (pfd_half):
*   xd  - decision node, precharged while the clock is low and evaluated once, in a sampling window
*         on the clock's first 3 chain stages: it falls when the other output is already high. It is
*         then frozen (full keeper) until the clock falls, so the other output falling later cannot
*         turn this edge into a set: the lagging output never sets outside the dead zone.
*   set window (rh, NOR2 of chain taps, ~3 stages, opens 2 stages after sampling ends) pulls ub low
*         through xd and xs: sets the output when xd stayed high.
*   kill window (NAND3 of chain taps and xdb) pulls the OTHER half's ub high when xd fell: the
*         lagging edge ends the leading output, with no reset pulse. It opens one chain tap after the
*         set window, so the leader's width is ~phi. A PMOS gated by that half's own rh blocks the
*         kill while its own set window is open (set dominates: an edge 20 ps after the other's
*         still sets).
*   xs  - one-shot set enable: precharged while the clock is low, discharged once this output is
*         high after its own set window opened, so an edge sets its output at most once; its
*         complement xsb tells the other half that this half has set in this clock phase.
*   la  - the clear (certainty): as the set window closes, the later of two edges pulls BOTH ub high
*         when the other half has set in its present clock phase, whatever this half's own decision
*         xd did. An xd left half-way (the other output rising inside the sampling window) can leave
*         the set stack and the kill both too weak to act; then la still ends both outputs, so every
*         lagging edge ends in a set (a dead-zone pair: reset by rstn or by la) or a kill, never in
*         neither, and never in one output on alone. la closes before the other edge's own tap
*         rises when this edge is the older, so a leading edge never acts.
* Inside the dead zone both decisions stay high, both outputs set, the NAND of both plus two inverters
* (rstn) clears both; xs keeps either from setting again in what is left of its window.
* en low: ub held high (up, dn low); the input NAND stops the clock, so no window opens.
* Outputs up/upb, dn/dnb drive the pump's switch gates: up = ui buffered by two inverters, upb = ui
* through an always-on transmission gate (one inverter's delay) and an inverter.
* Schematic runs with this netlist (the clear la added at commit 16233f2):
*   benches/pfd_boundary_dev.sp (the PFD on the pump's load, 800 ps cycles, one edge pair each, 2 ps
*   largest step; runs/pfd-boundary.txt): the set/kill boundary at tt, ss and ff, both signs, the
*   nominal devices and mismatch seeds 1-3 (coarse sweep, bisection below 0.05 ps, 0.1 ps steps
*   across): the lagging output pulses (a dead-zone pair) up to +41.9 / +55.6 / +75.9 ps and down to
*   -47.9 / -60.4 / -79.5 ps at ff / tt / ss with the nominal devices (pins; +29.9 ... +44.5 and
*   -35.1 ... -51.1 ps at ff, +50.6 ... +56.8 and -58.5 ... -63.1 at tt, +69.4 ... +77.9 and -78.9 ...
*   -83.2 at ss over the three seeds); beyond, a kill. No edge lost at any point (both outputs low at
*   every cycle's end). Just past the boundary, a band of a few ps where la, not the kill, ends the
*   leader: there the leader is on past |phi| by up to 16.8 / 23.1 / 32.4 ps (ff / tt / ss, any seed),
*   below each corner and seed's reset pulse (17.6-18.6 / 23.6-25.5 / 32.7-36.2 ps). Inside the pairs
*   near the boundary la clears both a little before rstn would (the lagger set late in its window):
*   the lagging pulse shortens toward the boundary (2.5 / 9.1 / 15.4 ps at ff / tt / ss, nominal, 2 to
*   4 ps short of it) and (up - dn) - phi grows there (12.9 / 12.2 / 13.7 ps at those points). Kills:
*   (up - dn) - phi 0.6-4 ps.
* pfdcp bench (benches/pfdcp.sp: refbuf, cp at the logic's code, lpf held at vmid, bias, lockwin,
* every crossing wire; 10 ps largest step; `RANNOCH_JOBS=3 signoff sim signoff/rannoch.toml pfdcp
* --corner C`, runs/pfdcp-times.txt), tt / ss / ff: pfd_range met at tt and ss (3313.6 ps, none of
* the 107 tested errors of the wrong sign), missed at ff (12.04 ps: the one wrong sign is the judged
* +12.04 ps right after the fb-leading sweep, its up and dn 35.0 and 18.6 ps, the sign from the
* pump's wind-up, docs/notes/pfd-ff-pump-windup.md; ff with the bench's fine step over every cycle
* within 100 ps, commit c79e6a6, after a solver stop at the coarse step,
* docs/notes/pfd-bench-ff-stop-10ps.md). Dead zone 0 / 0 / 0.44 ps (grid 0.47 / 0.46 / 0.45 ps); reset
* pulse at zero error 25.0 / 35.4 / 18.4 ps (widest over +-10 ps 26.1 / 36.2 / 19.3); no lagging
* pulse outside the dead zone (lag_pulse_max 0); the lagging output pulsed (above vdd/2) up to
* |phi| = 58.2 / 76.1 / 30.0 ps; largest |(up - dn) - phi| over 10 ps .. T - 20 ps 11.6 / 24.4 /
* 15.7 ps (ss: at +3308.8 ps, where up does not drop between two cycles; over 10 .. 300 ps 11.6 /
* 16.4 / 15.7 ps, at the pairs near the boundary and the band ended by la; kills 1-3 ps).
* Earlier runs of the design before la (benches/pfd_dev.sp's light load, the pfdcp bench at commit
* 8fe3477) no longer hold for the boundary's region and are in git history; the lost edge they missed
* is in docs/notes/pfd-ff-lost-edge.md.

.subckt pfd_half ck oth en killi killo rstn ui o ob c13 oc13 xsb oxsb lao lai vdd vss
* input: NAND with en, then an inverter: one light gate on the clock line, edge squared
Np0 c0b ck vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ input NAND with en: light load on the clock net
Np0e c0b en vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ en low: c0b high, no windows, nodes stay precharged
Nn0 c0b ck n0s vss nmos_lvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07   $ NAND stack, sized for a rise like the fall
Nn0e n0s en vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08   $ NAND stack
Np1 c1 c0b vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ drives the chain, two precharge gates and the eval stacks
Nn1 c1 c0b vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ as above
* delay chain: one stage sets the time unit of sampling and windows (tracks the set time over corners)
Np2 c2b c1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage, minimum: only the next stage loads it
Nn2 c2b c1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np3 c3 c2b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Nn3 c3 c2b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np4 c4b c3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ ends the sampling window; also drives the eval gate
Nn4 c4b c3 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ as above
Np5 c5 c4b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Nn5 c5 c4b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np6 c6b c5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ opens the set window
Nn6 c6b c5 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np7 c7 c6b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ opens the kill window, a stage after the set window:
*                                          the kill's path is a gate shorter, so the leader's width stays ~phi
Nn7 c7 c6b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np8 c8b c7 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Nn8 c8b c7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np9 c9 c8b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ closes the set window (3 stages wide)
Nn9 c9 c8b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np10 c10b c9 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ closes the kill window (3 stages wide)
Nn10 c10b c9 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np11 c11 c10b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage (c11 .. c13: the clear's window, and the tap that the other half reads)
Nn11 c11 c10b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np12 c12b c11 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage: closes the clear's window, 3 stages after c9 opens it
Nn12 c12b c11 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
Np13 c13 c12b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage: read by the other half (this edge older than its own by 4 stages: it is the leader)
Nn13 c13 c12b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chain stage
* decision node xd: precharged while c1 is low, evaluated only while c1 high and c4b still high
Nxp xd c1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ precharge, restores xd well inside the clock's low half
Nxe1 xd oth xe1 vss nmos_lvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07   $ other output high -> this edge is the lagging one (top: no charge sharing)
Nxe2 xe1 c1 xe2 vss nmos_lvt l=20n nfin=3 asej=1.093e-15 adej=1.093e-15 psej=2.7e-08 pdej=2.7e-08   $ eval stack of three: sized to discharge xd in ~2 stages
Nxe3 xe2 c4b vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08   $ closes the sampling window
Nxip xdb xd vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ xd's inverter, drives the kill NAND and the keeper
Nxin xdb xd vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ as above
Nxkp xd xdb vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ weak keeper (long): holds xd frozen, loses to eval/precharge
Nxkn xd xdb vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ weak keeper (long), low side
* one-shot set enable xs: discharged once this output is high after its own set window opened
* (an output still high from the last cycle, being cleared by the other edge, does not count)
Nsp xs c1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ precharge while the clock is low
Nse1 xs c7 se1 vss nmos_lvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07   $ discharge once the set window is open (c7) ...
Nse2 se1 ui vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08   $ ... and the output has been set
Nsip xsb xs vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ keeper's inverter
Nsin xsb xs vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ keeper's inverter
Nskp xs xsb vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ weak keeper (long)
Nskn xs xsb vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ weak keeper (long)
* set window: rh = c5 high and c9 low = NOR2(c6b, c9)
Nrp1 rh1 c6b vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08   $ NOR2 pull-up stack, widened for a sharp window edge
Nrp2 rh c9 rh1 vdd pmos_lvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07   $ NOR2 stack
Nrn1 rh c6b vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NOR2 pull-down (before the window)
Nrn2 rh c9 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NOR2 pull-down (closes the window)
* set stack on ub: window, decision, one-shot
Nst1 ub rh st1 vss nmos_lvt l=20n nfin=4 asej=1.458e-15 adej=2.916e-15 psej=2.7e-08 pdej=1.62e-07   $ set stack of three, 4 fins: beats the keeper in ~1 stage
Nst2 st1 xd st2 vss nmos_lvt l=20n nfin=4 asej=1.458e-15 adej=1.458e-15 psej=2.7e-08 pdej=2.7e-08   $ as above
Nst3 st2 xs vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=1.458e-15 psej=1.62e-07 pdej=2.7e-08   $ as above
* kill window: killo low while c7 high, c10b high and xd has fallen (xdb high)
Nkp1 killo c7 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND3 pull-up
Nkp2 killo c10b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND3 pull-up
Nkp3 killo xdb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND3 pull-up
Nkn1 killo xdb kn1 vss nmos_lvt l=20n nfin=4 asej=1.458e-15 adej=2.916e-15 psej=2.7e-08 pdej=1.62e-07   $ NAND3 stack, drives the other half's kill gate (xdb on top: no charge sharing)
Nkn2 kn1 c7 kn2 vss nmos_lvt l=20n nfin=4 asej=1.458e-15 adej=1.458e-15 psej=2.7e-08 pdej=2.7e-08   $ NAND3 stack
Nkn3 kn2 c10b vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=1.458e-15 psej=1.62e-07 pdej=2.7e-08   $ NAND3 stack
* clear (certainty): la = NAND4(c9, c12b, oc13, oxsb) pulls BOTH ub high, whatever this half's own
* decision xd did, in the window c9 .. c12b (it opens as the set window rh closes and lasts 3 stages),
* when the other edge is the older (its c13 already high) and the other half has set in its present
* clock phase (its xs discharged: oxsb high). For a lagging edge more than about 4 chain stages behind
* the other, the other half set long before, so la acts for certain: a lagger that half-set,
* half-killed or did neither still ends both outputs, about when a dead-zone pair's reset ends (la
* opens one stage after the set window's last stage, the reset loop takes about as long after a set
* at the window's start), and never leaves one output on alone (both pull-ups act together, and once
* rh has closed ub has no pull-down left but its keeper). Closer edges are dead-zone pairs, reset by
* rstn. A leading edge never acts (the other edge is younger: its c13 rises after this window
* closes); nor does an edge that leads the next pair after the other edge lagged the previous one
* (ref T - 20 ps behind fb): the other half did not set (oxsb low).
Nlp1 lao c9 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ la = NAND4(c9, c12b, oc13, oxsb): pull-up
Nlp2 lao c12b vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND4 pull-up
Nlp3 lao oc13 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND4 pull-up
Nlp4 lao oxsb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND4 pull-up
Nln1 lao c9 ln1 vss nmos_lvt l=20n nfin=4 asej=1.458e-15 adej=2.916e-15 psej=2.7e-08 pdej=1.62e-07   $ NAND4 stack of four, 4 fins: drives two 4-fin pull-ups; c9 (the last to arrive) on top
Nln2 ln1 c12b ln2 vss nmos_lvt l=20n nfin=4 asej=1.458e-15 adej=1.458e-15 psej=2.7e-08 pdej=2.7e-08   $ NAND4 stack
Nln3 ln2 oc13 ln3 vss nmos_lvt l=20n nfin=4 asej=1.458e-15 adej=1.458e-15 psej=2.7e-08 pdej=2.7e-08   $ NAND4 stack
Nln4 ln3 oxsb vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=1.458e-15 psej=1.62e-07 pdej=2.7e-08   $ NAND4 stack (oxsb settled first)
Nla ub lao vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ clear of this output: 4 fins beat ub's keeper within a stage
Nlb ub lai vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ clear from the other half
* storage node ub (low = output set): pulled high by the other half's kill (unless this half's own
* set window is open: set dominates, for an edge just after the other's), by reset, by either half's
* clear la, by en low
Nkl ub killi kb vdd pmos_lvt l=20n nfin=7 asej=2.552e-15 adej=5.103e-15 psej=2.7e-08 pdej=2.43e-07   $ kill from the other edge, sized so the leader ends ~phi after its start
Nkb kb rh vdd vdd pmos_lvt l=20n nfin=7 asej=5.103e-15 adej=2.552e-15 psej=2.43e-07 pdej=2.7e-08   $ own set window blocks the kill: an edge 20 ps after the other's still sets
Nrs ub rstn vdd vdd pmos_lvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07   $ dead-zone reset, 5 fins: clears ub within one stage
Nen ub en vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ en low holds the output low (static)
Nup ui ub vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ ub's inverter: internal output, drives buffers and cross logic (~0.6 fF)
Nun ui ub vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ as above
Nukp ub ui vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ weak keeper (long): holds ub between set and clear
Nukn ub ui vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ weak keeper (long)
* outputs to the pump's switch gates: 30 fins of slvt gate on each of up, upb, dn, dnb, the crossing
* wire and (up, dn) lockwin's input
Nob1p o1 ui vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ first output inverter, light load on ui
Nob1n o1 ui vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ first output inverter
Nob2p o o1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ output driver: 3 fins, sized first for 1.3 fF; on the pump's 30 fins the PFD's delay is 69/93/130 ps (ff/tt/ss) and the pump still turns on within 4-5 ps of its edge
Nob2n o o1 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ output driver
Ntgn t1 vdd ui vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ always-on transmission gate: one inverter's delay
Ntgp t1 vss ui vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ so that ob crosses o at mid-rail
Nobbp ob t1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ complement driver, as the output driver
Nobbn ob t1 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ complement driver
C1 c0b vss {cwl*cfac}
C2 c1 vss {cwl*cfac}
C3 c2b vss {cwl*cfac}
C4 c3 vss {cwl*cfac}
C5 c4b vss {cwl*cfac}
C6 c5 vss {cwl*cfac}
C7 c6b vss {cwl*cfac}
C8 c7 vss {cwl*cfac}
C9 c8b vss {cwl*cfac}
C10 c9 vss {cwl*cfac}
C28 c10b vss {cwl*cfac}
C29 kb vss {cwl*cfac}
C30 c11 vss {cwl*cfac}
C37 lao vss {cwl*cfac}
C33 ln1 vss {cwl*cfac}
C34 ln2 vss {cwl*cfac}
C35 ln3 vss {cwl*cfac}
C31 c12b vss {cwl*cfac}
C32 c13 vss {cwl*cfac}
C11 xd vss {cwl*cfac}
C12 xe1 vss {cwl*cfac}
C13 xe2 vss {cwl*cfac}
C14 xdb vss {cwl*cfac}
C15 xs vss {cwl*cfac}
C16 se1 vss {cwl*cfac}
C17 xsb vss {cwl*cfac}
C18 rh1 vss {cwl*cfac}
C19 n0s vss {cwl*cfac}
C20 rh vss {cwl*cfac}
C21 st1 vss {cwl*cfac}
C22 st2 vss {cwl*cfac}
C23 kn1 vss {cwl*cfac}
C24 kn2 vss {cwl*cfac}
C25 ub vss {cwl*cfac}
C26 o1 vss {cwl*cfac}
C27 t1 vss {cwl*cfac}
.ends pfd_half

.subckt pfd ref fb en up upb dn dnb vdd vss
Xu ref dni en killd killu rstn upi up upb c13u c13d xsbu xsbd lau lad vdd vss pfd_half   $ ref half: sets up, kills dn
Xd fb upi en killu killd rstn dni dn dnb c13d c13u xsbd xsbu lad lau vdd vss pfd_half    $ fb half: sets dn, kills up
* dead-zone reset: both outputs high -> NAND, then two inverters: the reset pulse is the time for
* this loop (NAND, 2 inverters, ub pull-up, output buffers), kept above the pump's turn-on time and
* within 40 ps; resized for the pump's load (docs/notes/pfd-reset-pulse-load.md)
Nr0p r0 upi vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND2 pull-up
Nr0q r0 dni vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND2 pull-up
Nr0n r0 upi r0s vss nmos_lvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07   $ NAND2 stack, 3 fins (2 gave a 42 ps reset pulse at ss on the pump's load)
Nr0m r0s dni vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08   $ NAND2 stack
Nr1p r1 r0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ delay stage: pulse-width unit, 2 fins
Nr1n r1 r0 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ delay stage
Nr2p rstn r1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ drives both reset gates
Nr2n rstn r1 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ drives both reset gates
C1 upi vss {cwl*cfac}
C2 dni vss {cwl*cfac}
C3 killu vss {cwl*cfac}
C4 killd vss {cwl*cfac}
C5 rstn vss {cwl*cfac}
C7 r0 vss {cwl*cfac}
C8 r0s vss {cwl*cfac}
C9 r1 vss {cwl*cfac}
C16 c13u vss {cwl*cfac}
C17 c13d vss {cwl*cfac}
C12 xsbu vss {cwl*cfac}
C13 xsbd vss {cwl*cfac}
C14 lau vss {cwl*cfac}
C15 lad vss {cwl*cfac}
.ends pfd
