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

**Later: started from the preset, and the counter's start.** The ten cycles no longer start from
the settling run's end state: they start from the preset (the band and the law's voltage for
exactly 4.8 GHz on vctrl and C1's node, the logic's pump code, fb placed 5 ps behind the
reference at the PFD with refbuf's delay taken as 20 ps), so that the probe and the run go beside
the settling run instead of after it (docs/notes/loop-budget.md). The probe then found fb's first
edge at 3.12 ns at tt: from the operating point's own count the counter could need up to a whole
reference period, so the probe ran 4.08 ns (about 100 s of the whole deck under load) and the run
waited as long before its first reference edge. The deck now starts the feedback counter at count 2
by `.ic` on each flip-flop's master and slave nodes (benches/loop.sp), and fb rises on ck2's third
rising edge: 1.04 / 1.31 / 1.00 ns at tt / ss / ff in design-time runs of the probe deck (the
bench's tt deck with each corner's header and preset), so the probe runs 1.8 ns (28 s against 104 s
at tt, run one after the other on the same deck; the operating point too took fewer iterations,
828 against 1216) and the run starts about 2 ns earlier at tt. Should fb not rise by 1.8 ns, the
bench runs the long probe as before and says so.
With fb's first edge about 1 ns in, the reference's first edge came 0.99 ns into the run at ff
(design-time run of fb6b519, runs/loop-times.txt), and cycle 0's charge window, which opened 0.3 T
before it, began before the run: the bench stopped ("value_at: time -9.49e-12 outside the data").
Cycle 0's window now opens at the later of that point and 0.1 ns before the pump's enable (the pump
is off before it); cycles 1-9, which give the slope, are unchanged.

**Later: started beyond the PFD's set/kill boundary.** A start 5 ps off held the ten cycles where
every start lands near lock, and no grid looked between the dead zone's pair and the lagger's kill
(where the PFD lost fb's edge at tt and ff: docs/notes/loop-ff-pfd-lost-edge.md). The ten cycles
now start by corner a few ps beyond that boundary with fb lagging (bench_loop.cpp, kTenStart: tt
+60, ss +78, ff +50 ps), so that their correction walks the error down through it: at tt
(820aeaa, runs/loop-two-run.txt) from +60.8 ps to 56.8, 50.8, 44.7 ... 11.5 ps, one fb edge a
reference edge, the charge's slope 14.18 uA (the right sign), 2.969 mW. The error stepped across
tt's boundary (pair up to +53.0, lost +54.0, kill from +55.0 ps) between two reference edges
without landing in the lost band; the ten cycles show that the correction passes the boundary, not
where the PFD loses an edge. The table follows the PFD: its repair moves the boundaries.
