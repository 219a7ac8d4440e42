# loop: the ten transistor cycles could not be started in lock from one run

**Run.** The ten-cycle deck (benches/loop.sp, the whole transistor deck) in its first form, tt,
design-time runs in the run folder. That form found fb's first rising edge inside the run: ngspice's
`stop when`, a measure of the oscillator's period, `alter` of the reference source's first edge and
of the pump's enable, then `resume` (a small deck showed that an altered PULSE takes effect after a
resume, and that a stop condition must be deleted before resuming or it stops again at once).

**Symptom.** The first pause of the whole deck's transient printed "doAnalyses: Too many iterations
without convergence", although the run had stopped where it was asked to (300.3 ps for a stop at
300 ps) and resumed without a failed step; every later pause printed "pause requested". The same
line came with a stop at 10 ps, 50 ps, at ckp's first edge, after 20 steps, with `itl4=50`,
`itl1=1000`, without `.save`, and after a first short transient. A four-device deck with the kit's
models paused cleanly. The bench driver fails every run whose log holds "doAnalyses" (rightly: it
cannot tell this line from a real abort), so the form could not serve.

**Cause.** Not found inside ngspice. The whole deck's operating point needs dynamic gmin stepping
(the small deck does not), and the first pause after it reports an iteration-limit status instead of
the pause; a stale status from the operating point's first Newton attempt fits what was seen.

**Fix.** Two runs of the same deck (tools/rbench/bench_loop.cpp): a probe of 4.8 ns with the
reference and the pump parked beyond its end gives fb's edges; the run itself is identical until
the reference's first edge, which the bench places so that fb lags it at the PFD by the settling
run's last phase error, on fb's first rising edge after 1.2 ns, with the pump enabled 0.3 T before
that edge (ref and fb both low). The probe costs about 1.3 minutes at tt; the wait for the first fb
edge costs the same in either form.
