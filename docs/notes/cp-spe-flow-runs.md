# cp: the spe bench's first runs, closed through a stand-in oscillator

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
| tt | band 6, 0.375 V, 2.65 GHz/V (probe) | -4.13 -3.26 0.05 -3.30 -6.30 -8.94 -7.49 -5.43 -6.52 -6.22 | 8.94 | -4.4 ... +2.2 % | 13.9 ... 44.7 uA | -83.6 dBc |
| ss | band 4, 0.266 V, 1.81 GHz/V (probe) | -3.39 -4.80 -1.30 -4.04 -7.00 -10.18 -7.40 -4.25 -6.19 -6.14 | 10.18 | -4.5 ... +2.8 % | 20.1 ... 43.3 uA | -90.4 dBc |
| ff | band 6, 0.40 V, 3.0 GHz/V (by hand) | -3.48 -0.82 2.84 -2.88 -4.68 -8.15 -6.12 -4.36 -5.09 -6.25 | 8.15 | -5.3 ... +2.2 % | 10.5 ... 50.4 uA | -80.1 dBc |

Every seed held: over the six judged cycles the phase error's span was at most 0.41 / 0.33 /
0.67 ps and its drift at most 0.07 / 0.06 / 0.13 ps a cycle (tt / ss / ff; the bench fails a seed
above 1.5 ps or 0.15 ps a cycle). The closed run starts at the zero of the open-loop search and
stays there: its mean differs from the search's zero by a few tenths of a ps. vctrl's ripple at
300 MHz was 1-20 uV, so the spur from it is far below the -35 dBc stretch row; the ripple at lock is
small because the up and dn pulses are nearly equal and simultaneous.

**Reading.** The static error sits near -5 ps at every corner, fb leading: the zero of net charge
of the PFD and pump together (cp-injection-offset.md); the seeds' spread (about +-4 ps) is the
PFD's and pump's mismatch. The worst seed is 10.2 ps against the 20 ps limit.

**The pump's servo in an acquisition** (a design-time run of benches/spe_loop.sp by hand, tt, no
mismatch, the stand-in's gain 2.65 GHz/V, a 10 ps largest step: see cp-deck-timestep.md): started
with fb 189 ps behind the reference at the PFD and vctrl 10 mV below the 4.8 GHz point (0.55 % in
frequency), the phase error fell smoothly to 49 ps in 130 ns (40 cycles), with the loop's slow tail
(R C1 = 180 ns); the dump node stayed within 1.7 mV of vctrl and the sinks' gate moved by 3 mV
(about 1 % of the down current), with no ringing.
