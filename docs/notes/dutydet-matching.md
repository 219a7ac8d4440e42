# dutydet: offsets with mismatch that ran the flip codes off the trim range

**Seen.** The dcc bench on the redesigned oscillator (design-time run of `build/bin/rbench dcc` at
tt, detector as first cut, 2-fin latch pairs, 16-fin threshold devices and copies) printed
detector offsets of -3.2 to +2.8 % of duty in seeds 1-8; with the stand-in oscillator seed 10 had
reached -7.1 % (tt) and -5.1 % (ff), clipping a flip code at code 0 (ff: trimmed 52.18 %). An offset
moves the two chop phases' flip codes apart by the same amount, so it leaves their midpoint (the
trimmed code) where it is only while both flip codes lie inside 0..63.

**Where it came from.** `benches/dcc_offset_dev.sp` (schematic, design-time runs at tt): four
detector instances on one clean 4.8 GHz clk_out, each with its own threshold offsets, read as the
integrator's A - B at each window's close in both chop phases. The offset o (A - B common to both
phases) of seed 1's four instances: -0.1, +2.1, -3.8, +8.9 % of duty; seed 0 (no mismatch): +1.2 %
(11.1 mV) and the centre (the duty that chopping leaves) at 50.35 %. The rendered deck of the
+8.9 % instance, with that instance's offsets applied by group to the four instances: the threshold
devices and their copies (Npa/b, Nla/b, Nua/b, Nva/b, Nwa/b, Nsa/b) gave 78 mV of its 80 mV; the
x/xb inverters 3 mV; the integrator's switches and the chop switches nothing. Within the copies,
the PMOS diodes against their copies (9-16 mV of threshold difference in that instance) dominate:
in weak inversion a copy's current moves by roughly 30 % per 10 mV (1/(n UT), estimated by hand),
and the current comparator
(z1, z2) then switches where the gates differ by several times that; referred to time through the
gates' slope (8 mV/ps at ga, 0.40 of clk_out's swing through 2.9 k) that was 1 % of duty per 6 mV.
The comparator's own offset is not in A - B; the dcc bench bounded it at up to 15 mV (1.7 % of
duty) in a seed with the 2-fin latch pairs.

**Tried** (same deck, seed 1 at tt; offsets less the design's own, in % of duty):
- threshold devices and copies at 32 fins, R 0.5 k, the input network at half its resistance:
  -1.1, +0.6, -3.8, +5.8 (the largest only a little smaller);
- the same with 64 fins: no better than 32 (the gates' RC grows with their capacitance);
- copies at l = 60 nm (stronger inversion at the same current): no better, and the centre moved
  to 50.8 %;
- source resistors on the copies (2 k): the window stayed open for 6.8 ns instead of closing each
  cycle (by hand: the PMOS copy, its resistor and the NMOS diode need about 0.74 V of 0.70); 0.5 k
  on the PMOS copies and 0.25 k on the NMOS ones (with twice the current and the input network at
  half its resistance): the centre moved to 52.7 %.

**Fix.** The gates see 0.70 of clk_out's swing (2 k Thevenin, centred at 0.57 vdd as before), so
every offset after them costs 1.75x less time; the threshold devices and every copy have 32 fins;
the StrongARM has 32-fin inputs and 8-fin latch pairs. What remained in both phases with no
mismatch (A - B +11.5 mV at tt, the x and xb paths' unequal edge shapes) is taken out by the
integrator's resistor on A, 23 k against 20 k on B: it moves both flip codes, not their midpoint.
Same deck, the offset less the design's own (the latch does not enter A - B): tt seed 1 -0.9, +0.5,
-3.0 (was -1.3, +0.9, -5.0, +7.7 with the same draws); seed 2: -0.4, +0.2, -1.6; ss seed 1: -1.6,
+0.5, -3.6. With no mismatch, after the resistor change: the offset -0.01 / -0.23 / +0.34 % and the
centre 49.54 / 49.78 / 49.59 % (tt / ss / ff). Cost: the detector's supply
current at tt rose from 0.72 mA to 0.96 mA (0.67 mW; benches/dcc_offset_dev.sp, idd1).

**In the dcc bench** (10 seeds a corner on the redesigned oscillator, runs/dcc-times.txt): the
detector's offset per seed -3.6 to +3.5 % at tt, -4.2 to +5.2 % at ss, -3.1 to +2.6 % at ff; at ss seed 4
the two transistor decisions bounded the comparator's own offset at 19.5 mV (3 % of duty at ss's
6.4 mV per %), so the 8-fin latch pairs still leave a part. No flip code reached the range's end
at tt or ss; at ff two seeds had both flip codes at an end of the range, from the untrimmed
duty (41.8 % and 59.1 %), not from the offset (`outbuf-trim-range-for-offsets.md`).

**Left.** The largest offsets still come from the copies and the comparator; a current comparator
that does not depend on the copies' ratio, or a clamp on z1 and z2 so that their slewing counts for
less, and a larger latch, are the next steps. The trim range was widened with it
(`outbuf-trim-range-for-offsets.md`).
