# Wire study: every bench with the corners' own and doubled wire loads

Generated file: written by build/bin/wirestab wires (tools/wires/), run by make wires (Makefile) at commit 52c46a4, runs from 2026-12-21 22:55 UTC to 2026-12-21 23:02 UTC, from the runs build/wires/single/BENCH-CORNER (signoff sim signoff/rannoch.toml BENCH --corner CORNER) and build/wires/double/BENCH-CORNER (the same with cwl and cwx doubled by --at), benches osc, corners tt. Each run's exit status and times are in the last table.

A row's figure at a run is its worst value there (the least margin, as signoff judges a row; a bench with seeds prints one a seed). Margin: the distance to the nearer limit, positive inside, in the row's unit and as a share of that limit. Move: the margin with doubled wire loads minus that with the corner's own. "schematic" is the blocks' SPICE netlists with estimated wire loads, "model" the C++ loop model fed by block simulations made in the same run; each row's source is taken from its about in the limits file.

Every figure of the study was given by its runs.

## Worst moves

The five most negative moves, as a share of the limit:

| Row | Corner | From | Move | Margin, own loads | Margin, doubled loads |
|---|---|---|---|---|---|
| range_high | tt | schematic | -0.00843 GHz (-0.18 % of the limit) | +0.9693 GHz (+20.19 %) | +0.9609 GHz (+20.02 %) |
| range_low | tt | schematic | +0.00135 GHz (+0.05 % of the limit) | +0.8872 GHz (+29.57 %) | +0.8885 GHz (+29.62 %) |
| band_overlap | tt | schematic | +0.0478 % (+0.48 % of the limit) | +53.28 % (+532.75 %) | +53.32 % (+533.23 %) |

## Rows failing with doubled loads

None.

## Every row

| Row | Corner | From | Limit | Own loads | Doubled loads | Margin, own loads | Margin, doubled loads | Move | Note |
|---|---|---|---|---|---|---|---|---|---|
| range_low | tt | schematic | at most 3 GHz | 2.1128 GHz | 2.1115 GHz | +0.8872 GHz (+29.57 %) | +0.8885 GHz (+29.62 %) | +0.00135 GHz |  |
| range_high | tt | schematic | at least 4.8 GHz | 5.7693 GHz | 5.7609 GHz | +0.9693 GHz (+20.19 %) | +0.9609 GHz (+20.02 %) | -0.00843 GHz |  |
| band_overlap | tt | schematic | at least 10 % | 63.275 % | 63.323 % | +53.28 % (+532.75 %) | +53.32 % (+533.23 %) | +0.0478 % |  |

## Rows not in this study

- pfd_range (pfdcp.sign_range_ps): bench pfdcp is not in this study's runs
- pfd_dead_zone (pfdcp.dead_zone_ps): bench pfdcp is not in this study's runs
- static_phase_error (spe.static_error_ps): bench spe is not in this study's runs
- reference_spur (spe.spur_dbc): bench spe is not in this study's runs
- duty_trimmed (dcc.duty_trimmed_pct): bench dcc is not in this study's runs
- duty_untrimmed (dcc.duty_untrimmed_pct): bench dcc is not in this study's runs
- bandwidth_low (model.bw_min_mhz): bench model is not in this study's runs
- bandwidth_high (model.bw_max_mhz): bench model is not in this study's runs
- phase_margin (model.pm_min_deg): bench model is not in this study's runs
- lock_time (model.lock_time_us): bench model is not in this study's runs
- relock_time (model.relock_time_us): bench model is not in this study's runs
- random_jitter (model.rj_ps): bench model is not in this study's runs
- lock_typical (loop.lock_error_ps): bench loop is not in this study's runs
- lock (loop.lock_error_ps): bench loop is not in this study's runs
- power (loop.power_mw): bench loop is not in this study's runs
- model_agreement (loop.step_mismatch_pct): bench loop is not in this study's runs
- logic_bench (logic.failures): bench logic has no corners and no wire load: the logic's bench closes its loops around the model with the typical corner's parameters, and its reset test runs the RTL in Icarus: no transistor corner bears on either
- logic_reset (logic.reset_unknowns): bench logic has no corners and no wire load: the logic's bench closes its loops around the model with the typical corner's parameters, and its reset test runs the RTL in Icarus: no transistor corner bears on either
- flow_routed (flow.route_violations): no bench flow in the configuration
- flow_setup (flow.setup_slack_ns): no bench flow in the configuration
- flow_hold (flow.hold_slack_ns): no bench flow in the configuration

## Runs

| Loads | Run | Where | Exit status | Wall (s) | Core (s, user + sys) | values.csv |
|---|---|---|---|---|---|---|
| own | osc-tt | tt | 0 | 189.6 | 189.5 | build/wires/single/osc-tt/spec/values.csv |
| doubled | osc-tt | tt cwl=3e-16 cwx=2e-15 | 0 | 235.0 | 234.8 | build/wires/double/osc-tt/spec/values.csv |
