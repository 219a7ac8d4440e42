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
