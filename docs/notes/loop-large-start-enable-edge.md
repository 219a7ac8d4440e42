# loop: from fb 1.2 ns ahead the first pumped cycle is a 1.6 ns up pulse (the pump's enable acts as a reference edge)

**Run.** `rbench loop-start` (tools/rbench/bench_loop.cpp: the loop bench's settling run and model
from another start), ff, RANNOCH_LOOP_PHI0_PS=-1200 (fb placed 1.2 ns ahead of the reference at
the PFD), design-time, in the run folder; figures in runs/loop-large-start.txt. Schematic (the PFD,
pump, filter, bias, lockwin, vwin and refbuf on transistors; the oscillator and the dividers
behavioural; the logic through d_cosim).

**Symptom.** The settling run's first pumped cycles are up pulses, not dn pulses: with fb 1196 ps
ahead of the reference edge at 30.86 ns, up rose at 31.40 ns and stayed on until fb's next edge
(1597 ps), then 1954, 1775, 1584 ps at the next reference edges while fb led by 1244, 1381, 1560 ps;
the error then wrapped to fb lagging (+1392 ps) and the loop pulled in from there (a cycle slip
at the start). The model, started at the first pumped edge's measured error (fb leading), pumps dn:
the two do not describe the same start.

**Cause.** The pump's enable, not the loop. The logic raises cp_en 0.47 ns after a reference edge
(31.35 ns here), while ref is high. The PFD's input stage is a NAND of its clock with en
(spice/pfd.sp, pfd_half: Np0/Np0e, Nn0e), so en rising while ref is high starts the reference
half's chain exactly as a reference edge would. fb's level at that moment decides what follows:
fb is high at the enable (both halves start: a dead-zone pair, harmless) only when fb leads by less
than T/2 - 0.47 ns = 1.20 ns or lags by less than 0.47 ns. fb leading by 1.2 ns or more had just
fallen (at 31.31 ns, 0.04 ns before the enable), so the enable set up alone and fb's next edge
ended it, 1.6 ns later: the PFD then paired each reference edge with the fb edge after it, the
error read as fb lagging by about 2.1 ns. A start with fb lagging by more than 0.47 ns meets the
same edge, with the right sign (up from the enable to fb's edge, shorter than the error by 0.47 ns).

**What was done.** Nothing in the circuits (the PFD and the logic are not this bench's blocks).
The comparison from fb ahead is made also from -1150 ps (fb still high at the enable), where the
PFD sees fb leading; the -1200 ps runs are kept and reported with this cause
(runs/loop-large-start.txt).

**For the PFD and the logic.** In the chip the logic raises cp_en from the reference's clock domain,
so the same enable edge comes whenever acquisition starts with fb low and ref high: for fb leading by
L between 1.2 ns and T/2 a first up pulse of T - L - 0.47 ns (1.2-1.7 ns), the wrong sign. The loop recovers (it
slipped one cycle here and pulled in), but the PFD's enable could be made to start no window while
its input is high (e.g. en sampled on the clock's falling edge), or the logic could raise cp_en
while ref is low.
