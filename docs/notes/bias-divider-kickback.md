# bias: the window thresholds kicked by the comparators they feed

**Seen.** `tools/rbench/blocks_meas.cpp` (measure_vwin, deck `benches/blocks_vwin.sp`), schematic,
tt, first the bias block's own vlo and vhi on vwin's pins (the design-time deck
`benches/vwin_dev.sp` had used ideal sources for them): with vctrl ramped 1 mV a reference cycle
through +-12 mV around each threshold, `lo` never fell and `hi` never changed state: `lo` still read
"below" at vctrl = 262 mV against vlo = 252.2 mV (an offset beyond +10 mV), `hi` already read
"above" at 438 mV against vhi = 453.1 mV (beyond -15 mV). Both offsets point inwards: the window
that the logic sees was at least 25 mV narrower than the one designed. vlo swung from 0.19 to
0.29 V around every decision (run folder of that run: vw_tt1).

**Cause.** The first cut took vlo and vhi straight from a 0.7 uA divider (250 k / 100 k / 100 k /
250 k), about 180 kOhm at each threshold with only gate and wire capacitance on it (a few fF). Each
StrongARM decision takes about 0.05 fC through its input gate: on a few fF that is tens of mV,
and it arrives while the latch decides. The mean also moves, by Q f R (about 2 mV).

**Fix.** `spice/bias.sp`: the divider at 4 uA (62.5 k / 25 k / 25 k / 62.5 k, about 40 kOhm at each
threshold) and 0.2 pF on each of vlo and vhi: a kick now moves a threshold by about 0.25 mV and its
mean by about 0.6 mV; 40 kOhm x 0.2 pF = 8 ns settles with the rest of the block. The divider's
enable switch grew to 16 fins (2 mV across it at 4 uA). The divider now draws 2.8 uW more. Same
deck, tt, after the fix: trip points 250.5 / 251.3 mV (lo, rising / falling vctrl) and 450.7 /
450.5 mV (hi) against vlo, vhi = 250.8, 450.5 mV: within the ramp's +-0.5 mV.
