# model: with the redesigned oscillator, pump code 9 puts the tt bandwidth at the 16 MHz limit

**Run.** A design-time run of `rbench model` at tt (one thread), in a build that joined the block
functions (osc, pfdcp, pump and blocks measurements) before they were on the main line, around
the Verilated logic. Measured on transistors in that run: the oscillator's table (4 control
voltages a band) and its bias settling, the pump's table, the PFD's transfer and lockwin, the
dividers' and refbuf's delays, vwin's trip points. Not measured: the bias block's part (its deck
aborted, "timestep too small" at the bias block's enable, with the pump as then designed), for
which hand values stood in (bias 50 ns, preset 50 ns, vmid 0.35 V, vlo 0.25 V, vhi 0.45 V). So the
lock and relock times below are estimates; the bandwidth and margin do not depend on that part.
Filter 12 kOhm, 15 pF, 0.45 pF (lpf's defaults at the time); pump code 9 (23.7 µA) at every ratio
(the logic's reset codes).

| figure (model) | N = 10 | N = 12 | N = 14 | N = 16 |
|---|---|---|---|---|
| Kvco (GHz/V) at the operating point | 2.21 | 2.59 | 3.03 | 3.34 |
| −3 dB bandwidth (MHz), code 9 | 15.84 | 15.45 | 15.53 | 14.86 |
| phase margin (deg), code 9 | 61.9 | 62.2 | 62.2 | 62.7 |
| gain room (lo_x … hi_x), code 9 | 0.28 … 1.01 | 0.29 … 1.03 | 0.28 … 1.03 | 0.30 … 1.07 |
| −3 dB bandwidth (MHz), code 6 | 9.81 | 9.56 | 9.61 | 9.20 |

With code 9: lock 1.22 µs, relock 1.27 µs (worst of 16 starting phases and of the twelve changes);
with code 6: bandwidth 9.2–9.8 MHz, margin ≥ 66.4°, gain room 0.45 … 1.52, lock 1.30 µs, relock
1.31 µs. The model's own part took about 1 s.

**Cause.** The redesigned oscillator's gain near 4.8 GHz is 3.34 GHz/V at tt, a quarter above the
first cut's 2.68 GHz/V that the architecture's example (22.5 µA, 12 kOhm, 15 pF, 0.45 pF) was
sized from; Kvco/N stays nearly flat over the ratios (spread 1.06×), so every ratio sits near
15–16 MHz, and the loop gain may rise by only 1–7 % before the bandwidth row fails: ff, with its
faster devices and smaller capacitors (cfac 0.9), would pass 16 MHz.

**Fix (to be made where the codes are chosen).** A pump code of 6 (15 µA) at every ratio puts the
tt bandwidth at 9.2–9.8 MHz, near the window's geometric centre (8 MHz), with room for the loop
gain to fall to 0.45× or rise to 1.52× at tt; the codes are the logic's reset values (ICP_RESET)
and the filter's values are the pump's and filter's design, to be checked at ss and ff with the
model bench once every block function is on the main line.
