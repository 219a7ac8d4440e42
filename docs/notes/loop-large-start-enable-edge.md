# loop: from fb ahead the settling run's first pumped cycle is an up pulse (the pump's enable acts as a reference edge)

**Runs.** `rbench loop-start` (tools/rbench/bench_loop.cpp: the loop bench's settling run and model
from another start), RANNOCH_LOOP_PHI0_PS = -1200 at tt, ss and ff, -1150 at tt and ss, -1050 at
tt (fb placed ahead of the reference at the PFD), design-time, in the run folder; figures in
runs/loop-large-start.txt. Schematic (the PFD, pump, filter, bias, lockwin, vwin and refbuf on
transistors; the oscillator and the dividers behavioural; the logic through d_cosim).

**Symptom.** In every run from fb ahead the settling run's first pumped cycles are up pulses, not
dn pulses. ff, -1200: fb 1196 ps ahead of the reference edge at 30.86 ns; up rose at 31.40 ns and
stayed on until fb's next edge (1597 ps), then 1954, 1775, 1584 ps at the next reference edges
while fb led by 1244, 1381, 1560 ps; the error then wrapped to fb lagging and the loop pulled in
from there (one cycle slipped). tt, -1050: up 1606 ps, then 2126 ps, the wrap at the fourth reference
edge. The model, started at the first pumped edge's measured error (fb leading), pumps dn
at once: step_mismatch_pct 216-247 %, the two do not describe the same start.

**Cause.** The bench's start, not the loop. The pump's enable reaches the PFD 21 ps after fb's
falling edge in every run (ff -1200: fb falls 31.310, cp_en rises 31.331 ns; tt -1150: 31.391 /
31.412; tt -1050: 31.491 / 31.512): the settling run's wrapper (benches/cosim/loop_cosim.v) hands
the logic's pins over, cp_en with them, on fb's falling edge (`always @(negedge clk_fb) ... held
<= 0`). With fb ahead by L (0 < L < T/2) fb falls T/2 - L after the reference's rising edge, while
ref is still high. The PFD's input stage is a NAND of its clock with en (spice/pfd.sp,
pfd_half: Np0/Np0e, Nn0e), so en rising while ref is high starts the reference half's chain as a
reference edge would, and fb, low, starts nothing: up is set, and fb's next edge ends it. From then
on the PFD pairs each reference edge with the fb edge after it, the error read as T - L of fb
lagging, and the loop slips a cycle to it. From fb lagging (the loop bench's +100 ps, and +1.6 ns)
the hand-over comes after ref has fallen: no such edge.

**What was done.** Nothing in the circuits or the wrapper within these runs. The fb-ahead runs are
kept, with this cause, as what they are: the comparison from fb ahead is not made by them.

**Fix (not done here).** Hand over when both inputs are low, e.g. on the later of fb's and ref's
falling edges: for any start inside (-T/2, T/2) such a span exists (fb lagging by phi: from fb's
fall to ref's rise, T/2 - phi long; fb leading by L: from ref's fall to fb's rise, T/2 - L long),
and for the loop bench's +100 ps start it is fb's falling edge, as now. In the chip the enable
follows the sequencer's clock, not this wrapper; a cp_en rising while ref is high and fb low gives
the same set of up, which then has the error's own sign unless fb leads by nearly T/2.
