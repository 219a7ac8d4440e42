# dutydet: judging the crossing, and the stage that does it

The first cut integrated clk_out itself and so measured its mean, not its crossing duty
(`dutydet-mean-vs-crossing.md`). The second cut compares clk_out with vdd/2 in a threshold stage,
makes two complementary rail-to-rail copies x and xb, and integrates mean(x) - mean(xb) over a
window of whole clk_out cycles. Its design went through the failures below. All figures are from
`benches/dutydet_dev.sp` (schematic, design-time runs, no mismatch unless said; a duty staircase in
0.5 % steps, so each threshold is known to about 0.25 %), or from design-time runs of
`build/bin/rbench dcc` with mismatch. "Centre" is the midpoint of the two chop phases' thresholds:
the error that chopping leaves.

**1. The pair did not steer fully at ss.** Stage: clk_out through a resistor network to 0.29 of its
swing around 0.71 vdd, an NMOS pair against the same network at vdd/2, resistor loads to vdd, a
PMOS common-source stage with a resistor to regenerate. At ss (125 C) the +-90 mV at the gates left
the off side conducting; the loads' swing (0.47-0.53 V high) never crossed the next stage's
threshold cleanly and the copies' duties fell to 34-41 %. Both chop phases flipped near 54 %.
Cause: too small a swing for a pair in weak inversion at 125 C, and outputs referred to vdd with a
common source that follows the gates up. Fix: 0.40 of the swing (+-140 mV) around 0.57 vdd, and
each drain current copied by a PMOS mirror into the next stage, so the copies are referred to vss.

**2. clk_out against its complement.** The architecture allows it: a pair on clk_out and an inverted
copy keeps its common source still. Centre +2.2 % at tt, +1.4 % at ss: the inverter's rise/fall delay
difference and clk_out's unequal edge shapes enter before the chop swap, so chopping keeps them.
Not used.

**3. One gate moves, the other stands.** With the reference stage, one edge turns the signal's
device on through its gate; on the other the reference device turns on only as the common source
falls, so that edge is late. Copies taken from each side against a fixed threshold (resistor
loads) also carried the tail's two currents (6-11 % apart, the common source sits 0.14 V higher in
one state). Centres: tt -0.9, ss +0.8, ff -2.1 %. A second pair comparing the two copies (NMOS)
collapsed its own tail at ff while the copies crossed low (its source at 0.05 V); as a PMOS pair it
was steady (centres -0.4 / +0.8 / -0.9 %).

**4. Mirrors into resistors under mismatch.** That two-stage version failed its first seed in the
dcc bench: a 4-fin NMOS mirror in weak inversion (sigma 10 mV each, about 30 % of current) left one
output 0.40 V above vss, the inverters never switched, xb stopped, the window flip-flops (clocked
by xb) never opened the window. Cause: levels set by a current into a resistor. Fix: current
comparators, z1 = +I(a) - I(b) and z2 = +I(b) - I(a) from PMOS and NMOS copies on a node with no
resistor: they swing rail to rail whatever the copies' mismatch (mismatch moves the switching point,
and it lies after the chop swap).

**5. The late edge grew as the tail current fell.** With the comparators and a 40 uA tail: centres
-1.6 / -1.1 / -2.3 % (tt / ss / ff), z1 - z2 crossing 3.3 ps later after clk_out's fall than after its
rise at tt. 80 uA brought it to -0.6 / -0.1 / -1.1 %, but in the dcc bench seed 1 (its tail mirror
2 fins, weak inversion) showed a centre of -2.4 %. A tail of one 8-fin device (less junction on the
common source) made it worse (-2.6 % at tt), so the common source's capacitance was not the whole
story. Fix: Cff, 1.5 fF from the signal node gi to the common source, so that both edges move it:
z1 - z2 asymmetry -0.04 ps (tt), +0.27 ps (ff); centres -0.1 / +0.4 / -0.3 % (tt / ss / ff);
4 fF over-corrected (-2.6 ps). In the dcc bench five seeds then trimmed to 49.3-50.3 % at tt.

**6. A compensation that held only at one current.** In the dcc bench at ff, seed 1's centre was
-2.8 % with Cff in place (its integrator read +45.5 mV in chop 0 and -74.9 mV in chop 1 at a duty of
52.4 %). The tail current came from the 5 uA bias through 2-fin mirrors in weak inversion (a
sigma of 20-30 % with mismatch, as much again over corners), and Cff had been sized for one
current. Fix: no tail at all. Each threshold device has its own 1 k source resistor to vss; no
node is shared, so each current follows its own gate on both edges and the currents are equal
exactly when ga = gb. z1 - z2 asymmetry -0.27 ps (tt), -0.14 ps (ff) with nothing tuned; centres
+0.3 / +0.8 / +0.2 % with 4-fin devices. The bias block's ibias now only loads its diode.

**7. Offsets that push a flip code off the range.** With 4-fin threshold devices and 8-fin copies,
the dcc bench at ff saw detector offsets of +4.2 and -5.7 % of duty (seeds 1, 2): a flip code
reached code 0, and seed 2 trimmed to 52.1 %, since a clipped flip code no longer sits where the
offset put it and the midpoint moves. Fix: 16-fin threshold devices and copies (sigma of the pair
7 mV). Centres then +0.4 / +1.3 / +0.2 % (tt / ss / ff): the larger copies slow the comparators at ss.

**8. The operating point with KLU.** With the latches, the window flip-flops and the copies free,
ngspice (KLU) found no operating point at tt or ff ("Transient op failed"); without KLU it did. An
`.ic` on the SR latch, the two window flip-flops and x, xb (their state with clk_out low) fixes it
in `benches/dutydet_dev.sp` and `benches/dcc.sp`.

Left open: the chop-dependent part is large even without mismatch (the two phases' thresholds
0.5-2.2 % apart at tt-ff), which chopping removes but which moves both flip codes away from the
midpoint; with mismatch the dcc bench saw offsets up to +-3 % of duty (about 12 trim codes).

Later: the offsets with mismatch were traced to the copies and reduced (0.70 of the swing at the
gates, 32-fin threshold devices and copies, 8-fin latch pairs), and the chop-independent part with
no mismatch was taken out at the integrator: `dutydet-matching.md`.
