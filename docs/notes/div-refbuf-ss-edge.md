# refbuf: ref's rising edge too slow at ss (first sizing)

**Seen:** `benches/refbuf_dev.sp` at ss (0.665 V, 125 °C), schematic, with the first sizing
(stage 1 3/3 fins, stage 2 8/8 fins): ref's 10–90 % rise 25.2 ps, fall 19.5 ps, against ≤ 20 ps
into 3 fF + 1 fF of wire. tt was 15 ps, so the design had no room at the slow corner.

**Cause:** at ss the PMOS is the weaker device and stage 2's input edge, from a small stage 1
driven by a 25–30 ps pad edge, was itself slow; both stretched ref's rise.

**Fix:** stage 1 6/4 fins (P/N), stage 2 16/12 fins. Same bench at ss: rise 14.7 ps, fall 13.8 ps
with 30 ps source edges; supply power stays near 1 µW at 300 MHz (the pad's 50 fF is charged by
the off-chip source, not from vdd).
