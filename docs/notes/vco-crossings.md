# vco at the crossings of the ranges: the band bank's top step at ff hot and low (mended), the range at ss cold and ss with R, C low (open)

All figures are the schematic's (no layout), from the osc bench (`signoff sim signoff/rannoch.toml
osc --corner C [--at ...]`, one thread) after its two fixes (docs/notes/vco-bench-start-ss-cold.md,
docs/notes/vco-bench-windows-ff-rc-high.md); each run's printout summary is in
runs/osc-crossings.txt ("before": commit c8f508e, "after": commit 3338ef2). Crossings: ss-cold (ss,
-40 C), ff-hot-low (ff, 125 C, 0.665 V), ss-rc-low (ss, rfac 0.85, cfac 0.90), ff-rc-high (ff, rfac
1.15, cfac 1.10).

## What sets the spread: the ring's current follows the bias unit, PTAT / R

The ring's current is the header's (the bias unit mirrored 360:1) plus the V-I's ((vctrl - Vgs) / R
mirrored 40:1). The bias unit is n Vt ln 8 / R1 (spice/bias.sp): it goes as T / R. At the CI corners
the two move against each other (ss: 125 C with R +15 %; ff: -40 C with R -15 %), so the unit, as
T / (298 K x rfac), lies within 0.92 (ff) .. 1.16 (ss) of tt's. At the crossings they add: 0.68 at
ss-cold and ff-rc-high (233 K, R +15 %), 1.57 at ss-rc-low and ff-hot-low (398 K, R -15 %): a
spread of 2.3 : 1 where the CI corners have 1.26 : 1. The bank's MOS capacitors and the devices'
own capacitance do not scale with cfac; Cf and the wires do.

## band_overlap at ff-hot-low: 9.35 % (at least 10): mended, 13.4 %

**Cause.** At ff, 125 C, 0.665 V the header's current is at its largest (1.57 of tt's unit), so the
V-I's share of the ring current, and with it Kvco / f, is at its least: band 0 tunes 6.966 ..
7.674 GHz over the window 0.2 .. 0.465 V (Kvco 2.77 GHz/V at vdd/2, Kvco / f 0.38 /V, a span of
9.2 % of f over a window 0.265 V wide). The bank's MOS capacitors are fully inverted at ff (low
|Vt|), so unit 1 steps band 0 to band 1 by 9.23 % at vdd/2: band 1's top (7.032 GHz) lay 0.066 GHz
above band 0's bottom, 9.35 % of band 0's span. Pair 1 (band 1 to 2, unit 2 less unit 1) had 17.8 %,
every other pair 26.9 % or more (run base-ff-hot-low). At ff (-40 C, 0.735 V) the same pair has
64.6 %: Kvco / f is 1.02 /V there and the window 0.335 V.

**Mend (spice/vco.sp, vco_bank N1).** Unit 1 has 19 fins instead of 20. Step 0 to 1 is unit 1,
step 1 to 2 is unit 2 less unit 1, so one fin fewer moves about 5 % of a unit's step from pair 0 to
pair 1 (and likewise from pairs 2, 4, ... to pairs 1, 3, 5, ...). Predicted from the run before:
pair 0 13.9 %, pair 1 13.3 %; 18 fins would give 18.4 % and 9.0 %: 19 is the fin count that shares
the room evenly. Run after: pair 0 13.42 %, pair 1 13.7 %, pair 3 27.4 %, every other pair 30 % or
more; range_low 2.897 GHz, range_high 7.676 GHz (run after-ff-hot-low).

The bank is no longer binary by one fin in 20 of unit 1: codes 1, 3, 5, ... sit about 0.4-0.5 % of
f higher than before, codes 0, 2, 4, ... where they were. The band search reads the measured
curves (the model bench's table and the logic's count compare), so nothing relies on the code
being exactly binary; the steps and Kvco before and after are in runs/osc-crossings.txt and in the
table below for the loop rows' review.

**The loop's gain, before and after** (runs base-* at c8f508e and after-* at 3338ef2 / d98fc7c,
runs/osc-crossings.txt). Band steps at vdd/2, codes 0/1, 1/2, 2/3, 3/4 .. 14/15, in %:

| corner | before | after |
|---|---|---|
| tt | 7.82, 7.29, 6.66, 6.47 .. 3.67 | 7.42, 7.69, 6.32, 6.81 .. 3.51 |
| ss | 5.40, 5.16, 4.78, 4.78 .. 3.04 | 5.13, 5.43, 4.54, 5.02 .. 2.86 |
| ff | 11.75, 10.55, 9.37, 8.87 .. 4.38 | 11.17, 11.13, 8.92, 9.33 .. 4.20 |

The band each ratio's frequency takes is unchanged (3.0 / 3.6 / 4.2 / 4.8 GHz: tt bands 10, 6, 3, 1;
ss 12, 7, 4, 1; ff 7, 5, 3, 1), and so is Kvco / f there, per V:

| corner | before | after |
|---|---|---|
| tt | 0.797, 0.795, 0.786, 0.777 | 0.797, 0.795, 0.790, 0.778 |
| ss | 0.467, 0.437, 0.355, 0.420 | 0.467, 0.435, 0.424, 0.420 |
| ff | 1.153, 1.081, 1.083, 1.120 | 1.152, 1.088, 1.085, 1.125 |

At ss the 4.2 GHz point (band 4, vctrl 0.378 V both times) lies on the sweep's third level (0.379 V),
where the bench's piecewise slope changes from one piece to the next: its 0.355 and 0.424 are the
two pieces' slopes, not a change of the circuit (band 4's central Kvco is 1.712 and 1.710 GHz/V,
its f at vdd/2 4.118 and 4.119 GHz). Band 4 has no unit 1, so the change does not reach it.

## range_high at ss-cold: 4.067 GHz (at least 4.8): open

Found once the bench measured there (commit c8f508e; the bench had stopped before). At ss, -40 C
the unit is 0.68 of tt's (0.585 of ss's, 233 K against 398 K, R +15 % at both): band 0 reaches
4.067 GHz at vdd - 0.2 V against 5.257 GHz at ss (0.77 times); band 15 at 0.2 V 1.520 GHz against
2.611 GHz (0.58 times). Kvco / f is high there (1.19 /V at 3.6 GHz: the V-I's share is large), but no
band reaches 4.2 or 4.8 GHz inside vwin's window (ratios_found 2 of 4): the loop could lock at N = 10
and 12 only. After the mend (make crossings at commit d98fc7c, runs/crossings-osc.md): 4.068 GHz, the same.

## range_low at ss-rc-low: 3.073 GHz (at most 3): open

At ss with R -15 % and C -10 % the unit is 1.57 of tt's (1.35 of ss's): band 15 at 0.2 V runs at
3.073 GHz against 2.611 GHz at ss (1.18 times), band 0 at the top at 6.293 GHz against 5.257 GHz
(1.20 times). No band reaches 3.0 GHz inside vwin's window (ratios_found 3 of 4: N = 10 cannot
lock there). After the mend (same run): 3.078 GHz; unit 1 one fin smaller makes band 15 0.15 % faster.

## Why no small mend of the bank mends the range

The two range misses pull the same bank in opposite directions. At ss-cold band 0 must run 18 %
faster (4.067 to 4.8 GHz); at ss-rc-low band 15 must run 2.4 % slower (3.073 to 3.0 GHz). A shift
of all bands (Cf, the wires, the ring's size) moves both crossings together, so it cannot serve both
(it would have to be at least 1.18 and at most 0.976). Widening the bank instead (Cf smaller for the
top, more capacitance in the units for the bottom): band 0's total capacitance about 15 % less at
ss-cold makes every relative step at the top about 18 % larger, and at ff-hot-low step 0 to 1 (8.8
% after the mend, band 0's span 9.2 %) would then exceed band 0's span: no overlap at all. From the
runs before the mend (1/f against the code is a straight line to 0.1 %, runs/osc-ci.txt), band 15
at ss-rc-low needs about 1.3 more units of capacitance (1/f: 0.1737 ns at band 0, 0.3254 ns at band
15, 0.0101 ns a unit); spread over units 2, 4 and 8 (10 % each) that takes step 1 to 2 from 1.0 to
1.25 units and pair 1's overlap at ff-hot-low below zero; put in unit 8 alone it makes step 7 to 8
2.3 units (about 9.5 % at ss-rc-low, against a band span near 10 %).

**The mend I would make.** Take the ring's current off the bias unit's T / R law: feed the header
from a temperature-flat current (the PTAT unit plus a CTAT branch, a Vgs across a resistor, summed
in the bias block, spice/bias.sp), so that the ring's current spreads with R alone, 0.87 .. 1.18 of
tt's (1.36 : 1 against 2.3 : 1). An estimate from the runs, not a run: between ss and ss-cold,
band 0's top went as the unit to the power 0.48 (5.257 to 4.067 GHz for 1.16 to 0.68), and between
ss and ss-rc-low band 15's bottom as the power 0.54 (2.611 to 3.073 GHz for 1.16 to 1.57); with the
unit at 0.87 at ss-cold and 1.18 at ss-rc-low those give about 4.6 GHz and 2.6 GHz. A re-centring
of about 5 % (Cf smaller) would then just cover 3.0-4.8 GHz at both, with little margin at the top:
the flat current is needed, and likely not enough alone. That is a change to the bias block and the header's law, with the loop's gain (Kvco times the pump's
current, both following the unit now) to be judged again: not a small change, and not made here.
Both rows stay unmet in signoff/pending (vco-crossing-range-high, vco-crossing-range-low).
