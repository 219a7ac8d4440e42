// drift: the oscillator's band drift (review case C2). The chip picks its band once, at
// calibration; afterwards temperature and supply drift while the loop holds the band code (the
// logic steps the band on vwin's lo and hi only in ACQUIRE, never in LOCKED, TRIM or READY:
// rtl/rannoch_acquire.sv, docs/logic.md), and vctrl must stay inside the control window
// 0.2 V .. vdd - 0.2 V.
//
// At the corner's process (its models, rfac, cfac and wire loads), four conditions of the
// specification's supply and temperature range (0.7 V +- 5 %, -40 .. 125 C):
//   coldhi  -40 C, 0.735 V      hotlo  125 C, 0.665 V
//   coldlo  -40 C, 0.665 V      hothi  125 C, 0.735 V
// At each, one transient of benches/osc.sp (run_vco_sweep, vco_table.hpp: the vco with the bias
// block, loaded by div2 and outbuf, vctrl through the filter's network; byp high) with the corner's
// header moved to the condition (meas::condition_header), started at 25 ns (at ss, -40 C the
// replica settles the filtered bias pg later than the corners' 15 ns), every band at 5 vctrl levels from
// 0.12 V to vdd - 0.12 V (80 mV beyond each end of the control window, so that a vctrl outside it
// is read, not extrapolated), each band's window 1.2 periods of 0.6 times its floor frequency (the
// ring runs slower at -40 C and 0.665 V than at any corner of the osc bench); then the bias
// block's filtered-bias step when byp falls (measure_vco_bias_dc, band 7, vdd/2), which turns the
// table into the locked loop's (f with byp low, the bias settled), as the model bench's table is.
// Where that operating point has no solution (at -40 C: ngspice's gmin and source stepping fail on
// the static ring with en high, as at ff, docs/notes/vco-bias-filter.md) the step is left out
// (bias_from_op_C = 0): it is the leakage into the filtered bias times R10, least when cold; the hot
// conditions' steps (rel_step_pct_C) show its size, and 0.4 % of f moves vctrl by about 6-10 mV.
// The bias block's vlo and vhi (vwin's thresholds, 0.357 vdd and 0.643 vdd) are read in the same run.
//
// For each direction of the pairs coldhi <-> hotlo and coldlo <-> hothi and each output frequency
// (3.0, 3.6, 4.2, 4.8 GHz: N = 10/12/14/16 at 300 MHz): the band the logic picks at the first
// condition (the nearest-centre band whose vctrl for the target lies inside vwin's window there,
// meas::choose_band, as the model's operating_point picks it), its vctrl there, the vctrl the same
// band needs at the second condition, and its margin to the control window's nearer end and to
// vwin's (meas::band_drift). Also the worst margin over every band that ACQUIRE would keep at the
// first condition (vctrl inside vwin's window there: meas::kept_band_drifts), since a stored band
// or a search that ends a band off leaves the loop on one of those.
//
// Figures (transistors, schematic; f in GHz, vctrl in V, margins in mV):
//   per condition C (coldhi, hotlo, coldlo, hothi): bias_from_op_C (1: the bias step measured),
//     rel_step_pct_C (f's step when byp falls, when measured),
//     vlo_mv_C, vhi_mv_C (vwin's thresholds), sweep_wall_s_C
//   per frequency F (3g0, 3g6, 4g2, 4g8) and direction X_Y: band_F_X_Y, vctrl_first_F_X_Y,
//     vctrl_F_X_Y (at Y; with beyond_F_X_Y = -1 or +1 the sweep's end, a bound), margin_mv_F_X_Y
//     (control window at Y, negative outside), vwin_margin_mv_F_X_Y, shift_mv_F_X_Y,
//     kept_worst_margin_mv_F_X_Y and kept_worst_band_F_X_Y
//   per frequency: worst_margin_mv_F over the four directions; the drift budget of the picked bands
//     (the largest of each, signed) at vctrl = 0.35 V: temp_drift_pct_F (f's move from -40 to
//     125 C at either supply), supply_drift_pct_F (from 0.735 to 0.665 V at either temperature),
//     total_drift_pct_F (coldhi to hotlo), reach_pct_F (f(vdd - 0.2 V) / f(0.2 V) - 1 of the band,
//     the least over the four conditions: all that the control window can take up), and
//     temp_share_pct_F, supply_share_pct_F (|drift| as a share of the reach). A drift is read
//     at one vctrl, so it is found where vctrl itself would leave the sweep.
//   worst_margin_mv, outside_cases (picked cases with vctrl outside the control window),
//     vwin_outside_cases (outside vwin's window: lo or hi high, which LOCKED ignores), unpicked,
//     core_s (this process and its ngspice runs)
// The bench fails when vctrl leaves the control window in any picked case, or when a target has no
// band inside vwin's window at a condition.
//
// The oscillator's drift budget (tt, schematic, runs/band-drift.txt; docs/notes/vco-band-drift.md):
// at vctrl = 0.35 V in the picked bands, -40 -> 125 C moves f by +47 to +54 % and 0.735 -> 0.665 V
// by -3.2 to -4.1 %, against a band's reach over the control window of 10.2-10.9 %: temperature
// takes about 470-490 % of the window, supply 29-41 %. Every picked case leaves the window.
//
// Cost: four sweeps of about 97 ns simulated (4.1 to 5.8 minutes of one thread each on this
// machine) and four 1 ps operating points, at most $RANNOCH_JOBS ngspice runs at once (half the
// cores, 1 to 3, when unset): 19 minutes wall and core a corner at tt on one core
// (runs/band-drift.txt); RANNOCH_DRIFT_PAIRS=1 about half that. No row names its
// figures, so `signoff run` leaves it out; `make band-drift` runs it at tt, ss and ff.
// RANNOCH_DRIFT_PAIRS=1 runs the first pair only (coldhi <-> hotlo: two sweeps).
//
// Each sweep's f(band, vctrl) table (byp high) goes to drift_C_tuning_curves.txt in the run folder.
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/drift.hpp"
#include "rannoch/kvco.hpp"
#include "vco_table.hpp"

namespace {

using rannoch::bench::Context;
namespace meas = rannoch::meas;
namespace rb = rannoch::bench;

struct Cond {
    const char* name;
    double temp_c;
    double vdd_v;
};
// the specification's supply (0.7 V +- 5 %) and temperature (-40 .. 125 C) extremes
const Cond kConds[4] = {{"coldhi", -40, 0.735}, {"hotlo", 125, 0.665}, {"coldlo", -40, 0.665}, {"hothi", 125, 0.735}};
// directions: first condition, second
const int kPairs[4][2] = {{0, 1}, {1, 0}, {2, 3}, {3, 2}};
const struct {
    const char* tag;
    double f;
} kTargets[] = {{"3g0", 3.0e9}, {"3g6", 3.6e9}, {"4g2", 4.2e9}, {"4g8", 4.8e9}};

constexpr double kCtrlEnd = 0.2;      // V: the control window 0.2 .. vdd - 0.2 V
constexpr int kLevels = 5;            // vctrl levels 0.12 .. vdd - 0.12 V: 0.1 to 0.12 V apart; the
                                      // curves' bend reads vctrl within about 2 mV between them
                                      // (f'' about -2.5 GHz/V^2 at tt, runs/osc-ci.txt)
constexpr double kOutside = 0.08;     // V beyond each end of the control window
constexpr double kVref = 0.35;       // V: where the budget reads each band's drift

struct Measured {
    rb::VcoSweep sweep;
    rb::VcoBiasDc bias;
    bool bias_from_op = false;              // the step found from the two operating points
    std::string bias_error;                 // why not, when not
    std::vector<meas::TuningCurve> locked;  // f with byp low, the bias settled
};

void bench_drift(Context& cx) {
    const double core0 = rb::core_seconds();
    const std::string pairs_env = Context::env_or("RANNOCH_DRIFT_PAIRS", "2");
    if (pairs_env != "1" && pairs_env != "2") throw meas::Error("RANNOCH_DRIFT_PAIRS = '" + pairs_env + "': 1 or 2");
    const int n_pairs = pairs_env == "1" ? 1 : 2;
    const int n_conds = 2 * n_pairs;

    std::array<Measured, 4> m;
    std::vector<std::function<void()>> tasks;
    for (int c = 0; c < n_conds; ++c) {
        tasks.push_back([&cx, &m, c] {
            const Cond& k = kConds[c];
            rb::VcoSweepOptions o;
            o.levels = kLevels;
            o.v_outside = kOutside;
            o.tag = std::string("drift_") + k.name;
            o.cond.set = true;
            o.cond.temp_c = k.temp_c;
            o.cond.vdd_v = k.vdd_v;
            m[c].sweep = rb::run_vco_sweep(cx, o);
            try {
                m[c].bias = rb::measure_vco_bias_dc(cx, 7, -1, o.cond, o.tag + "_");
                m[c].bias_from_op = true;
            } catch (const meas::Error& e) {
                // at -40 C ngspice finds no operating point of the static ring with en high (as
                // at ff: docs/notes/vco-bias-filter.md); the step is the leakage's into pg, least
                // when cold, and is left out there (the bench says so)
                m[c].bias_error = e.what();
                m[c].bias.settling.rel_step = 0;
            }
            rb::write_tuning_table(cx.dir() + "/" + o.tag + "_tuning_curves.txt", m[c].sweep,
                                   "rbench drift (tools/rbench/bench_drift.cpp, benches/osc.sp) at condition " +
                                       std::string(k.name) + ": every band over 0.12 V .. vdd - 0.12 V");
            m[c].locked = rb::tuning_curves(m[c].sweep);
            for (meas::TuningCurve& t : m[c].locked)
                for (double& f : t.f) f *= 1 + m[c].bias.settling.rel_step;
        });
    }
    rb::run_parallel(tasks, Context::jobs());

    for (int c = 0; c < n_conds; ++c) {
        const std::string t = std::string("_") + kConds[c].name;
        cx.figure("bias_from_op" + t, m[c].bias_from_op ? 1 : 0);
        if (m[c].bias_from_op) cx.figure("rel_step_pct" + t, 100 * m[c].bias.settling.rel_step);
        else
            std::fprintf(stderr, "drift: %s: the vco's bias step from operating points failed (%s); the table is "
                                 "taken with byp high (no step) there\n", kConds[c].name, m[c].bias_error.c_str());
        cx.figure("vlo_mv" + t, 1e3 * m[c].sweep.vlo_bias);
        cx.figure("vhi_mv" + t, 1e3 * m[c].sweep.vhi_bias);
        cx.figure("sweep_wall_s" + t, m[c].sweep.seconds);
    }
    auto ctrl = [&](int c) { return meas::Window{kCtrlEnd, m[c].sweep.vdd - kCtrlEnd}; };
    auto vwin = [&](int c) { return meas::Window{m[c].sweep.vlo_bias, m[c].sweep.vhi_bias}; };

    int outside = 0, vwin_outside = 0, unpicked = 0;
    double worst_all = 1e9;
    std::string worst_all_name;
    for (const auto& tg : kTargets) {
        std::vector<meas::BandDrift> cases;
        std::vector<std::string> names;
        std::vector<int> picked_bands;
        for (int p = 0; p < n_pairs * 2; ++p) {
            const int x = kPairs[p][0], y = kPairs[p][1];
            const std::string t = std::string("_") + tg.tag + "_" + kConds[x].name + "_" + kConds[y].name;
            const meas::BandDrift d =
                meas::band_drift(m[x].locked, vwin(x), ctrl(x), m[y].locked, ctrl(y), vwin(y), tg.f);
            if (!d.found) {
                std::fprintf(stderr, "drift: no band reaches %.1f GHz inside vwin's window (%.3f .. %.3f V) at %s\n",
                             tg.f * 1e-9, vwin(x).lo, vwin(x).hi, kConds[x].name);
                ++unpicked;
                continue;
            }
            cx.figure("band" + t, static_cast<double>(d.band));
            cx.figure("vctrl_first" + t, d.v_first);
            cx.figure("vctrl" + t, d.v_second);
            if (d.beyond != 0) cx.figure("beyond" + t, d.beyond);
            cx.figure("margin_mv" + t, 1e3 * d.margin_ctrl);
            cx.figure("vwin_margin_mv" + t, 1e3 * d.margin_vwin);
            cx.figure("shift_mv" + t, 1e3 * (d.v_second - d.v_first));
            const std::vector<meas::BandDrift> kept =
                meas::kept_band_drifts(m[x].locked, vwin(x), ctrl(x), m[y].locked, ctrl(y), vwin(y), tg.f);
            const meas::BandDrift& kw = kept[meas::worst_drift(kept)];
            cx.figure("kept_worst_margin_mv" + t, 1e3 * kw.margin_ctrl);
            cx.figure("kept_worst_band" + t, static_cast<double>(kw.band));
            if (d.margin_ctrl < 0) ++outside;
            if (d.margin_vwin < 0) ++vwin_outside;
            cases.push_back(d);
            names.push_back(t.substr(1));
            picked_bands.push_back(static_cast<int>(d.band));
        }
        if (cases.empty()) continue;
        const std::size_t w = meas::worst_drift(cases);
        cx.figure(std::string("worst_margin_mv_") + tg.tag, 1e3 * cases[w].margin_ctrl);
        std::fprintf(stderr, "drift: %.1f GHz: worst %s, band %zu, margin %.1f mV\n", tg.f * 1e-9, names[w].c_str(),
                     cases[w].band, 1e3 * cases[w].margin_ctrl);
        if (cases[w].margin_ctrl < worst_all) {
            worst_all = cases[w].margin_ctrl;
            worst_all_name = names[w];
        }
        // the budget, at vctrl = 0.35 V (inside every sweep) in each picked band: the frequency's
        // move from temperature alone and from supply alone, against what the control window can
        // take up in that band (its reach, the least over the four conditions)
        if (n_conds == 4) {
            double t_drift = 0, s_drift = 0, total = 0, reach = 1e9;
            for (int b : picked_bands) {
                auto larger = [](double x, double y) { return std::fabs(y) > std::fabs(x) ? y : x; };
                // temperature alone: coldhi -> hothi, coldlo -> hotlo; supply alone (0.735 -> 0.665 V):
                // coldhi -> coldlo, hothi -> hotlo; both: coldhi -> hotlo
                t_drift = larger(t_drift, larger(meas::drift_at(m[0].locked[b], m[3].locked[b], kVref),
                                                 meas::drift_at(m[2].locked[b], m[1].locked[b], kVref)));
                s_drift = larger(s_drift, larger(meas::drift_at(m[0].locked[b], m[2].locked[b], kVref),
                                                 meas::drift_at(m[3].locked[b], m[1].locked[b], kVref)));
                total = larger(total, meas::drift_at(m[0].locked[b], m[1].locked[b], kVref));
                for (int c = 0; c < 4; ++c) reach = std::min(reach, meas::window_reach(m[c].locked[b], ctrl(c)));
            }
            cx.figure(std::string("temp_drift_pct_") + tg.tag, 100 * t_drift);
            cx.figure(std::string("supply_drift_pct_") + tg.tag, 100 * s_drift);
            cx.figure(std::string("total_drift_pct_") + tg.tag, 100 * total);
            cx.figure(std::string("reach_pct_") + tg.tag, 100 * reach);
            cx.figure(std::string("temp_share_pct_") + tg.tag, 100 * std::fabs(t_drift) / reach);
            cx.figure(std::string("supply_share_pct_") + tg.tag, 100 * std::fabs(s_drift) / reach);
        }
    }
    if (worst_all < 1e9) cx.figure("worst_margin_mv", 1e3 * worst_all);
    cx.figure("outside_cases", outside);
    cx.figure("vwin_outside_cases", vwin_outside);
    cx.figure("unpicked", unpicked);
    cx.figure("core_s", rb::core_seconds() - core0);
    if (outside > 0 || unpicked > 0)
        throw meas::Error("band drift at " + cx.corner() + ": vctrl leaves the control window in " +
                          std::to_string(outside) + " case(s) (worst " + worst_all_name + ", " +
                          std::to_string(1e3 * worst_all) + " mV), " + std::to_string(unpicked) +
                          " target(s) with no band inside vwin's window");
}

}  // namespace

RBENCH_REGISTER("drift", "oscillator band drift: band picked at one temperature/supply extreme, vctrl at the opposite",
                bench_drift);
