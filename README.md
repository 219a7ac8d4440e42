# rannoch-clock

rannoch-clock is a 3.0–4.8 GHz integer-N clock generator (charge-pump PLL) for a system-on-chip,
pre-layout on the ASAP7 predictive FinFET kit, 0.7 V ± 5 %, −40…125 °C. A 300 MHz reference drives an
edge-detector phase-frequency detector that resets only inside its dead zone, so it keeps the full
±2π range with no blind zone (M. Divya and K. Sundaram, "A Novel Blind Zone Free, Low Power Phase
Frequency Detector for Fast Locking of Charge Pump Phase Locked Loops", Section 2). The feedback
divides by N = 10, 12, 14 or 16 for 3.0, 3.6, 4.2 or 4.8 GHz. Every analog block is a hand-written
SPICE subcircuit on the kit's BSIM-CMG models, simulated in ngspice; the logic (SystemVerilog) and the
event-driven C++ loop model are not built yet (see "Open items").

```
 refclk_in ─50Ω─►[refbuf]──ref──►┌────┐ up ►┌────┐       ┌─────┐ vctrl ┌─────────────┐ ckp,ckn ┌────────┐
                     │           │pfd │ dn ►│ cp │──────►│ lpf │───┬──►│ vco 4-stage │────────►│ outbuf │─► clk_out
                     │           └────┘     └────┘ icp  └─────┘   │   │ + band bank │         │ +trim  │   20 fF
                     │  fb ▲       │up,dn     ▲ [3:0]      ▲ preset [vwin]└──────┬──────┘         └───┬────┘
                     │     │    [lockwin]     │            │ vmid   │ lo,hi     │ band[3:0]     [dutydet]◄┘
                     │  [fbdiv ÷5..8]◄─[div2 ÷2]◄───────────────────────────────┘                  │ dec
                     │     │ sel[1:0]    │ wide             │                                     │
                     └──►[ rannoch_ctrl (SystemVerilog, not built yet) ]◄───────────────────────────┘
          [bias] ─► ibias to cp and vco (one branch), dutydet;  vmid (buffered), vlo, vhi
```

Blocks, one subcircuit a file in `spice/` (ports and conventions in `spice/README.md`): `refbuf`,
`pfd`, `cp`, `lpf`, `vco`, `div2`, `fbdiv`, `bias`, `outbuf`, `dutydet`, `lockwin`, `vwin`; `spice/pll.sp`
is the top level.

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); the
project writes no checks of its own for what it judges. `signoff run signoff/rannoch.toml` ends with one
line: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` (printed by CI); SIGNOFF FAIL or ERROR fails CI. The specification's limits are in
`signoff/rannoch.limits.toml`, an equal copy of the locked file, never eased.

## Use

Needs g++, make, ngspice 45 with the kit under `$PDK_ROOT` (ASAP7's BSIM-CMG OSDI) and `signoff`.

    make loop-tt     # the main job: the closed loop on transistors at the typical corner
    make test        # what CI runs (.ci/run): build, unit tests, signoff run, open items

`make` builds the measurement library (`meas/`), the bench driver `build/bin/rbench` (`tools/rbench/`)
and the unit tests. Design-time decks of each block are in `benches/*_dev.sp`, run with
`tools/simdeck.sh DECK CORNER RUNDIR CELL...`; design failures and their fixes are in `docs/notes/`,
the review findings and their state in `docs/design-review.md`.

## Open items

Everything not met or not built is listed, with its reason, in `signoff/pending`.
