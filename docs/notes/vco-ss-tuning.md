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

**Second cut (ratiometric V-I, in spice/next/vco.sp, not yet in the loop; ss still short).** The V-I is now a PMOS pair on vctrl against an
internal vdd/2 (300 kOhm divider), its 4-unit tail mirrored from the filtered header gate; the vctrl
side's current, mirrored 36:1, is bled from the ring supply (header 400 units). Header and bleed
scale together with the bias unit. Tuning decks (uic start, bias block, schematic) give at ss a span
of 9.1-11.0 % per band and 31-36 % overlap (first cut 7.7-8.4 % and 4-22 %), Kvco 2.8 GHz/V at 4.8 GHz
(first cut 1.6). Still below the 40 % target, for a reason the ratio cannot fix: at ss the ring
supply sits at 0.52-0.56 V under vdd = 0.665 V, so the header runs with Vsd = 0.11-0.15 V, close to
triode. A design-time run with 0 V probes in the header and bleed legs (ss, ideal 6.09 uA unit, header
480 units, bleed 48:1) showed the bleed swinging 0.68 mA over the window while the ring's current moved
only 0.31 mA: the header's output conductance (~9.5 mS) takes back half of it (at tt, ~15 %). More
bleed raises tt to ~0.95 f/V (bleed 44:1) with ss still at ~0.43 f/V, so tt/ss cannot both sit within
0.5 f/V +-30 % this way. Also the pair saturates near vctrl = 0.2-0.25 V at ss (f flat there), so
Kvco/f is ~0.1-0.2 per V in the lower quarter of the window and ~0.6 in the upper half.

**Next.** Give the header headroom at ss: a lower ring supply for the same frequency (stronger ring
devices, e.g. shorter or more fins, with the bank re-graded), or a unit current that does not rise at
125 C for the ring (the bias unit is PTAT, +17 % at ss); then re-centre the pair (vref a little below
vdd/2) so the window's lower quarter tunes too.

**Now (the redesign).** The ring runs with 0.2 V or more across the header at ss (vr 0.45-0.46 V at
vdd = 0.665 V), and the V-I is two degenerated halves with a gain of 1/R: at ss every band tunes
9-11 % over the window, adjacent bands overlap by 46 % or more and no band leaves a gap (osc bench,
`runs/osc-ci.txt`). Kvco/f at ss is 0.42 per V at 4.8 GHz, below tt's 0.70 on purpose
(`vco-kvco-corners.md`).
