# pfd: a 42 ps reset pulse at ss once the outputs drive the pump's switch gates

**Runs.** Design-time decks of the pfdcp netlist (benches/pfdcp.sp: refbuf, pfd, cp, lpf, bias and
lockwin as in spice/pll.sp), dead-zone points at ss; then the pfdcp bench at tt, ss and ff
(schematic).

**Failure.** The first cut was sized into 0.3 fF per output; in the top level each of up, upb, dn,
dnb drives 30 fins of the pump's steering switches, the crossing wire and (up, dn) lockwin's input.
With that load the PFD's edge-to-output delay grew from 56/75/104 ps to 68/92/129 ps (ff/tt/ss) and
the reset pulse at zero error (both outputs high) reached 42.2 ps at ss, over the 40 ps that the
plan allows (tt 31.4 ps, ff 23.2 ps).

**Cause.** The reset loop (NAND of both outputs, two inverters, the pull-up Nrs on ub) had a
2-fin NAND stack and a 1-fin delay inverter, chosen when the loop's other stages were fast; with the
output stages slowed, these set most of the loop's time. Widening Nrs alone (3 to 5 fins) gave
41.2 ps at ss.

**Fix.** NAND stack 3 fins, delay inverter 2 fins, rstn driver 3 fins, Nrs 5 fins. Reset pulse at
zero error 17.6 / 23.5 / 32.1 ps (ff / tt / ss; ff and tt from the design-time decks, ss from the
pfdcp bench), still well above the pump's turn-on (the current's first 90 % of its plateau, 4-5 ps
after the switch gate crosses vdd/2 at ss); no dead zone and no lagging pulse outside the dead zone
at any corner (pfdcp bench).
