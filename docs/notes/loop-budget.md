# loop: the two-run form took 23-31 minutes a corner on the shared machine, its runs one after another

**Runs.** The loop bench (tools/rbench/bench_loop.cpp) whole, by `signoff sim signoff/rannoch.toml loop
--corner C`, one ngspice thread a run, on the shared 8-core machine with the other benches running
(load 8.5-10, 10-12 ngspice processes), on the redesigned oscillator and the filter of R 11 kOhm,
C1 8.2 pF, pump code 6 (R C1 = 90 ns at tt). Part times per corner are in runs/loop-times.txt; this
note is where the time goes and what was tried.

**Where the time goes (tt, design-time run at 763ca90 with the filter applied, 1712 s):**

| part | what | wall time |
|---|---|---|
| oscillator's law | three staircases of vco, bias, div2, outbuf (13.5 ns of that deck) | 79 s |
| model's parts | the pump at the preset code (3 points, 5 s); the PFD's transfer, 8 points + 2 cycles on the settling run's transistor blocks (43 s) | 48 s |
| settling run | 3 R C1 = 82 cycles from the pump's first edge, 10 held while the logic comes up: 94 cycles, 258 accepted steps a cycle, 7.8 s a cycle | 735 s |
| ten cycles | probe 4.1 ns (99 s) and run 35.8 ns of the whole deck (751 s), 3 ps step | 850 s |

The same parts at load 5 (runs/loop-two-run-design.txt, earlier blocks) cost about 0.5-0.6 of these
times a step: a settling cycle 3.6 s, the whole deck 12-15 s a ns. On an idle machine the bench would
take about 15-17 minutes; under CI, where every bench runs at once, these loaded figures are the ones
to plan with.

**Tried.**
- A shorter settling run. The settling run is sized by 3 R C1 (review L2). With this filter the
  error from +100 ps undershoots to -22 ps at 28 cycles (93 ns) and is still -16 ps at 1.5 R C1
  (41 cycles), so a shorter run would make the lock row judge the transient; at 3 R C1 the last 10
  cycles lie within 3.8 ps but still drift by 1.5 ps between the last two 10-cycle means. A run
  length from the model's settling on the same start (1.5 times the cycles its 10-cycle means need to
  move by 0.5 ps) was built and dropped: the model itself did not settle so within 3 R C1. An
  exponential fit of the tail over the run's second half (the review's other way, "fits and prints
  its tail") was built, run at the three corners and dropped: its final value moved by 0.9 ps at tt
  between fits from the run's half and from its last 40 %, and at ff, where the tail's fitted time
  constant (108 ns) is longer than R C1 (69 ns) and the fitted window spans only about one of it, it
  extrapolated to +12.8 ps from a run ending at -3.3 ps and rising.
- reltol 2e-3 on the whole deck (3 ns, probe form, tt): 89.0 s against 89.8 s with the default; no
  gain, so the Newton iterations are not set by reltol. A 5 ps step moved the ring's edges by 16 ps
  in 8 ns (runs/loop-two-run-design.txt's note); the 3 ps step stays.
- the probe and the start of the run: the earliest fb edge taken moved from 1.2 to 0.6 ns, the pump's
  enable 0.5 ns before it (fb is low for half its period there), the probe stopped one fb period
  after that, and the run 0.2 ns after its last reference edge: about 1.2 ns of the whole deck less
  (about 18 s). The probe cannot go: pausing the whole deck's transient to place the reference fails
  (docs/notes/loop-ten-start.md).
- The law: two probe levels find the band at every corner (docs/notes/loop-band-guess-ss.md); the
  predicted band's neighbours are measured at the window's ends only (7 levels, was 9).

**Not tried.** A second thread (the rules give each run one); fewer transistors in the settling run
(every block in it is one that review L5 keeps); the PFD's transfer from the settling run's own
cycles (it would save the 43 s run but make the comparison with the model partly circular).

**Settled?** At 3 R C1 the settling run is not settled by the bench's own test (the last 10 errors'
mean within 1 ps of the 10 before) at any corner: drift 1.49 ps at tt, 1.02 ps at ss, 5.58 ps at ff,
so static_error_ps is not printed; the lock row (largest error over the last 10 cycles) is met with
3.8 / 4.5 / 5.5 ps. The loop's slow tail is not 1/(R C1): at ff the error is still rising by about
0.5 ps a cycle at the end (-3.3 ps at 200 ns). Settling until the test passes would lengthen the run
further (the model on the same start, which agrees within 3-5 % at tt and ss, can say how far).

**Side by side (the bench as it stands).** The runs were made one after another although the ten
cycles only took the settling run's end state as their start. They now start in lock from the
preset (the law's voltage for exactly 4.8 GHz in the preset band on vctrl and C1's node, the
logic's pump code, fb 5 ps behind the reference), so three chains run side by side after the law
with the driver's run_parallel (tools/rbench/bench_loop.cpp's header says what starts from what):
the settling run; the ten cycles' probe and run; the model's parts (pump, PFD transfer), which the
work queue gives to whichever chain ends first. The law's two middle staircases run side by side
too. The ten cycles' deck starts the feedback counter at count 2, so that its probe runs 1.8 ns in
place of 4.08 ns and its run starts about 1 ns in (docs/notes/loop-ten-start.md). Measured on the
probe deck at tt, one after the other: vntol 1e-5 with abstol 1e-10 took 5215 transient iterations
against 5441 (4 %), not taken. So the bench's time is the law's plus the longer of the settling run
and the ten cycles (each about 10 minutes under load); with two jobs the model's parts follow the
shorter chain.

**State.** With the runs side by side the bench took 12.0 / 10.7 / 12.8 minutes at tt / ss / ff
(7a09e91, RANNOCH_JOBS=2, load average 3.5-7) and 11.4 / 12.7 minutes at tt / ss at a load of 7-10
(fb6b519), against 22.9 / 25.3 / 22.6 minutes one after another in CI run 2 (runs/loop-times.txt):
under the 13 minutes a corner asked, with little room at ff, and not yet measured under CI's own
load. The rows' figures moved only by what the split staircases moved in the law (a few 1e-4 in
its points): lock_error_ps 1.86 / 0.90 / 5.97 -> 1.88 / 0.84 / 6.06 ps, power_mw the same to
0.1 %, step_mismatch_pct 6.2 / 7.1 / 274 -> 5.9 / 7.2 / 272 (runs/loop-two-run.txt). The bench's entry allows 25 minutes. What is left is the two-run form's
own length: the settling run (3 R C1, review L2) and the ten reference cycles of the whole deck
(the specification's), each about 10 minutes under load; a settling tail that ends sooner (the
filter's zero) would shorten the first by the same factor.

Before (the runs one after another): the budget of 15 minutes a corner was unmet, 28.2 / 31.4 /
23.0 minutes at tt / ss / ff under load.
