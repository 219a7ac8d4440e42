// The loop model's figures at one corner (model_run.hpp).
#include "model_run.hpp"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <string>
#include <vector>

#include "rannoch/linear.hpp"
#include "rannoch/lock_runs.hpp"
#include "rannoch/loop.hpp"

namespace rannoch::bench {

using meas::Error;

namespace {

// The window of the rows bandwidth_low, bandwidth_high and phase_margin (signoff/rannoch.limits.toml).
constexpr double kBwLo = 4e6, kBwHi = 16e6, kPmMin = 50;
constexpr int kPhases = 16;  // starting phases of the divider over its count (>= 16: a full period)

std::string nsuffix(int ratio) { return "_n" + std::to_string(2 * (5 + ratio)); }

// A lock run's trace for plots: one line a reference cycle.
void write_trace(const Context& cx, const std::string& name, const std::string& what,
                 const std::vector<model::CycleRecord>& trace) {
    const std::string path = cx.dir() + "/" + name;
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw Error("model: cannot write " + path);
    std::fprintf(f, "# loop model, corner %s: %s\n# t_us phase_error_ps vctrl_v band lock\n", cx.corner().c_str(),
                 what.c_str());
    for (const model::CycleRecord& r : trace)
        std::fprintf(f, "%.5f %.3f %.5f %d %d\n", r.t * 1e6, r.phase_error_s * 1e12, r.vctrl_v, r.out.band, r.out.lock ? 1 : 0);
    std::fclose(f);
}

}  // namespace

void run_model(const Context& cx, const model::CornerParams& p, model::ControllerMaker rtl) {
    const auto t_start = std::chrono::steady_clock::now();

    // ---- linear part
    std::vector<double> bw, pm, lo, hi, gain;
    for (int r = 0; r < 4; ++r) {
        const model::OperatingPoint op = model::operating_point(p, r);
        const model::LinearFigures lf = model::linear_figures(p, op);
        const model::GainWindow gw = model::gain_window(p, op, model::Window{kBwLo, kBwHi, kPmMin});
        const std::string s = nsuffix(r);
        if (!op.in_window)
            std::fprintf(stderr, "rbench %s: N = %d: no band reaches %.3f GHz inside vwin's window; band %d at %.3f V\n",
                         cx.bench().c_str(), op.n, op.f_target_hz * 1e-9, op.band, op.vctrl_v);
        cx.figure("bw_mhz" + s, lf.bw_hz * 1e-6);
        cx.figure("pm_deg" + s, lf.pm_deg);
        cx.figure("fc_mhz" + s, lf.fc_hz * 1e-6);
        cx.figure("band" + s, op.band);
        cx.figure("vctrl_v" + s, op.vctrl_v);
        cx.figure("kvco_ghz_per_v" + s, op.kvco_hz_per_v * 1e-9);
        cx.figure("icp_ua" + s, op.icp_a * 1e6);
        cx.figure("icp_code" + s, op.icp_code);
        cx.figure("gain_lo_x" + s, gw.lo_x);
        cx.figure("gain_hi_x" + s, gw.hi_x);
        bw.push_back(lf.bw_hz);
        pm.push_back(lf.pm_deg);
        lo.push_back(gw.lo_x);
        hi.push_back(gw.hi_x);
        gain.push_back(op.icp_a * op.kvco_hz_per_v / op.n);
    }
    cx.figure("bw_min_mhz", *std::min_element(bw.begin(), bw.end()) * 1e-6);
    cx.figure("bw_max_mhz", *std::max_element(bw.begin(), bw.end()) * 1e-6);
    cx.figure("pm_min_deg", *std::min_element(pm.begin(), pm.end()));
    cx.figure("gain_spread_x", *std::max_element(gain.begin(), gain.end()) / *std::min_element(gain.begin(), gain.end()));
    cx.figure("gain_room_lo_x", *std::max_element(lo.begin(), lo.end()));
    cx.figure("gain_room_hi_x", *std::min_element(hi.begin(), hi.end()));
    cx.figure("bias_preset_ns", (p.bias.t_settle_s + p.bias.t_preset_s) * 1e9);
    cx.figure("zero_mhz", 1e-6 / (2 * 3.14159265358979323846 * p.filter.r_ohm * p.filter.c1_f));
    cx.figure("rc1_ns", p.filter.r_ohm * p.filter.c1_f * 1e9);

    // ---- lock and relock around the logic
    if (!rtl) {
        std::fprintf(stderr,
                     "rbench %s: lock_time_us and relock_time_us NOT RUN: no controller 'rtl' (the Verilated logic) is "
                     "linked; their rows have no figure\n",
                     cx.bench().c_str());
    } else {
        const model::LockOptions o;
        double outside = 0;
        int unlocked = 0;
        std::vector<double> worst_per_ratio;
        for (int r = 0; r < 4; ++r) {
            std::vector<double> times;
            for (int k = 0; k < kPhases; ++k) {
                const model::LockRun lr = model::lock_run(p, rtl, r, static_cast<double>(k) / kPhases, o);
                outside = std::max(outside, lr.stats.t_vco_outside_table_s);
                if (!lr.locked) {
                    ++unlocked;
                    std::fprintf(stderr, "rbench %s: N = %d, starting phase %d/%d: %s\n", cx.bench().c_str(), 2 * (5 + r), k,
                                 kPhases, lr.why.c_str());
                    continue;
                }
                times.push_back(lr.time_s);
            }
            if (static_cast<int>(times.size()) == kPhases) {
                const meas::Latest w = meas::latest(times);
                std::vector<model::CycleRecord> trace;
                model::lock_run(p, rtl, r, static_cast<double>(w.index) / kPhases, o, &trace);
                write_trace(cx, "model_lock" + nsuffix(r) + ".txt",
                            "lock from reset release at N = " + std::to_string(2 * (5 + r)) + ", the worst starting phase",
                            trace);
                cx.figure("lock_time_us" + nsuffix(r), w.value * 1e6);
                cx.figure("lock_worst_phase" + nsuffix(r), static_cast<double>(w.index) / kPhases);
                worst_per_ratio.push_back(w.value);
            }
        }
        cx.figure("lock_unlocked_runs", unlocked);
        if (unlocked == 0) cx.figure("lock_time_us", meas::latest(worst_per_ratio).value * 1e6);

        int re_unlocked = 0;
        std::vector<double> re;
        for (int a = 0; a < 4; ++a)
            for (int b = 0; b < 4; ++b) {
                if (a == b) continue;
                const model::LockRun lr = model::relock_run(p, rtl, a, b, o);
                outside = std::max(outside, lr.stats.t_vco_outside_table_s);
                if (!lr.locked) {
                    ++re_unlocked;
                    std::fprintf(stderr, "rbench %s: relock N = %d to %d: %s\n", cx.bench().c_str(), 2 * (5 + a), 2 * (5 + b),
                                 lr.why.c_str());
                    continue;
                }
                cx.figure("relock_time_us" + nsuffix(a) + nsuffix(b), lr.time_s * 1e6);
                re.push_back(lr.time_s);
            }
        cx.figure("relock_unlocked_runs", re_unlocked);
        if (re_unlocked == 0) cx.figure("relock_time_us", meas::latest(re).value * 1e6);
        cx.figure("vco_outside_table_ns", outside * 1e9);
    }
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
    cx.figure("model_wall_s", wall);
}

}  // namespace rannoch::bench
