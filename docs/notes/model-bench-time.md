# model bench: 36 minutes a corner against a budget of 8

**Failure.** The model bench's block parts took 2181 s at tt in its first design-time run
(runs/model-times.txt's earlier version): the PFD's whole pfdcp run 1020 s, the oscillator's
bias settling 627 s (a microsecond run then), its sweep 186 s, delays/bias/vwin 192 s (the bias deck
aborted: "timestep too small" at the bias block's enable), the pump's table 114 s. The budget is
8 minutes a corner, one thread (CI's 200 core-minutes for every bench at three corners).

**What was done** (each part still measured on transistors in the run, by its block's function):
- PFD: the PFD's short grid for the model (measure_pfd with PfdGrid::Model: ±8 ps, lockwin's
  50–150 ps points, ±1000 ps, T − 19.5 ps of each sign; 15 transfer points).
- Oscillator's bias settling: the 10 + 25 ns run by period drift now in vco_table.cpp.
- Pump: only the logic's reset codes and the four binary legs (1, 2, 4, 8) are measured; every
  other code is the sum of its legs' currents (model::pump_codes_from_legs) and the parameter file
  names the measured codes (pump.measured_codes). The legs share only the steering nodes: in the
  full table of the first design-time run at tt (every code measured) the sum of the legs was
  within −0.64 … +2.13 % of each code's measured I_up and I_dn at every control voltage.
- vwin: ramps of 2 mV a reference cycle in place of 1 mV (trip points to ±1 mV; without mismatch
  they sat within 0.42 mV of the bias block's thresholds at tt in a 1 mV run of the blocks bench,
  rbench dev bench:blocks, 2026-12-21).
- Bias: the abort was the bias deck's (Newton stalling at the enable's logic edge); the deck runs
  with backward Euler since the bias block's redesign on the main line, and now runs at every
  corner (18–24 s).

**Result** (runs/model-times.txt; every run on the shared machine at load 9–11): 17–18 minutes
a corner with the final bench (1013–1105 s; the first runs of this work, with the sweep on the osc
deck, 1176–1228 s). With the first runs' part times and the final sweep, about 13.5 minutes. Still
over the 8-minute budget.

**What is left, and why not done here.**
- The oscillator's sweep (all 16 bands at 4 control voltages, byp high) is 40 % of the bench. A
  table of only each ratio's band and its neighbours cannot serve: the band search reads f at vmid
  for every band it visits (BAND_MID, the computed band, ±1), and the logic bench's cases at each
  corner's parameters (cal_fail, band_edges, wrong_band) visit every band. Fewer control voltages
  (3) would read the gain at the operating point from a 160 mV piece, about 10 % under the local
  slope at tt. A table holding every band at vmid and full curves only for the ratios' bands ±2 is
  the next lever; it needs a change of the parameter format and of the model's reading of it.
- Done after those runs: the sweep runs on the bias-settling deck (benches/osc_byp.sp: the vco with
  the bias block, div2 on ckp, an inverter on ckn in outbuf's place), which has about half the osc
  deck's devices (outbuf alone is 130 transistors and two flip-flops). The two decks' f at band 7,
  vdd/2 with byp high, in the runs above: tt 3.3873 (osc_byp, 25 periods before byp falls) against
  3.3875 GHz (osc, the sweep's table read at vdd/2), ss 3.6359 / 3.6370, ff 3.0839 / 3.0831: within
  0.03 %. Per simulated ns the osc_byp deck ran 2.1x faster (3.8 against 8.0 s/ns at tt).
- The sweep and the bias-settling run share the same 15 ns start-up; one run for both was tried
  on paper and dropped: after the sweep's last level step, C1 (8.2 pF behind 11 kΩ, 90 ns)
  charges for hundreds of ns and moves vctrl by about 1 mV, a frequency drift 4× the bias's own
  drift that the settling fit cannot tell apart.
- The PFD's short grid still takes 280–300 s of ngspice here (the PFD's bench owns that run).

## The parts at once

**Change.** No block part needs another's result (only the corner and the logic's pump codes), so
measure_params (tools/rbench/model_blocks.cpp) runs them as tasks of the driver's run_parallel, at
most $RANNOCH_JOBS ngspice runs at once (when unset half the cores, 1 to 3), longest first: the oscillator's sweep, the
PFD (its calibration, then its run), the oscillator's bias step (a task of its own: at ff its
operating point fails and the 10 + 25 ns transient stands in, 100-114 s that used to follow the
sweep), the delays, vwin, the pump, the bias. Every figure is printed after all have ended, in
the order of a serial run; p_*_wall_s is each part's own time, blocks_wall_s the elapsed time.

**Result** (runs/model-times.txt; schematic; commit 92c6a90, RANNOCH_JOBS=3, the machine loaded
8-12 deep with this bench's three runs counted): the block parts took 248 / 199 / 264 s at tt / ss / ff against
CI run 2's 438 / 500 / 633 s one after another, and every figure but the wall times equals CI
run 2's to the printed six digits. The sweep (168-227 s here) is the longest part, and the parts'
sum over three jobs (554-745 s / 3) is about as long: splitting the sweep into runs per control
voltage would add a start-up to each and shorten nothing at three jobs. Each deck took 0.95-2.4 times
its time in CI run 2 (the machine's load, which three runs of ours deepen): on a machine with no
core to spare the parts at once save little wall time, and they never save CPU time.

**With the PFD's grid in segments** (merged from the main line: measure_pfd runs the model's grid
as three segments with a run_parallel of its own). Called inside the model's pool, that would add
up to two ngspice runs to the pool's three; so the pool runs with RANNOCH_JOBS set to 1 (set before
its threads start, restored after they end), and the segments run one after another inside the
PFD's part. Calibration and segments take 151-163 s, about as long as the sweep, and the block
parts 221 / 210 / 248 s at tt / ss / ff (load 4.5-7; at most three ngspice runs at once, sampled
every 2 s; runs/model-times.txt). A process budget held by the driver across nested pools would let
the segments fill the jobs that stand idle at the end (the pump ends 60-70 s after the sweep).

## The oscillator's table at 8 points a band

**Change.** The model reads the loop's gain as the local slope of its oscillator table (the piece
that holds the operating point, model::operating_point), and 4 points a band over the window made
that piece about 100 mV wide at tt. The model bench's sweep now steps vctrl through 8 levels
(vco_table.hpp, kModelVcoLevels; the osc bench keeps its 4, its rows read the window's ends), and
the bench fails should the table hold fewer. The parameter file's format is unchanged (a grid of
any length); files with 4 points read back as before.

**What it moves** (model, schematic; tt, the run of 6c52874 in runs/model-times.txt): read from the
same run's table, 8 points against its 4 points 0, 2, 5, 7 (the nearest to a 4-level sweep's), the
bandwidth at N = 10 / 12 / 14 / 16 is 9.13 / 9.60 / 9.57 / 9.54 MHz against 9.41 / 9.26 / 9.24 /
9.01 MHz: up to 5.8 % at N = 16 (Kvco 3.84 against 3.63 GHz/V), the margin within 0.13 degrees.
Against the committed 4-point files (an earlier run, other parts changed since as well): tt
bandwidth 9.13-9.60 against 9.23-9.33 MHz, ss 6.24-7.52 against 5.82-7.75 MHz.

**Cost.** The sweep's simulated span grows from 62.0 to 109.6 ns (15 ns of start-up and 16 bands a
level): the 8-level sweep took 125.3 / 131.8 / 170.1 s of ngspice at tt / ss / ff, an estimated 54 /
57 / 74 s more than 4 levels at the same rate (not run side by side), about 6 core-minutes of CI
with the pump_mirror fault's second model run at each corner. The bench took 174 s of wall at tt
with two jobs and 370 / 445 s at ss / ff with one (runs/model-times.txt), inside its 10 minutes.
