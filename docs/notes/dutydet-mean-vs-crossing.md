# dutydet: the averaging integrator decides at ~51 % crossing duty, not 50 %

**Seen.** benches/dutydet_dev.sp at tt (schematic, design-time run, both chop phases): dec = 0 at
clk_out duties 47.86, 49.36, 49.65, 50.06 and 50.39 % and dec = 1 at 51.95 % (duty measured at the
vdd/2 crossings). The comparator input n2 - r2 at the decision is -2.19 mV at 50.39 % and +3.53 mV at
51.95 %: zero near 51.0 %. Both chop phases agree, so this is not comparator offset.

**Cause.** The integrator (clk_out -> R1 -> C1 against vdd/2) measures the time average of the
waveform, which equals the crossing duty only for edges symmetric about their vdd/2 crossing. The
bench's clk_out (8-fin inverter into 21 fF, as outbuf's driver) has unequal rise and fall shapes: its
mean, taken from the same waveform, is 0.70-0.89 % below the crossing duty in every frame. vref's
recovery after each reset (C1 and C2 dump into the 1 pF reference; 20 kohm divider) adds about
0.1-0.2 %. Chopping cancels neither.

**Open.** Not fixed in this first cut. Options: steer a current with a differential pair whose other
gate is at vdd/2 (switches at the crossing, but its tail node must keep up at 4.8 GHz); or square
clk_out with a fast, threshold-matched stage before the resistor; and a stiffer or buffered vref
(the reset could equalise n1 with a replica of C1 on the reference side instead of dumping into
vref). With the present block the trim loop would settle near 51 % at tt, inside 50 +- 2 % but above
the 0.5 % detector budget.

**Also seen at ss (open).** Same bench at ss (0.665 V, 125 C): dec = 0 at 48.79, 50.64 and 51.93 %
and 1 at 53.98 %, in both chop phases. At 51.93 % n2 - r2 is +1.27 mV at the decision and stays
there for 0.4 ns, yet both detectors (chop 0 and chop 1) decided "n2 below r2": an error that moves
with the signal through the chop switches rather than with the comparator, so chopping does not
cancel it. Not traced yet; suspects are the chop TGs (lvt, 2 fins, at vdd/2 with 0.33 V of gate
drive at ss) against the 16-fin input pair's gate tunnelling and kickback, which would let cip/cim
differ from n2/r2 at the decision.

**Fixed.** The detector was redesigned to judge the crossing: a threshold stage against vdd/2 makes
two complementary rail-to-rail copies of clk_out, and the integrator compares their means over
whole cycles, reset before each decision; its ibias input sets the threshold stage's tail. The
steps and the failures on the way are in `dutydet-crossing-stage.md`.
