# vco: the filtered bias header's noise over its jitter budget; C10 5.3 pF -> 15.9 pF measured, not taken yet

**State.** spice/vco.sp in this tree keeps C10 = 5.3 pF. The mend below (C10 = 15.9 pF, with the
oscillator sweep's and the kick run's starts moved to 40 ns) was built and measured on a trial copy of
the tree (commit ee3e451 on a side line of the history, not in this tree's files) with the
oscillator's noise bench and the osc bench at tt only; the model bench, which prints the row, was not
run with it. The design's figures at this commit (CI, the wire study, the crossings) were all made on
5.3 pF, so the mend waits for a run of every bench with it (pending `vco-header-noise`). Since then the
osc sweep starts once its probe finds pg settled (tools/rbench/vco_table.cpp), which covers the
sweep's part of the start moves below; the kick run's start (tools/rbench/vco_noise.cpp) still needs
its move.

**Symptom.** The model bench's random-jitter estimate at tt (row random_jitter; a design-time run of
the model bench on the tree with the V-I mirrors at 10:1 and the jitter stage merged, whose record is
not in runs/ at this commit) put the bias->vco header at 2.02 ps of the row's 2.60 ps, against
the architecture's budget of 1.0 ps for it (Budgets: "bias->vco header (filtered)"). The oscillator
bench vco-noise (docs/notes/vco-noise.md; runs/vco-noise.txt, commit b5c5d70, and again at 9f42054
below) gave the header's L(1 MHz) -72.2 / -78.2 / -68.0 dBc/Hz at tt / ss / ff, L(10 MHz) -109.9 at
tt, and 0.63 / 0.36 / 0.96 ps through the rough 8 MHz high-pass (`rj_hp8m_vco_bias_header_ps`).

**Cause (schematic, .noise by device).** The supply deck of the bench (benches/vco_supply_noise.sp at
its tt point: band 1, vctrl 0.334 V, vr held at 0.385 V, byp low) run again by hand with every
device's part read at four frequencies. The header's Norton current into vr, pA/rtHz, and each
group's share of its power:

| f | total | R10 | bias block (xbias) | copy and replica N10, N15, N16, N18, N19 | N14 channel | N14 flicker |
|---|---|---|---|---|---|---|
| 100 kHz | 1778 | 74.7 % | 15.7 % | 9.2 % | 0.0 % | 0.0 % |
| 1 MHz | 215 | 78.3 % | 16.4 % | 4.2 % | 0.7 % | 0.1 % |
| 3 MHz | 70.3 | 74.0 % | 15.5 % | 3.6 % | 6.5 % | 0.3 % |
| 10 MHz | 28.0 | 46.7 % | 9.7 % | 2.2 % | 40.7 % | 0.5 % |

R10's thermal noise on pg is the header's noise: 4kT/R10 = (0.203 pA)^2/Hz into C10 gives 6.1
nV/rtHz on pg at 1 MHz (the pole at 75 kHz leaves it 13 times down), times the header's gm (about 31
mS at 1.8 mA) 190 pA/rtHz, the table's R10 column. The bias block's and the replica's noise reach pg
through the same filter (a fifth of the power). The header device N14's own noise is the only part
not filtered: its channel noise, 17.9 pA/rtHz, flat, and its flicker 6.3 pA/rtHz at 1 MHz; it sets
the floor above about 10 MHz. Above the pole the filtered part goes as 4kT/(R10 (2 pi f C10)^2), so
C10 lowers it as C10^2; R10 larger would too (as 1/R10), but L3 holds leakage x R10 under 1 mV
(0.57 mV at ss now, docs/notes/vco-bias-filter.md), so R10 stays.

Scratch runs of the same deck with C10 scaled (tt, header's current, pA/rtHz at 1 / 3 / 10 MHz):
5.3 pF 215 / 70.3 / 28.0; 10.6 pF 110 / 38.8 / 21.0; 15.9 pF 75.0 / 29.3 / 19.4. Integrated as the
bench does (K_I 1.6 MHz/uA, 10 kHz-150 MHz) through x^4/(1+x^4) at a corner f_c: the present header
gives 2.34 ps at f_c = 3 MHz, near the model's 2.02 ps, and 1.29 ps with 10.6 pF, 0.97 ps with
15.9 pF (a rough stand-in for the loop's transfer, not the model's figure). So C10 goes to three
times, not two.

**Fix (trial, not in this tree).** spice/vco.sp: C10 = 15.9 pF (x cfac) from pg to vdd, R10 unchanged (400 kOhm x rfac), the
header, the replica, the bypass, the V-I mirror and the ring unchanged.
- The filter's tau R10 C10: 2.12 -> 6.36 us at tt, 2.68 -> 8.05 us at ss, 1.62 -> 4.87 us at ff;
  its pole 75 -> 25 kHz at tt, 33 kHz at ff (still below the architecture's 100 kHz).
- The bias step after byp falls: its size is set by DC (the leakage into pg times R10, and the two
  operating points the model bench reads, +0.04 % at tt); a capacitor changes neither, so the step
  stays and only settles three times slower (the model reads tau = R10 C10 from spice/vco.sp,
  tools/rbench/vco_table.cpp). L3's leakage x R10 <= 1 mV is unchanged (R10 unchanged; C10 is a plain
  capacitor in the schematic). In layout C10 must be a metal capacitor: a MOS capacitor with its
  gate on pg would add its gate leakage to pg's through R10 (and 16 pF of thin oxide would leak far
  more than the header's gate).
- Start-up: with byp high the replica slews pg from vdd; with 15.9 pF pg comes within 1 mV of its
  end at about 30 ns at tt, 35 ns at ss (0.4 mV) and 30 ns at ff, against about 12 ns before (scratch
  transients of the vco with the bias block, en rising at 0.5 ns, band 1, byp high: pg at 15 ns was
  47.6 mV (tt), 40 mV (ss), 42 mV (ff) from its end). The controller's BIAS state lasts 133 ns
  (docs/logic.md), with the lpf preset's 47 ns at ss beside it, so the product has the time; the
  BIAS check counts the bias block's and the preset's settling, not pg's (an open item for the
  logic's check).
- Bench starts moved with it (tools/rbench): the oscillator sweep (osc, the model's table,
  vco-noise's sweep) started its first window at 15 ns and failed its own pg check ("pg moves by
  47.6 mV over the sweep", allowed 1 mV) with 15.9 pF: kSweep 15 -> 40 ns (and the settling run's
  kBypFall with it). The kick and sensitivity runs of vco-noise start pg at its operating value, but
  the ring's start lifts vr and kicks pg by 12 mV, which the replica takes back through the bypass
  with tau 3.3 ns at tt (1.1 ns with 5.3 pF): at the old 12 ns start pg was still 0.5 mV off, f0
  read 4.7795 GHz against 4.8067, K_I 1.342 against 1.611 MHz/uA and the ISF's gamma_rms 0.551
  against 0.395 (a bench run at tt, its figures discarded): kStart 12 -> 40 ns. Each start costs
  its run the extra nanoseconds: the osc sweep 207 -> 243 s at tt; vco-noise 203 s (two jobs) ->
  366 / 364 / 417 s at tt / ss / ff (one job, beside another run). The model bench runs the same
  sweep and measure_vco_noise, so its time grows by a few minutes a corner (not measured).

**Runs after the change (schematic, bench vco-noise; runs/vco-noise.txt).**

Bench vco-noise, schematic with wire loads; before: commit b5c5d70 (runs/vco-noise.txt's first
section; at tt the bench at 9f42054 unchanged gave the same header figures: -72.204 / -109.93 dBc/Hz,
0.633 ps); after: the working tree of 9f42054 with this change (runs/vco-noise.txt, section "C10
15.9 pF"). The operating point is each corner's band 1 at 4.8 GHz.

| corner | header L(1 MHz) dBc/Hz, before / after | header L(10 MHz) dBc/Hz | rj_hp8m_vco_bias_header_ps | rj_hp8m total (ring, header, V-I) ps | rj_free header ps |
|---|---|---|---|---|---|
| tt | -72.20 / -81.36 | -109.93 / -113.11 | 0.633 / 0.391 | 1.017 / 0.887 | 1619 / 1328 |
| ss | -78.18 / -87.08 | -114.43 / -116.37 | 0.362 / 0.264 | 0.689 / 0.646 | 1057 / 832 |
| ff | -68.00 / -77.24 | -106.58 / -111.00 | 0.957 / 0.512 | 1.355 / 1.087 | 1968 / 1686 |

The header's L(1 MHz) falls 9.2 / 8.9 / 9.2 dB (the scratch .noise predicted 9.2 at tt: C10^2 less
on the filtered 99 %); at 10 MHz 3.2 / 1.9 / 4.4 dB, where N14's own channel noise is most of what
is left. The ring's and the V-I's figures stay (ring L(1 MHz) -93.50 / -93.15 / -93.66 against
-93.51 / -93.26 / -93.61; gamma_rms 0.398 / 0.386 / 0.407 against 0.395 / 0.383 / 0.408; K_I 1.613 /
1.074 / 1.933 against 1.611 / 1.071 / 1.932 MHz/uA; the small moves are the later measurement start);
the V-I mirror now the largest of the three through the rough high-pass at every corner. What the
row's model gives with it is not measured here (the model bench was not run).

**Oscillator bench at tt** (signoff sim ... osc --corner tt, runs/vco-noise.txt's section): range
rows met, range_low 2.112 GHz (at most 3), range_high 5.770 GHz (at least 4.8), band_overlap 63.36 %;
against the run with 5.3 pF (runs/osc-vi-mirror.txt, tt, the working tree of b5c5d70: the same
circuit but C10, the bench's deck without the later .nodeset) every band's f at 0.2 V, vdd/2 and
vdd - 0.2 V within 0.063 %, 4.8 GHz in band 1 at 0.3341 V against 0.3340 V, Kvco there 3.717 against
3.701 GHz/V, supply power 1.712 against 1.711 mW, pg's settle figure 0.023 mV against 0.027 mV.

**Not run.** The model bench (row random_jitter) after the change; ss and ff osc benches; the
osc-settle run (hours) with the new tau.
