# cp: the spe bench's first runs, closed through a stand-in oscillator

Superseded by the runs on the redesigned oscillator (docs/notes/cp-spe-real-vco.md); kept as the
record of these first runs.

**Why a stand-in.** The spe bench closes the loop through the oscillator's gain near 4.8 GHz,
measured on transistors in the same run (its probe: benches/spe_vco.sp). With junction areas (L6)
no band of the present spice/vco.sp reaches 4.8 GHz inside the control window: at tt the bench
stops after two probes with "no band reaches 4.8 GHz inside the control window (band 0: 3.54 GHz at
0.33 V, 3.62 GHz at 0.37 V)" (`signoff sim signoff/rannoch.toml spe --corner tt` on this tree). The
oscillator is being redesigned. To run the rest of the bench (pump, search, closed run) it was run
in a scratch copy of this tree whose spice/vco.sp carried no junction areas; at ff that ring did not
start in the probe (the known ff operating-point trouble of the vco), so that run was given the
oscillator point by hand (band 6, v0 0.40 V, 3.0 GHz/V). These are flow runs of the bench and of
the pump, filter and PFD on transistors, not sign-off figures: the static error depends on the
oscillator's gain only through the loop's dynamics, but the real gain and lock voltage are not
these.

**Runs.** `signoff sim signoff/rannoch.toml spe --corner C` in that copy, this tree's cp, lpf
(12 kOhm, 15 pF, 0.45 pF), pfd, refbuf, bias; pump code 9; seeds 1-10 (schematic, mismatch on every
transistor). Wall times: runs/spe-times.txt; every printed figure: runs/spe-flow-runs.txt.

| corner | oscillator point | static error, signed, seeds 1-10 (ps, fb lagging +) | worst | up/dn mismatch at lock | I_up at lock | spur, worst seed |
|---|---|---|---|---|---|---|
| tt | band 6, 0.375 V, 2.65 GHz/V (probe) | -4.77 -3.26 0.05 -3.29 -6.03 -8.94 -7.22 -5.59 -6.18 -6.07 | 8.94 | -4.4 ... +1.7 % | 13.8 ... 44.7 uA | -82.1 dBc |
| ss | band 4, 0.266 V, 1.81 GHz/V (probe) | -2.75 -4.74 -0.63 -3.74 -6.31 -10.14 -7.53 -4.56 -5.67 -5.80 | 10.14 | -4.4 ... +2.4 % | 20.1 ... 43.3 uA | -88.8 dBc |
| ff | band 6, 0.40 V, 3.0 GHz/V (by hand) | -3.36 -0.67 3.29 -3.05 -5.06 -8.13 -6.20 -4.80 -5.11 -5.91 | 8.13 | -5.3 ... +1.7 % | 10.4 ... 50.3 uA | -85.6 dBc |

These are the decks as committed (with lockwin's and vwin's input gates on up, dn and ref); a first
set of runs without those loads gave 8.94 / 10.18 / 8.15 ps at the worst seed. Every seed held: over
the six judged cycles the phase error's span was at most 0.64 / 0.70 / 0.72 ps and its drift at most
0.13 / 0.15 / 0.12 ps a cycle (tt / ss / ff; the bench's limits 1.5 ps and 0.15 ps a cycle). The
closed run's mean differs from the open-loop zero by up to 1.0 ps (the per-cycle charges carry some
0.02 fC of numerical noise, and vctrl rides on the filter); the seeds that start that far off still
drift at the end of the run. The bench therefore makes a closed run that does not hold once more
from its own mean: with the drift limit lowered to 0.10 ps a cycle in the scratch copy, seed 8 at
ss (0.146 ps a cycle) was run again and held at 0.023 ps a cycle, its mean moving from -4.56 to
-4.50 ps. vctrl's ripple at 300 MHz was 1.4-18 uV, so the spur from it is far below the -35 dBc
stretch row; the ripple at lock is small because the up and dn pulses are nearly equal and
simultaneous.

**Reading.** The static error sits near -5 ps at every corner, fb leading: the zero of net charge
of the PFD and pump together (cp-injection-offset.md); the seeds' spread (about +-4 ps) is the
PFD's and pump's mismatch. The worst seed is 10.1 ps against the 20 ps limit.

**The pump's servo in an acquisition** (a design-time run of benches/spe_loop.sp by hand, tt, no
mismatch, the stand-in's gain 2.65 GHz/V, a 10 ps largest step: see cp-deck-timestep.md): started
with fb 189 ps behind the reference at the PFD and vctrl 10 mV below the 4.8 GHz point (0.55 % in
frequency), the phase error fell smoothly to 49 ps in 130 ns (40 cycles), with the loop's slow tail
(R C1 = 180 ns); the dump node stayed within 1.7 mV of vctrl and the sinks' gate moved by 3 mV
(about 1 % of the down current), with no ringing.
