# vco: a zero-volt start leaves the ring off for microseconds (filtered bias at vdd)

**Symptom.** Closed-loop decks start with `.tran ... uic` from 0 V (supply on, `.ic` on vctrl, C1's
node and one ring pair) and hold `byp` high for 3 ns. A vco tuning deck started the same way (tt,
schematic, ideal 5.2 uA unit sink, `.ic` of 0.346 V on pg) read pg = 1.006 V at 3 ns and 7 uA of vco
current: the ring never started.

**Cause.** With uic every capacitor starts uncharged against the initial node vector, in which vdd is
0 V: the 1 pF filter capacitor C10 (pg to vdd) drags pg up with the supply, so the header starts off.
In the first cut only the diode's 5 uA (through the bypass switch) can pull pg down: ~65 ns for
0.35 V, and only once the bias block's reference has started. After `byp` falls, pg relaxes through
R10 with R10 x C10 = 2.5 us.

**Fix (second cut, spice/next/vco.sp, not yet in the loop).** While `byp` is high a 40x replica of the diode (N19, fed 40 units by N18 from a
unit copy N15/N16 of ibias) drives pg through an NMOS switch N11 (128 fins): pg slews at ~200 uA and
settles with 40x the diode's gm. No DC current flows in N11, so pg equals the replica's Vsg (1.5-2 mV
from the diode's in a DC check); with `byp` low N11's gate sits ~0.35 V below pg and leaks nothing
into R10. With 32 fins in N11 pg needed ~6 ns at ss (ideal unit sink); with 128 fins within 5 ns (1.3 mV).
The bias block itself needs a few ns to start from 0 V, so `byp` must stay high until the bias
reference runs plus ~3 ns. Second-cut tuning decks (schematic, uic, bias block): pg within 2 mV of
ibias by 9 ns at tt, 6 ns at ss and 12 ns at ff (at 3 ns pg is still 0.55-0.69 V at every corner).
A 3 ns bypass is not enough at any corner; 14 ns covers all three. After `byp` falls pg sits 1.4-2.7 mV
below ibias (the replica's error) and relaxes to it with R10 x C10 = 2-3 us.

**Now (the redesign).** The replica (64 units) is kept and made the filter's input: R10 runs from
the replica's node pk to pg, and byp shorts R10 with a transmission gate. With the bias block
already running, pg moves by 0.05 mV or less over the osc bench's sweep, which starts 14.5 ns after
en rises (tt, ss, ff); in the chip the bias block's own start-up (about 10 ns) comes first. No DC current flows through R10
but the leakage into pg, so byp falling no longer releases a replica error (`vco-bias-filter.md`).
