# vco: Kvco over the corners, and what the loop sees of it

**Figures** (osc bench, schematic, commit 4d39e25, `runs/osc-ci.txt`): Kvco at each ratio's
frequency, in the band that the nearest-centre rule picks, in GHz/V (and Kvco/f per V):

| f | tt | ss | ff |
|---|---|---|---|
| 3.0 GHz | 2.21 (0.74) | 1.33 (0.44) | 3.17 (1.06) |
| 3.6 GHz | 2.59 (0.72) | 1.56 (0.43) | 3.59 (1.00) |
| 4.2 GHz | 3.03 (0.72) | 1.76 (0.42) | 4.08 (0.97) |
| 4.8 GHz | 3.34 (0.70) | 2.00 (0.42) | 4.71 (0.98) |

Within a corner Kvco/f stays within ±4 % over the four ratios (so Kvco/N is nearly the same at
every ratio); between corners it spreads 2.4:1 (ss to ff).

**Why it spreads, and why the spread is kept.** The ring's current is the header's (the bias unit,
360:1) plus the V-I's, whose gain is about 1/R (R20 = R21 = 27 kΩ × rfac). So Kvco/f goes as
α · (1/R) / I_unit, where α = d ln f / d ln I of the starved ring: 0.57 at ss, 0.63 at tt, 0.68 at
ff between 2 and 3 mA (design-time transients of the ring alone, this ring's sizes, with an ideal
current into vr and a fixed bank load; not kept). The bias unit is PTAT / R (bias
block: 5.26, 6.20, 4.91 µA at tt, ss, ff, measured with `.op` runs of the bias block into a 4-fin
PMOS diode), so Kvco/f ∝ α / (I_unit · rfac), which falls at ss (hot, R high) and rises at ff.

The loop's bandwidth goes as Icp · R_filter · Kvco / N, and the pump's current is the same bias
unit (ibias_cp, the branch of ibias_vco) times its code while the filter's R carries the same rfac.
So the product that the 4–16 MHz row sees is (Kvco/f) · I_unit · rfac, which the 1/R V-I makes
nearly flat: at 4.8 GHz 0.417 × 1.179 × 1.15 = 0.565 (ss), 0.696 (tt), 0.980 × 0.933 × 0.85 = 0.777
(ff), that is 0.81 / 1.00 / 1.12 of tt's. A V-I whose gain followed the bias unit (the second cut's
ratiometric pair) would flatten Kvco/f instead, and leave the loop gain spread by I_unit · rfac,
0.79 … 1.36 of tt's.

**The level.** Kvco/f at tt (0.70 per V) is above the plan's 0.5, because ss sets the floor: at ss
the window is 0.265 V wide and vwin's 0.165 V, and the band steps in the fast bands reach 5.4 %, so
vwin's window covers 0.165 × 0.42 = 6.9 % of f per band, enough to hold each step with margin (each
ratio's frequency lies 44 mV or more inside vwin's window at ss). A lower Kvco at tt would take ss
below that. The loop's pump code is set from the measured gain (`model` bench), not from the plan's
0.5.

**Not done.** A ratiometric V-I; geometric band steps (a header leg switched with each band bit
would even out the binary bank's 7.7 %…3.7 % steps at tt, at the cost of 8–12 devices and a
mismatch between legs).
