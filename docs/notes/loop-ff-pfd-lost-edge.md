# loop: at ff the model disagrees by 273 %: the PFD lost a lagging edge at +43 ps

**Run.** `signoff sim signoff/rannoch.toml loop --corner ff` on a copy of the branch at 2186b6d (main's
redesigned oscillator, filter R 11 kOhm, C1 8.2 pF, pump code 6), one ngspice thread, 2026-12-21.
Figures in runs/loop-two-run.txt.

**Symptom.** `step_mismatch_pct = 273.1` (limit 20; tt 3.2 %, ss 5.3 %). The settling run went from
+104 ps smoothly through zero (undershoot -25.8 ps, lock_error_ps 5.5), but the model, on the same
start, fell from +104 ps to -226 ps within five cycles and recovered slowly.

**Cause.** The model's PFD transfer at ff, from the bench's open-loop PFD run (benches/loop_pfd.sp),
has one point where the PFD lost the lagging edge: at +43.4 ps (fb lagging) `up` stayed high for the
whole reference period (3276 ps) and `dn` never rose, a net charge of 42.8 fC against 0.66 fC for
+40.5 ps at tt. The next point, +113 ps, was normal (up 173 ps). The model interpolates between its
points, so every error between +13 and +113 ps drew far too much charge. The same rendered deck with
a 10 ps largest step (a design-time rerun, outside the repository) gave the same lost edge (up 3276 ps at +43.5 ps), so
it is not the step control. In the settling run at ff the PFD's two mechanisms meet near there: at
+40.1 ps both outputs pulsed (up 62.7 ps, dn 18.8 ps, the dead-zone reset), at +48.7 ps only up
(51.9 ps, the lagger killed); the run stepped from +48.7 to +40.1 ps and never sampled the gap
between them. Read from the waveforms of the two runs (up, dn at vdd/2), not from the PFD's inner
nodes, which neither run saves: the cause inside spice/pfd.sp is not found here.

**Fix.** None in this bench: the figure stands as the comparison printed it. The PFD (spice/pfd.sp)
needs a look at ff between the dead zone's reset and the lagger's kill (about +40 to +48 ps of fb
lagging at ff): an error there loses fb's edge, which gives the loop a whole-period up pulse. The
pfdcp bench's sign range would not show it (the charge keeps its sign); its grid near +43 ps at ff
decides whether it is seen there.
