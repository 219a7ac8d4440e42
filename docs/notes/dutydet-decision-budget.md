# dutydet: what the dcc bench can afford to decide on transistors

**Asked.** The trim code chosen by the logic's own search, reading the detector's decisions made on
transistors, for at least 10 seeds, in at most 8 minutes a corner on one thread.

**What a decision costs.** The dcc deck (bias, vco, div2, outbuf, dutydet: about 600 BSIM-CMG
instances) runs at 5-7 s of wall time per ns of 4.8 GHz on this machine while other simulations
share it (design-time runs, tmax 4 ps). One decision of the detector takes a reference cycle
(3.33 ns; 2.7 ns in the bench, which holds dclk low for 1.0 ns instead of 1.67 ns). The search takes
12 decisions (six in each chop phase), so a whole search on transistors costs about 32 ns, 190 s a
seed, half an hour a corner for 10 seeds: four times the budget, before the operating point, the
start and the trimmed duty's measurement.

**What the bench does instead** (tools/rbench/bench_dcc.cpp, printed per seed): the two decisions
that open each chop phase's search (code 32) run on transistors, as the logic drives them, with the
integrator's output at the window's close; the other ten come from that output, moved by the
integrator's gain (measured once a corner, seed 0, from two decision cycles) times the duty change of
the decided code, against a comparator offset placed where both transistor decisions put it. That
offset enters both chop phases alike and leaves the midpoint where it is; the trimmed duty is
measured on transistors at the code the logic chose. What this cannot show: a decision that the
integrator's linear model would get wrong near a flip (the printed flip codes and the detector's
offset are the model's), and a comparator offset larger than both transistor decisions bound (the
flip codes then sit at that bound).

**Times measured** (runs/dcc-times.txt): with a stand-in oscillator whose per-seed spread moved
seeds across up to eight bands, each seed's retuning to 4.8 GHz took most of the time, and tt took
852 s. The budget holds only if each seed's oscillator stays near the corner's setting.

**On the redesigned oscillator.** Mismatch moves a seed's frequency at the preset setting by -24 to
+42 % (tt and ff probes; most seeds run fast), up to six bands. Iterative retuning (0.8 ns a step)
failed outright at tt (seed 9 not brought to 4.8 GHz in six steps). The bench now measures a band
table once (each band's frequency at the preset's control voltage, outward to 4.8 GHz x / 1.4),
probes each seed once for 0.55 ns, predicts the band and control voltage from the table times the
probe's factor, and checks the frequency in the first decision's own window (3 %; a miss costs one
more decision cycle). Per seed that is 0.8 ns of start and probe, two decision cycles of 2.7 ns,
and one or two 0.75 ns measurements of the trimmed duty: about 7 ns, 49-76 s of wall time on this
machine under a load of 9-10 processes on 8 cores (the oscillator, the buffer and the detector are
419 devices). The corners took 682 s (tt; 537 s of CPU), 682 s (ss; 552 s of CPU) and 695 s (ff; 689 s of CPU)
(runs/dcc-times.txt): over the budget of 480 s by about 40 %, and over it in CPU time too. The
levers left are the time step (4 ps; 3 ps was checked against it in the first cut, 5 ps never),
the decision cycle's low half (1.0 ns; the detector decides within 0.4-0.7 ns of dclk's fall in
the first cut, not measured again) and the preset's band table (about 6 ns).
