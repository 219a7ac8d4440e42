# lockwin: a 154 ps fb-leading error missed at ss once the PFD drives the pump

**Runs.** Design-time decks of the pfdcp netlist (benches/pfdcp.sp) at tt, ss, ff, phase errors
+-154, +-104, +-5 and 0 ps, with lockwin's internal nodes saved (schematic).

**Failure.** At ss, `wide` stayed clear after fb led ref by 154 ps (R4 asks for it set at 150 ps).

**Cause.** lockwin captures its sticky stage on rck, ref delayed by 18 inverters, which the first
cut placed after the PFD's ref-to-output delay (rck 65/89/127 ps against 56/75/104 ps, ff/tt/ss).
With the pump's switch gates as load the PFD's delay grew to 68/92/129 ps while rck (now also
loading a heavier ref) came at 77/108/155 ps. A dn pulse that starts 26 ps before ref's edge sets
the sticky stage about 130 ps after ref at ss; its output reached the flip-flop about 10 ps before
rck rose, too late to be captured, and the clear that follows rck erased it.

**Fix.** Four more delay stages (22): rck at 188 ps at ss, 59 ps after the PFD's output. The
pfdcp bench then saw `wide` set at +-150 ps and clear at +-50 ps and for every dead-zone pulse, with
no disagreement in any judged sample (lockwin_errors = 0), at every corner it ran.
