# model/: the loop model of rannoch-clock

An event-driven C++17 model of the whole loop around its logic, with the loop's linear part and the
runs that the specification's model rows judge (bandwidth, phase margin, lock and relock time). Its
parameters at a corner come from the block benches' transistor simulations in the same run (the
`model` bench); its logic is the Verilated `rannoch_ctrl` (or any `Controller`).

    make lib      build/lib/librannoch_model.a and build/lib/libmeas.a, headers in build/include
    make long     10^6 reference cycles with seeded noise at each corner, recorded in runs/long-*.txt

Link a program with `-Ibuild/include -Lbuild/lib -lrannoch_model -lmeas` (the model uses the
measurement library's loop measurements and its error type, `rannoch::meas::Error`, which every
function throws on bad input). To close the loop around the real logic, also link the logic's
wrapper (`build/lib/libvctrl.a` and the Verilated archives, `mk/logic.mk`).

## Headers (`model/include/rannoch/`)

| header | what |
|---|---|
| `params.hpp` | `CornerParams`: the measured tables and values at one corner; `read_params`, `write_params` |
| `controller.hpp` | the logic's pins (`CtrlInputs`, `CtrlOutputs`), the `Controller` interface, named makers (`ControllerRegistrar`, `find_controller`), `HeldController` (outputs held: no logic acting) |
| `loop_model.hpp` | `Loop`: the event-driven loop; every equation is written in its header comment |
| `filter.hpp` | the loop filter solved exactly between events |
| `tables.hpp` | table look-ups; the PFD's transfer with its edge-detector rule (`PfdModel`) |
| `noise.hpp` | seeded noise sources (reference jitter, the oscillator's white and flicker FM), off by default |
| `linear.hpp` | G(s), the operating point of each ratio, bandwidth, margin, the loop gain's room |
| `lock_runs.hpp` | lock, relock and long runs; the response to a phase step from preset codes |
| `phase_noise.hpp` | `NoiseSource`: one source's one-sided S_phi on an offset grid, and where it enters (`Vco`, `Reference`) |
| `jitter.hpp` | the random-jitter estimate: each source's noise transfer, the integral over the band, the rms jitter by source and in total; the conversions from .noise to S_phi |

## Using the loop

```c++
#include "rannoch/loop_model.hpp"
#include "rannoch/vctrl.hpp"   // the logic's wrapper (mk/logic.mk)

rannoch::model::CornerParams p = rannoch::model::read_params_file("tests/cases/params-tt.txt");
rannoch::model::VerilatedController ctrl;
rannoch::model::Loop loop(p, ctrl);          // cold: vctrl 0 V, bias off, divider at phase 0
loop.set_ratio(3);                           // N = 16
loop.set_enable(true);
loop.set_reset(true);
loop.run_cycles(4);
loop.set_reset(false);
loop.run_until(loop.now() + 3e-6);
for (const auto& r : loop.records()) { /* r.t, r.phase_error_s, r.vctrl_v, r.out.band, r.out.lock ... */ }
```

Steps: `run_cycles(n)` (reference rising edges) or `run_until(t)`. The SoC's pins: `set_reset`,
`set_enable`, `set_ratio`, `write_register` (we for one reference edge). Perturbations: the
reference (`stop_ref`, `start_ref`, `stop_ref_for`, `jump_ref_phase`, `set_ref_frequency`), fb's
edges (`set_fb_jitter`, uniform and seeded), the analog side
(`offsets()`: vwin's thresholds, the output duty and the duty detector's offset), and the divider's
modulus (`set_modulus_hook`, called at every terminal count: the integer ratio's 2 × (5 + div_sel)
by default; a delta-sigma modulator for a fractional ratio drives the same hook). Each reference
rising edge gives a `CycleRecord` (phase error at the PFD, fb lagging positive, as
`rannoch::meas::phase_errors` defines it; vctrl; the logic's outputs; the inputs it will see);
`on_cycle` streams them for long runs, `on_ref` gives each at its edge (its phase error not yet
known), `on_outputs` reports every change of the logic's outputs with its time. `stats()` counts the time vctrl spent outside the measured
tables (the model holds the end value there).

## The random-jitter estimate (`jitter.hpp`)

The row random_jitter is an estimate: ngspice's devices are silent in transient, so no noiseless
run's jitter is random jitter. Each source is a one-sided phase-noise density S_phi(f) (rad^2/Hz;
L(f) = S_phi / 2, dBc/Hz = 10 log10(S_phi / 2)) on an offset grid, entering the loop in one of two
places, and the loop's G(s) (`linear.hpp`, with the sampling delay e^(-sT/2)) shapes it:

    Entry::Vco        the free-running oscillator's output phase     S_out = |1 / (1 + G)|^2 S_phi
    Entry::Reference  a phase at the PFD's input, rad of the ref      S_out = |N G / (1 + G)|^2 S_phi

A table is read by linear interpolation of log S against log f; an offset outside it is an error.
The integral runs over 10 kHz to 150 MHz on a log grid of 200 points a decade, S_out taken as a
power law between adjacent points: int_a^b S df = S_a f_a (r^(k+1) - 1) / (k + 1), r = f_b / f_a,
k = ln(S_b / S_a) / ln r (S_a f_a ln r at k = -1), exact for S = A f^k. Then
sigma_t = sqrt(int S_out df) / (2 pi f_out) at f_out = N f_ref = 4.8 GHz (N = 16), by source, and
the total as the root sum of squares (the sources are independent).

The sources and how their S_phi is made (the bench's side: `tools/rbench/loop_noise.*`,
`tools/rbench/vco_noise.hpp`; on transistors at the corner, at the lock's operating point of
N = 16, `.noise` with `.options sparse`):

- `vco_ring`, `vco_bias_header`, `vco_vi_mirror` (Entry::Vco): the oscillator's own, from its
  impulse sensitivity function and .noise (`measure_vco_noise`).
- `filter_r` (Entry::Vco): R's 4kTR as a voltage v_n in series with R; with C2 across vctrl and
  R + C1 beside it, vctrl_n = v_n (C1 / (C1 + C2)) / (1 + s R C1 C2 / (C1 + C2)), which the loop
  closes around as any vctrl noise: phi_out (1 + G) = (2 pi K_hz / s) vctrl_n, so the source is the
  free-running phase S_phi = S_v (K_hz / f)^2, S_v from .noise of the filter with the pump off.
- `pump` (Entry::Reference): the pump's output current noise S_i with up and dn on (the sinks'
  gate held at its balanced value), gated by the fraction d = t_on / T that the sources conduct at
  lock (t_on the PFD's on-time at zero phase error in the parameters: its reset pulse):
  S_eff(f) = sum_k |c_k|^2 S_i(|f - k f_ref|), |c_k|^2 = d^2 sinc^2(pi k d) (d^2 S_i for slow noise,
  d S_i for white), then S_phi = S_eff / Kpd^2, Kpd = Icp / (2 pi).
- `refbuf`, `dividers` (Entry::Reference): each stage on the path of ref's (fb's) rising edge frozen
  at its switching point (its input held where its output sits at vdd / 2), its output's voltage
  noise S_v over its slope at that crossing in a transient with the real loads, sampled once a
  reference period: S_t(f) = sum_k S_v(|f - k f_ref|) / slope^2, the stages summed; then
  S_phi = (2 pi f_ref)^2 S_t.

What the estimate leaves out: the PFD's own noise (its set paths' timing, its reset path); the
pump's servo (its amplifier's and Rz's noise at the sinks' gate, and its following of the sources'
slow noise, which takes that part out of up - dn: the figure counts sources and sinks as
independent, so it errs high at low offsets); the pump's off-state noise between pulses; the
reference source's own noise (the SoC's); correlation between sources (one bias feeds the pump
and the oscillator's V-I stage); the edges' noise bandwidth is that of a static switching point,
where the stage's gain is highest, so the edge figures err high; the loads of ref and fb in the
frozen decks are the blocks' input gates as inverters (their latches have no operating point with
the clock at mid-rail); the loop's nonlinearity (it is the linear loop at the lock point).

## What the model leaves out

It is a model of the measured blocks, not a simulation of them: the pump's current is read at the
start of each segment (segments of at most 50 ps while it drives); the oscillator's frequency is
linear in vctrl across a segment; the preset's switches dominate both filter nodes while on (the
pump's current is not added then); the bias start-up scales the oscillator and the pump by one
first-order factor; fb's falling edge comes at half the count (only rising edges reach the PFD);
the noise is stated levels (`noise.hpp`), not the random-jitter estimate, which comes from .noise
and the impulse sensitivity function.
