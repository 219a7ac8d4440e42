// Lock, relock and long runs of the loop model (rannoch/lock_runs.hpp).
#include "rannoch/lock_runs.hpp"

#include <cmath>
#include <limits>
#include <memory>
#include <vector>

#include "rannoch/loop.hpp"  // rannoch::meas::settle_time

namespace rannoch::model {

using meas::Error;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// Advances the loop 16 reference cycles at a time until the lock flag and |phase error| <= tol have
// both held for hold_s (true), or until t0 + t_max (false). Only records at or after t0 count.
bool run_to_lock(Loop& loop, double t0, const LockOptions& o) {
    double run_flag = kNaN, run_settle = kNaN;
    std::size_t seen = 0;
    const double t_end = t0 + o.t_max_s;
    while (true) {
        loop.run_cycles(16);
        const auto& rs = loop.records();
        for (; seen < rs.size(); ++seen) {
            const CycleRecord& r = rs[seen];
            if (r.t < t0) continue;
            if (!r.out.lock) run_flag = kNaN;
            else if (std::isnan(run_flag)) run_flag = r.t;
            if (std::fabs(r.phase_error_s) > o.tol_s) run_settle = kNaN;
            else if (std::isnan(run_settle)) run_settle = r.t;
        }
        if (!rs.empty() && !std::isnan(run_flag) && !std::isnan(run_settle) &&
            rs.back().t - std::max(run_flag, run_settle) >= o.hold_s)
            return true;
        if (loop.now() >= t_end) return false;
    }
}

std::size_t min_tail(const CornerParams& p, const LockOptions& o) {
    const double n = std::floor(o.hold_s * p.f_ref_hz) - 1;
    return n > 1 ? static_cast<std::size_t>(n) : 1;
}

// The lock measure on the loop's records from t0 (rannoch::meas::settle_time).
void measure(const Loop& loop, double t0, const LockOptions& o, LockRun& r) {
    std::vector<double> t, flag, pe;
    for (const CycleRecord& c : loop.records()) {
        if (c.t < t0) continue;
        t.push_back(c.t);
        flag.push_back(c.out.lock ? 1 : 0);
        pe.push_back(c.phase_error_s);
    }
    const meas::SettleTime s = meas::settle_time(t, flag, pe, t0, o.tol_s, min_tail(loop.params(), o));
    r.locked = true;
    r.time_s = s.time;
    r.t_flag_s = s.t_flag - t0;
    r.t_settle_s = s.t_settle - t0;
}

void finish(const Loop& loop, double t0, LockRun& r, std::vector<CycleRecord>* trace) {
    if (trace) {
        trace->clear();
        for (CycleRecord c : loop.records())
            if (c.t >= t0) {
                c.t -= t0;
                trace->push_back(c);
            }
    }
    r.t_end_s = loop.now() - t0;
    r.band = loop.outputs().band;
    r.vctrl_v = loop.vctrl();
    r.stats = loop.stats();
}

std::string unlocked_why(const Loop& loop, const LockOptions& o) {
    const auto& rs = loop.records();
    std::string w = "no lock within " + std::to_string(o.t_max_s * 1e6) + " us: ";
    if (rs.empty()) return w + "no cycle recorded";
    const CycleRecord& r = rs.back();
    char b[200];
    std::snprintf(b, sizeof b, "at the end lock=%d, phase error %.1f ps, band %d, vctrl %.3f V, f %.4f GHz", r.out.lock ? 1 : 0,
                  r.phase_error_s * 1e12, r.out.band, r.vctrl_v, r.f_vco_hz * 1e-9);
    return w + b;
}

// Reset asserted with en high and the ratio set, then released at a reference falling edge (t0,
// returned); then the corner's pump codes (icp_code) are written into the logic's registers ICP10..
// ICP16 (addresses 1..4, docs/logic.md), one a reference cycle from the fourth cycle after the
// release (the logic's reset synchroniser), all well inside the BIAS state, so that the codes the
// loop runs with are the parameters' (the same as the logic's reset values when the model bench
// read them from the logic).
double release(Loop& loop, int ratio, const LockOptions& o) {
    loop.set_ratio(ratio);
    loop.set_enable(true);
    loop.set_reset(true);
    loop.run_cycles(o.reset_cycles);
    loop.run_until(loop.now() + 0.5 * loop.ref_period());  // the falling edge after the last rising one
    loop.set_reset(false);
    const double t0 = loop.now();
    loop.run_cycles(3);
    for (int r = 0; r < 4; ++r) {
        loop.write_register(1 + r, loop.params().icp_code[r]);
        loop.run_cycles(1);
    }
    return t0;
}

std::unique_ptr<Controller> make_ctrl(ControllerMaker make, const CornerParams& p) {
    if (!make) throw Error("lock run: no controller maker");
    std::unique_ptr<Controller> c = make(p);
    if (!c) throw Error("lock run: the controller maker gave nothing");
    return c;
}

}  // namespace

LockRun lock_run(const CornerParams& p, ControllerMaker make, int ratio, double fb_phase, const LockOptions& o,
                 std::vector<CycleRecord>* trace) {
    if (ratio < 0 || ratio > 3) throw Error("lock_run: ratio must be 0..3");
    std::unique_ptr<Controller> ctrl = make_ctrl(make, p);
    LoopStart st;
    st.fb_phase = fb_phase;
    Loop loop(p, *ctrl, st, o.noise);
    LockRun r;
    r.ratio = ratio;
    r.fb_phase = fb_phase;
    const double t0 = release(loop, ratio, o);
    if (run_to_lock(loop, t0, o)) measure(loop, t0, o, r);
    else r.why = unlocked_why(loop, o);
    finish(loop, t0, r, trace);
    return r;
}

LockRun relock_run(const CornerParams& p, ControllerMaker make, int from, int to, const LockOptions& o,
                   std::vector<CycleRecord>* trace) {
    if (from < 0 || from > 3 || to < 0 || to > 3 || from == to) throw Error("relock_run: two different ratios 0..3");
    std::unique_ptr<Controller> ctrl = make_ctrl(make, p);
    Loop loop(p, *ctrl, LoopStart{}, o.noise);
    LockRun r;
    r.from = from;
    r.ratio = to;
    const double t_rel = release(loop, from, o);
    if (!run_to_lock(loop, t_rel, o)) {
        r.why = "the first lock (ratio " + std::to_string(from) + ") failed: " + unlocked_why(loop, o);
        finish(loop, t_rel, r, trace);
        return r;
    }
    loop.run_until(loop.now() + 0.5 * loop.ref_period());  // a falling edge: the change lands between rising edges
    loop.set_ratio(to);
    const double t0 = loop.now();
    if (run_to_lock(loop, t0, o)) measure(loop, t0, o, r);
    else r.why = unlocked_why(loop, o);
    finish(loop, t0, r, trace);
    return r;
}

LongRun long_run(const CornerParams& p, ControllerMaker make, int ratio, long n_cycles, const LockOptions& o) {
    if (n_cycles < 1) throw Error("long_run: needs at least one cycle");
    std::unique_ptr<Controller> ctrl = make_ctrl(make, p);
    Loop loop(p, *ctrl, LoopStart{}, o.noise);
    LongRun lr;
    const double t0 = release(loop, ratio, o);
    if (!run_to_lock(loop, t0, o)) {
        lr.why = unlocked_why(loop, o);
        return lr;
    }
    LockRun first;
    measure(loop, t0, o, first);
    lr.locked = true;
    lr.lock_time_s = first.time_s;
    // every record after the lock point counts; those already recorded first, then the new ones
    const double t_lock = t0 + first.time_s;
    double sum2 = 0;
    auto take = [&](const CycleRecord& r) {
        if (r.t <= t_lock || lr.cycles >= n_cycles) return;
        const double e = r.phase_error_s;
        if (!r.out.lock) ++lr.flag_drops;
        if (std::fabs(e) > o.tol_s) ++lr.over_tol;
        if (lr.worst_cycle < 0 || std::fabs(e) > std::fabs(lr.worst_error_s)) {
            lr.worst_error_s = e;
            lr.worst_cycle = lr.cycles;
        }
        sum2 += e * e;
        ++lr.cycles;
    };
    for (const CycleRecord& r : loop.records()) take(r);
    loop.keep_records(false);
    loop.clear_records();
    loop.on_cycle(take);
    while (lr.cycles < n_cycles) loop.run_cycles(std::min<long>(4096, n_cycles - lr.cycles + 2));
    lr.rms_error_s = std::sqrt(sum2 / static_cast<double>(lr.cycles));
    lr.pass = lr.flag_drops == 0 && lr.over_tol == 0;
    if (!lr.pass)
        lr.why = std::to_string(lr.flag_drops) + " cycles with the lock flag low, " + std::to_string(lr.over_tol) +
                 " with |phase error| above " + std::to_string(o.tol_s * 1e12) + " ps";
    return lr;
}

std::vector<CycleRecord> step_response(const CornerParams& p, const StepStart& s, int n_cycles) {
    if (n_cycles < 1) throw Error("step_response: needs at least one cycle");
    const double t_ref = 1 / p.f_ref_hz;
    if (!(s.phi0_s > -t_ref && s.phi0_s < t_ref)) throw Error("step_response: phi0 must lie inside (-T, T)");
    if (s.band < 0 || s.band > 15 || s.icp_code < 0 || s.icp_code > 15 || s.div_sel < 0 || s.div_sel > 3)
        throw Error("step_response: band 0..15, pump code 0..15, div_sel 0..3");
    CtrlOutputs o;
    o.aen = true;
    o.cp_en = true;
    o.band = static_cast<std::uint8_t>(s.band);
    o.icp = static_cast<std::uint8_t>(s.icp_code);
    o.div_sel = static_cast<std::uint8_t>(s.div_sel);
    HeldController ctrl(o);
    // the first reference edge reaches the PFD at T + refbuf; the first fb edge phi0 later, div_s
    // after the oscillator edge that ends the first count
    const double f0 = interp_held(p.vco.vctrl, p.vco.f_hz[s.band], s.vctrl_v).value;
    const double t_end = t_ref + p.delays.refbuf_s + s.phi0_s - p.delays.div_s;  // the first count's end
    if (!(t_end > 0)) throw Error("step_response: the first count would end before t = 0");
    const double cycles = t_end * f0;
    LoopStart st;
    st.vctrl_v = st.vc1_v = s.vctrl_v;
    st.t_first_ref = t_ref;
    st.bias_on = true;
    st.vco_bias_settled = true;
    st.modulus = static_cast<int>(std::floor(cycles)) + 2;
    st.fb_phase = 1 - cycles / st.modulus;
    Loop loop(p, ctrl, st);
    while (static_cast<int>(loop.records().size()) < n_cycles) loop.run_cycles(1);
    std::vector<CycleRecord> out(loop.records().begin(), loop.records().begin() + n_cycles);
    return out;
}

}  // namespace rannoch::model
