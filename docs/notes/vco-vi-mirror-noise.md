# vco: the V-I mirror's noise over its jitter budget (review T5), mirror 40:1 -> 10:1

**Symptom.** The oscillator's phase noise by source (bench vco-noise, docs/notes/vco-noise.md, runs
at commit 11a2766 in runs/vco-noise.txt) put the V-I stage's noise current into the ring supply at
1.39 ps (tt), 0.90 ps (ss) and 1.74 ps (ff) of jitter through a rough loop high-pass (x^4 / (1 + x^4)
at 8 MHz), against its budget of 1.0 ps (architecture, Budgets); the ring itself 0.36 ps of its 2.5,
the filtered header 0.63 / 0.36 / 0.96 ps of its 1.0.

**Cause.** Each half of the V-I stage is a degenerated input (R20, R21 = 27 kOhm) into a 4-fin diode
mirrored 40:1 into vr. The diode's own channel noise and R20's thermal noise leave the mirror
multiplied by 40 (1600 in power). In the supply deck's .noise at 10 MHz (tt) the diodes N28 and N20
carried 36 % and 26 % of the V-I's noise power, R21 and R20 10 % each, everything else under 2 % a
device; ff the same.

**Fix.** The mirrors at 10:1: each diode 4 units (N20, N28: m = 4), R20 and R21 at a quarter (6.75
kOhm), so the gain 10 / R20 equals 40 / 27 kOhm; the inputs N21, N26 4 x 24 fins, so that at their
4x current their Vgs (the halves' knees in the control window) stays put; the en switches N22, N27 4x
with the resistors a quarter. The diodes' and resistors' noise at vr falls 4x in power for the same
Kvco. The output devices N24, N29 (40 units) are unchanged. Cost: the inputs' gate leakage onto vctrl
16.8 pA against 3.9 pA at ss, 125 C (operating point of benches/vco_supply_noise.sp, band 1, vctrl
0.355 V), far below the 20 nA that the static phase error's 3 ps budget allows (22.5 uA x 3 ps / 3.33
ns); the inputs' branch current 4x (microamperes); 96 fins more on each input and 12 on each diode.
A pole on the mirror's gate (the review's first option) buys little for this source: its noise is
white, and a 1/f^2 source's jitter through the loop comes mostly from just above the bandwidth.

**Design runs before the change** (spice/vco.sp edited in the working tree, the same edit, bench
vco-noise, 2026-12-21): ff: the V-I 1.74 -> 0.89 ps, the sum of the three 2.02 -> 1.36 ps, band 1
at 0.3256 V against 0.3261 V, K_I 1.932 against 1.933 MHz/uA; tt: the V-I 1.39 -> 0.71 ps, the sum
1.57 -> 1.02 ps, vctrl 0.3340 against 0.3343 V.

**After the change** (commit b5c5d70, runs/vco-noise.txt): the V-I 0.71 / 0.46 / 0.89 ps at tt / ss /
ff, the three sources together 1.02 / 0.69 / 1.36 ps by the rough figure; L(1 MHz) of the V-I
-87.1 / -90.9 / -85.2 dBc/Hz (was -81.3 / -85.1 / -79.4). The osc bench (runs/osc-vi-mirror.txt),
tt / ss / ff: range_low 2.11 / 2.61 / 1.63 GHz, range_high 5.77 / 5.26 / 6.49 GHz, band_overlap
63.3 / 47.2 / 64.6 %, every row met on the schematic; 4.8 GHz in band 1 at 0.334 / 0.355 / 0.326 V,
Kvco 3.70 / 2.01 / 5.35 GHz/V. Not rerun on this change: spe (vctrl's leakage, the gain), dcc, the
model and the loop.
