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

## What the model leaves out

It is a model of the measured blocks, not a simulation of them: the pump's current is read at the
start of each segment (segments of at most 50 ps while it drives); the oscillator's frequency is
linear in vctrl across a segment; the preset's switches dominate both filter nodes while on (the
pump's current is not added then); the bias start-up scales the oscillator and the pump by one
first-order factor; fb's falling edge comes at half the count (only rising edges reach the PFD);
the noise is stated levels (`noise.hpp`), not the random-jitter estimate, which comes from .noise
and the impulse sensitivity function.
