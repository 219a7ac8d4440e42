# vco: tuning span per band collapses at ss (band overlap lost)

**Symptom.** benches/osc_dev.sp (schematic, bias block driving ibias), runs/vco-tuning-first-cut.txt:
at tt each band tunes +16 % (band 0) to +19 % (band 15) over vctrl 0.2 ... vdd - 0.2 V and adjacent
bands overlap by 50-56 %; at ss (0.665 V, 125 C, R +15 %, C +10 %) a band tunes only +7.7 ... +8.4 %,
overlap is 4-22 %, bands 10/11 only touch and 14/15 leave a gap (2.464 vs 2.482 GHz). Kvco near
4.8 GHz falls from 2.9 GHz/V (tt, band 5, lower half-window) to 1.6 GHz/V (ss, band 4).

**Cause.** Kvco/f is set by the ratio of the V-I current's slope to the ring's total current, and the
two parts move apart at ss: the fixed part follows the bias unit, which is +17 % at ss (PTAT reference,
6.09 uA), while the V-I part falls (R20 +15 %, a narrower window of 0.265 V, and the slvt input at
125 C). Both reduce the relative tuning at once.

**Fix (not yet done).** Make the V-I current ratiometric to the bias unit: e.g. a source-coupled pair on
vctrl against vmid whose tail is mirrored from ibias, so the tuning current and the fixed current
spread together and Kvco/f stays near 0.5 per V at every corner; then re-grade the band steps to keep
>= 40 % overlap at ss. Raising the V-I share alone would also restore the overlap at ss but pushes
tt to ~0.7 f per V.
