# cp: PFD-and-pump decks abort with large time steps

**Seen.** The spe search deck (refbuf, pfd, cp, bias) with a 20 ps largest step aborted ("Timestep
too small", trouble reported at a 1 kOhm code input) at the first PFD event; 10 ps aborted a few
cycles later; 5 ps ran (37 s for 8 reference cycles at tt). Changing the integration method
(gear), abstol, vntol, gmin or trtol did not help.

**Cause.** ngspice's step control rests on the charge of each capacitance, with chgtol = 1e-14 C by
default; the kit's nodes hold fF-scale charges (0.15 fC of wire per node), so the estimate never
limits the step: before the abort the step had grown to 14.5 ps while the PFD's delay chain (1-fin
inverters) swung rail to rail inside one step, and Newton then failed.

**Fix.** `chgtol=1e-16` in the decks' options: the step follows the chain's edges and stays long
between them; 274 steps a cycle, 16 s for the same 8 cycles with a 20 ps largest step, and the
same charges as the 5 ps run. At ff, with some seeds' mismatch, KLU found no operating point where
Sparse 1.3 did (the PFD's keepers; seed 7): the bench reruns such a deck once with Sparse 1.3.

**Seen later.** A closed run started with fb 200 ps behind the reference and 10 mV low on vctrl (an
acquisition, outside the bench's runs, which start at the equilibrium) stopped the same way at fb's
first edge, which then lay far from the reference's PFD activity: chgtol=1e-17 and Sparse 1.3 did
not help; trtol=1 and method=gear ran 12 ns, but gear stopped at 12.7 ns in a 40-cycle run; a 10 ps
largest step ran 60 cycles (2.6 s a cycle). The bench runs a transient that stops on "Timestep too
small" once more with a 10 ps largest step, and counts reruns (`numerics_retries`). For the record,
gear against trapezoidal on the whole bench at tt (stand-in oscillator): static errors within
0.8 ps seed by seed, 291 s against 262 s.
