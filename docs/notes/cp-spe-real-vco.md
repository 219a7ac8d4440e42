# cp: the spe bench on the redesigned oscillator

**What changed.** The spe bench (tools/rbench/bench_spe.cpp) first ran on a stand-in oscillator
(cp-spe-flow-runs.md). With the redesigned vco its probe (benches/spe_vco.sp) finds 4.8 GHz inside
vwin's window at every corner (band 2 at tt and ff, band 1 at ss). The oscillator bench's own sweep
(tools/rbench/vco_table.hpp) was not taken over: it sweeps every band over the window, 160-200 s a
corner (runs/osc-ci.txt), against 7-15 s for the probe's one or two runs, and the bench's budget is
five minutes a corner. The probe now starts from band 2 (the 4.8 GHz band of the osc bench's table)
with byp low, the bias filter at its operating point as in lock. In a design-time run at tt, band 2
(`rbench dev benches/spe_vco.sp tt ...`, ckp, ckn and ring nodes saved) the ring ran in its
differential mode, ckp and ckn half a period apart; it ran at 4.56 GHz at 0.346 V, about 4 % below
the osc bench's figure in runs/osc-ci.txt, which was run at an earlier commit (4d39e25, before
the bias block's last changes were merged; not checked further here). The probe with byp high gave
the same period within 0.7 %.

**First run: over budget.** `signoff sim signoff/rannoch.toml spe --corner tt` (pump code 9 and
the former filter, as then on main) with the bench as it stood (20 ps largest step, a four-cycle
search, nine closed cycles, first probe at band 7) took 366 s at a load average of 8-10 (budget
300 s): 3 probes 22 s, 30-50 s a seed.

**Cause.** Between the PFD's edges the step sat at its 20 ps limit: 2096 steps for the nine-cycle
closed run, about 70 % of them set by that limit alone.

**Fix.** Largest step 40 ps in the search and closed decks. Seed 6's closed deck at tt, run by hand
with 10 / 20 / 40 / 60 ps (same deck, run folder outside the tree): mean phase error over the judged
cycles -7.91 / -7.93 / -8.10 / -8.22 ps, 3422 / 2106 / 1425 / 1211 steps, 29.6 / 23.8 / 16.1 /
15.5 s. So 40 ps moves a seed's figure by about 0.2 ps (1 % of the limit) for a third less time.
Also: the search has a warm-up cycle and two phases (a line through two points; the third point
only checked the line), the closed run eight cycles (six judged, as before), the probe starts at
band 2. With these, tt took 283 s at a load average of 9-10.

**Seed 0 and the shares.** The bench can run the nominal seed (no mismatch) first
(RANNOCH_SPE_NOMINAL=1; see "Time" below for why CI does not). It prints, per seed, the static
error's split at the pump's pins: the pump's share is up's high pulse width minus dnb's low pulse
width (the two inputs of the pump's vctrl switch drivers) over the judged cycles, zero for an ideal
pump; the PFD's share is the rest. The split reads widths at vdd/2, while the pump's NAND2 and NOR2
switch at their own thresholds, so a seed whose PFD edges are slower on one side moves a ps or two
from one share to the other; the sum is the measured static error.

**Seen next: ff seeds that do not hold.** At ff four of eleven closed runs needed the restart, and
seed 1's did not hold after it (drift -0.18 ps a cycle, the error moving from -1.2 to -2.3 ps over
eight cycles, the search's zero at +0.2 ps): at tt and ss each seed's closed mean lay within
0.5 ps of its open-loop zero, at ff up to 1.7 ps and, for seed 1, about 3 ps.

**Cause.** Not the loop: the search's charges. Its deck holds vctrl with a source, and after each
pump pulse that source's current rings from step to step (+15.9, -15.9, +15.9 uA ... at every
40 ps step until the next breakpoint), as the trapezoidal rule leaves a current through stiff
capacitance. The trapezoidal integral between sample times is exact (each pair's mean is the
charge's change), but the bench's last window ended at ref + 0.45 T, between samples inside that
ringing, and the interpolated value there was off by up to half a step's ringing. Seed 1's third
cycle read -0.229 fC where the samples give -0.104 fC (C++ with the bench's own functions on the
run's raw file; fb 9.4 ps ahead); a six-point search of the same deck by hand, with 40 and 10 ps
steps, put the zero at -2.8 and -3.1 ps, against the bench's +0.2 ps. The inner bounds
(ref - T/2) happened to fall where fb's falling edge had ended the ringing.

**Fix.** Every window bound moved to the nearest sample time (meas::snap_to_samples, with tests)
before the charges are summed: seed 1's cycles then read 0.0008 / 0.1467 / -0.1039 fC. And, for
a closed run that still does not hold after its restart, a second restart from the equilibrium
that the two runs give by a secant: both start on frequency and differ only in phase, so each
judged mean is eq + a (p - eq) for its start p (the first cycle's phase error), one a for both.

**Time.** With the filter of the "filter:" commit (pump code 6, 15 uA, R·C1 = 90 ns) merged, the
bench with the nominal seed first took 326 s at tt and 321 s at ss (load average 9-10): over the
300 s. The nominal seed now runs only when the environment sets RANNOCH_SPE_NOMINAL=1 (a
design-time run); the search steps are +-12 ps around the mean of the seeds' zeros so far (a
second search only for the first seed), the probe's pair counts as near within 40 mV of the
4.8 GHz point, and the closed run has seven cycles, five judged. As committed (466ab56): 279 / 240
/ 291 s of bench at tt / ss / ff, 4.7 / 4.0 / 4.9 minutes in all, at a load average of 9-11;
runs/spe-times.txt.

**Figures with the pump's former drivers** (schematic; `signoff sim signoff/rannoch.toml spe
--corner C`, commit 466ab56; runs/spe-flow-runs.txt): pump code 6 from the logic; ten seeds with
mismatch. The figures after the fix below are in the last section.

| corner | oscillator point | static error, signed, seeds 1-10 (ps, fb lagging +) | worst | up/dn current mismatch | I_up | spur, worst seed |
|---|---|---|---|---|---|---|
| tt | band 2, 0.417 V, 3.23 GHz/V | -3.29 -2.64 2.13 -3.39 -6.13 -8.88 -7.98 -5.89 -5.95 -5.81 | 8.88 | -3.6 ... +1.3 % | 10.5 ... 21.7 uA | -86.6 dBc |
| ss | band 1, 0.349 V, 1.96 GHz/V | -3.03 -4.91 -0.99 -4.53 -7.57 -9.80 -8.10 -6.83 -6.67 -5.23 | 9.80 | -3.8 ... +1.2 % | 14.9 ... 23.4 uA | -86.3 dBc |
| ff | band 2, 0.404 V, 4.80 GHz/V | -2.20 -0.30 5.35 -2.98 -4.93 -8.45 -5.78 -4.08 -3.91 -6.43 | 8.45 | -4.2 ... +1.5 % | 8.7 ... 23.4 uA | -81.0 dBc |

Every closed run held at its first start (span at most 0.55 ps, drift at most 0.14 ps a cycle over
the five judged cycles); no deck was rerun with other numerics. vctrl's ripple at 300 MHz was 2.6 to
14.9 uV.

**The nominal seed and review L4, with the former drivers.** Seed 0 (no mismatch): -3.55 ps at tt
and -4.51 ps at ss (runs at commit 985981f, where the bench ran it first), -2.26 ps at ff
(RANNOCH_SPE_NOMINAL=1 at 466ab56).
Of these the pump's share is -2.85 / -4.85 / -1.44 ps and the PFD's -0.70 / +0.33 / -0.82 ps. So:
- the pump's current ratio no longer rests on a replica pair: over the ten seeds at the three
  corners I_up/I_dn stays within -4.2 ... +1.5 % (L4 feared a sigma of 18-30 %); at the both-on
  time of about 30 ps that is about 1 ps of static error at most;
- its fixed charge is not cancelled with the real PFD in front: with equal pulse widths at its pins
  it delivers net up charge, about 0.04 fC at tt (2.85 ps at 14.3 uA), 0.09 fC at ss and 0.02 fC
  at ff; the design-time deck benches/cp_dev_tran.sp, with equal pulses from PFD-like drivers, had
  read +0.007 ... +0.023 fC at code 9 (cp-injection-offset.md). The nominal static error is
  therefore -2.3 to -4.5 ps, not near zero;
- the seeds spread about +-5 ps around it (seed mean -4.8 / -5.8 / -3.4 ps at tt / ss / ff), and
  most of that spread is in the pump's share (-12.1 ... +6.9 ps over the three corners), which the
  current mismatch does not explain (seed 8 at ss: +0.4 % of current, -12.1 ps of share): it is
  timing, the mismatch of the pump's small switch drivers (NAND2 and NOR2 of 2 to 5 fins, sigma
  10-14 mV a device) and of the PFD's output edges, which the split at vdd/2 shares out only
  roughly (the two shares of one seed often move in opposite directions).
The row holds at every corner with the worst seed at 8.5-9.8 ps against 20 ps.

**Experiment on the pump's drivers** (design-time, outside the tree: the nominal seed's second
search deck at tt from the run at commit 985981f, cp varied in the netlist, zero read from the
snapped window charges): as it stands -3.59 ps; the up switch's NAND2 pull-down stack 2 fins
instead of 3: -2.96 ps; the dn switch's NOR2 pull-up stack 7 fins instead of 5: -2.87 ps; all four
steering switches 4 fins instead of 8: -4.64 ps. A driver step moves the offset by about 0.7 ps,
so cancelling 3-5 ps by driver skew alone would take several steps, and smaller drivers would add
to the timing mismatch that already sets the spread. The run below shows why a skew helps at all.

**Where the pump's fixed charge comes from** (design-time: the nominal seed's closed deck at tt
from the run at commit 985981f, run again with a 5 ps largest step and the pump's inner nodes
saved; cycles 3-5 at equilibrium, fb 3.7 ps ahead). The pulses at the pins: up high 25.3-26.0 ps,
dnb low 28.3-28.8 ps. The switch gates at vdd/2: guo low (up switch) 24.7-25.7 ps, gdo high (dn
switch) 29.7-30.1 ps, with I_up 0.9 % below I_dn. The handovers are not clean: at the up switch's
turn-on the sources' node sp rises from 0.441 to 0.491 V (both up-side switches momentarily off; the
source current piles onto sp and then goes into vctrl), and at the dn switch's turn-on and
turn-off the sinks' node sn falls from 0.380 to 0.360 and to 0.323 V; only the up switch's
turn-off is clean. The dump node sat 0.68 mV below vctrl, too little to matter. So the up side,
on for about 5 ps less than the dn side by its gate, still delivers as much charge: the
break-before-make gaps between each steering pair's two gates (four separate NAND2/NOR2 gates
with their own delays) set the fixed charge, and their devices' mismatch its spread.

**Fix** (commit f950242). The two gates whose edges opened the gaps are slowed on exactly those
edges, by length, not by fewer fins (the mismatch model's sigma goes with the fin count): gud's
pull-up stack (Ngd3, Ngd4: the up pair's dump switch turns off after the vctrl switch is on) and
gdo's pull-downs (Nho1, Nho2: the dn pair's vctrl switch turns off after the dump switch is on),
l = 20 nm to 40 nm. The nominal seed's open-loop zero (the second search deck of each corner's
nominal run, cp varied in the netlist, design-time): tt -3.59 -> -1.27 ps, ss -4.48 -> -0.65 ps,
ff -2.02 -> -1.01 ps. Also tried: the same devices with one fin less, -0.69 / +0.05 / +0.40 ps (but
sigma up by 22-41 %); at l = 60 nm, +0.51 / +2.82 / -0.57 ps (ss overshoots). benches/cp_dev_tran.sp
(equal pulses from PFD-like drivers, code 9, vctrl 0.35 V; `rbench dev benches/cp_dev_tran.sp C
...`): now -0.044 / -0.031 / -0.027 fC at 25 / 35 / 45 ps (tt), -0.160 / -0.115 / -0.102 (ss),
-0.020 / -0.015 / -0.013 (ff): its drivers are not the PFD's, and the spe bench's nominal seed, with
the real PFD, is what the fix is judged on.

**Figures after the fix** (schematic; `signoff sim signoff/rannoch.toml spe --corner C`, commit
f950242; runs/spe-flow-runs.txt, first sections): pump code 6; ten seeds with mismatch.

| corner | oscillator point | static error, signed, seeds 1-10 (ps, fb lagging +) | worst | up/dn current mismatch | I_up | spur, worst seed |
|---|---|---|---|---|---|---|
| tt | band 2, 0.417 V, 3.23 GHz/V | -0.63 -0.45 4.15 -1.05 -3.39 -6.75 -5.69 -3.77 -3.84 -4.00 | 6.75 | -3.0 ... +1.3 % | 10.5 ... 21.5 uA | -85.7 dBc |
| ss | band 1, 0.349 V, 1.96 GHz/V | 0.85 -1.48 3.21 -0.14 -3.61 -6.07 -4.21 -3.16 -2.31 -1.47 | 6.07 | -4.0 ... +1.0 % | 14.9 ... 23.4 uA | -90.5 dBc |
| ff | band 2, 0.404 V, 4.80 GHz/V | -1.66 0.98 6.24 -1.87 -3.55 -7.21 -5.22 -2.90 -2.78 -5.22 | 7.21 | -4.4 ... +1.4 % | 8.7 ... 23.3 uA | -83.3 dBc |

Every closed run held (span at most 0.58 ps, drift at most 0.15 ps a cycle; one restart, at ss); no
deck was rerun with other numerics. Seed means -2.5 / -1.8 / -2.3 ps at tt / ss / ff (before: -4.8 /
-5.8 / -3.4). The nominal seed (RANNOCH_SPE_NOMINAL=1 at f950242): -1.32 ps at tt, -0.17 ps at ss,
of which the pump's share -0.41 / +0.08 ps and the PFD's -0.91 / -0.25 ps; at ff only its open-loop
zero was run (design-time, above): -1.01 ps. In the ss run with the nominal seed, seed 4's closed
run needed both restarts (the secant's), and then held.

**Review L4 answered so:** the pump's up/down current ratio rests on its servo, not on a replica
pair, and stays within -4.4 ... +1.4 % over the seeds and corners; its fixed charge with the real
PFD in front, which the first loop saw as about 0.2 fC and the redesigned oscillator's runs above
as 0.02-0.09 fC, is now cancelled to within 0.02 fC (nominal seed -1.3 / -0.2 / -1.0 ps at tt /
ss / ff); what is left of the static error is the seeds' spread, from mismatch (about +-5 ps: the
pump's switch drivers and the PFD's output stages, shared out in the shares printed per seed).
Worst seed 6.1-7.2 ps against 20 ps.

**Time after the fix.** 265 / 285 / 378 s of bench at tt / ss / ff (4.4 / 4.8 / 6.3 minutes in
all) at a load average of 7.6-11: the ff run took as many steps as the one at 466ab56 (1206 and
1195 for seed 3's closed run) and 30 % longer, the machine's load, not the bench. The five-minute
budget holds at tt and ss and not at ff under that load; runs/spe-times.txt.

**The pfdcp bench with the new drivers** (`signoff sim signoff/rannoch.toml pfdcp --corner ss`, the
bench as merged at 985981f, cp at f950242, from a copy of this tree; 24 minutes): dead zone 0 ps,
reset pulse at zero error 34.3 ps (34.2 ps in spice/pfd.sp's record at 8696d8b with the former
drivers), no lagging pulse outside the dead zone, lockwin's 129 checks without error; sign range
12.0 ps, the one wrong sign at -12.0 ps right after the fb-lagging sweep with the sink current at
48.7 uA against 26.4 uA up: the pump servo's wind-up under a one-sided error that
pfd-bench-pump-servo-windup.md found at tt and ff with the former drivers, not a change of this
fix. Run at ss only; tt and ff not run with the new drivers.

**Left.** The dn pair's turn-on still leaves a gap (sn dips 20 mV); the spread from the drivers'
and the PFD's mismatch stays (larger switch drivers would cut it, at more load on the PFD's
outputs); the servo's wind-up under a one-sided error (above) is the pump's and open. The other
benches that hold cp (pfdcp, model, loop) recorded their figures with the former drivers; their
next runs carry the change.
