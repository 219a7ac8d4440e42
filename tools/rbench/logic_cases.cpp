// logic_cases.cpp: the cases of the logic's bench (docs/logic.md), each closed around the loop.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

#include "logic_loop.hpp"

namespace rannoch::logicbench {

using meas::Error;

namespace {

constexpr double kT = 1.0 / 300e6;  // the reference period
constexpr int kStatus = 0x7;

std::string fmt(const char* f, double x) {
    char b[64];
    std::snprintf(b, sizeof b, f, x);
    return b;
}

int n_of(int ratio) { return 2 * (5 + ratio); }

std::string join(const std::string& a, const std::string& b) {
    if (a.empty()) return b;
    if (b.empty()) return a;
    return a + "; " + b;
}

// Frequency of band b at vctrl v (linear interpolation; v clamped to the table).
double vco_f(const CornerParams& p, int b, double v) {
    const auto& x = p.vco.vctrl;
    const auto& y = p.vco.f_hz[b];
    if (x.size() < 2 || y.size() != x.size()) throw Error("vco table of the parameters is short");
    v = std::clamp(v, x.front(), x.back());
    std::size_t k = 1;
    while (k + 1 < x.size() && x[k] < v) ++k;
    const double w = (v - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + w * (y[k] - y[k - 1]);
}

// Does band b reach the target frequency with vctrl inside the window (vlo..vhi)?
bool band_holds(const CornerParams& p, int b, double f_target) {
    const double f1 = vco_f(p, b, p.bias.vlo_v), f2 = vco_f(p, b, p.bias.vhi_v);
    return std::min(f1, f2) <= f_target && f_target <= std::max(f1, f2);
}

// The band in use when ACQUIRE first starts (state 3), and the bands of every later step while in
// ACQUIRE, from the samples.
struct Bands {
    int searched = -1;
    std::vector<int> steps;
};
Bands acquire_bands(const Run& r, double from) {
    Bands out;
    int prev = -1;
    for (const RefSample& s : r.samples()) {
        if (s.t < from) continue;
        const int state = s.out.rdata & 0x0F;
        if (state != 3) continue;
        if (out.searched < 0) out.searched = s.out.band;
        else if (s.out.band != prev) out.steps.push_back(s.out.band);
        prev = s.out.band;
    }
    return out;
}

// The checks of every cold start: lock reached and held, ready, never cal_fail, oe only with lock,
// byp and preset high through BIAS and SEARCH and falling as ACQUIRE starts, BIAS long enough.
std::string cold_start_checks(const Run& r, const CornerParams& p, const std::string& tag,
                              const CaseEnv& env, double* lock_s = nullptr) {
    std::string miss;
    const double t0 = r.t0();
    miss = join(miss, r.never("cal_fail", &CtrlOutputs::cal_fail, t0));
    if (!r.out().lock) miss = join(miss, "no lock at the end of the run");
    else {
        try {
            const meas::LockTiming lt = r.lock_time(t0);
            env.log(tag + ": lock " + fmt("%.3f", lt.lock_s * 1e6) + " us (flag " + fmt("%.3f", lt.flag_s * 1e6) +
                    ", phase error inside 20 ps " + fmt("%.3f", lt.settle_s * 1e6) + "), band " +
                    std::to_string(r.out().band));
            if (lock_s) *lock_s = lt.lock_s;
        } catch (const Error& e) {
            miss = join(miss, e.what());
        }
    }
    if (!r.out().ready) miss = join(miss, "not ready at the end (duty search not done)");
    miss = join(miss, r.oe_only_with_lock(t0));
    // byp and preset through BIAS and SEARCH
    bool acquiring = false;
    for (const auto& [t, o] : r.changes()) {
        if (t < t0 || !o.aen) continue;
        if (o.cp_en) {
            if (o.byp || o.preset) {
                miss = join(miss, "byp or preset still high with the pump on, " + fmt("%.1f", (t - t0) * 1e9) + " ns");
                break;
            }
            acquiring = true;
            break;
        }
        if (!o.byp || !o.preset) {
            miss = join(miss, "byp or preset low before ACQUIRE, " + fmt("%.1f", (t - t0) * 1e9) + " ns");
            break;
        }
    }
    if (!acquiring) miss = join(miss, "the pump never turned on");
    // BIAS: from state 1 to state 2 (or 3), against the bias and preset settling measured
    double t_bias = -1, t_next = -1;
    for (const RefSample& s : r.samples()) {
        if (s.t < t0) continue;
        const int state = s.out.rdata & 0x0F;
        if (state == 1 && t_bias < 0) t_bias = s.t;
        if (t_bias >= 0 && state != 1) {
            t_next = s.t;
            break;
        }
    }
    if (t_bias < 0 || t_next < 0) miss = join(miss, "no BIAS state seen through STATUS");
    else {
        const double need = p.bias.t_settle_s + p.bias.t_preset_s;
        if (t_next - t_bias < need)
            miss = join(miss, "BIAS lasted " + fmt("%.1f", (t_next - t_bias) * 1e9) + " ns, bias and preset settle in " +
                                  fmt("%.1f", need * 1e9) + " ns");
    }
    return miss.empty() ? "" : tag + ": " + miss;
}

std::string cold_start(const CaseEnv& env, const CornerParams* p, const char* corner) {
    if (!p) throw Skip(std::string("no parameters for ") + corner + " (tests/cases/params-" + corner +
                       ".txt, the model bench's copy, does not exist); this case runs when it does");
    std::string miss;
    for (int ratio = 0; ratio < 4; ++ratio) {
        Run r(env.make, *p);
        r.start(ratio);
        r.run_for(4e-6);
        const std::string tag = std::string(corner) + " N=" + std::to_string(n_of(ratio));
        miss = join(miss, cold_start_checks(r, *p, tag, env));
        if (r.out().div_sel != ratio) miss = join(miss, tag + ": div_sel " + std::to_string(r.out().div_sel));
    }
    return miss;
}

// Runs until the logic reports READY (or the time runs out); returns whether it did.
bool run_to_ready(Run& r, double t_max) {
    const double t_end = r.now() + t_max;
    while (r.now() < t_end) {
        r.run_for(50e-9);
        if (r.out().ready) return true;
    }
    return false;
}

// One ratio change at lock, from the ratio in use to `to`, and what it did (review R2). The
// logic predicts the new band from its last check count and the band bank's d0 measured by the
// cold search, makes one check count there and a step of at most one band; a check that leaves
// the band more than one band from the target falls back to the search (a second count), which
// the register FALLBACKS (0xC) counts and the band trace shows (a second band held for a count in
// RATIO). Checks: lock and oe drop within 8 cycles, div_sel follows,
// no cal_fail, oe only with lock, relock within the specification's 1.5 us, READY again, and no
// fallback.
constexpr double kRelockLimit = 1.5e-6;
constexpr int kFallbacks = 0xC;
constexpr int kSlope = 0xB;

struct Change {
    std::string miss;
    double relock_s = -1;
    int predicted = -1;  // the band of the check count in RATIO (the first band held 40 cycles)
    int chosen = -1;     // the band when ACQUIRE began
    int counts = 0;      // bands held 40 cycles or more in RATIO: check counts (2 with a fallback)
    int fallbacks = 0;   // FALLBACKS' increase over the change
};

Change ratio_change(Run& r, int to) {
    Change c;
    const int fb_before = r.read_reg(kFallbacks);
    const double tc = r.now();
    r.soc().ratio = static_cast<std::uint8_t>(to);
    r.apply_soc();
    r.run_for(3e-6);
    std::string& m = c.miss;
    double t_drop = -1;
    for (const auto& [t, o] : r.changes())
        if (t >= tc && !o.lock && !o.oe) {
            t_drop = t;
            break;
        }
    if (t_drop < 0 || t_drop - tc > 8 * kT) m = join(m, "lock and oe did not drop within 8 cycles");
    if (r.out().div_sel != to) m = join(m, "div_sel " + std::to_string(r.out().div_sel));
    m = join(m, r.never("cal_fail", &CtrlOutputs::cal_fail, tc));
    m = join(m, r.oe_only_with_lock(tc));
    if (!r.out().lock) m = join(m, "no relock within 3 us");
    else {
        try {
            c.relock_s = r.lock_time(tc).lock_s;
            if (c.relock_s > kRelockLimit)
                m = join(m, "relock " + fmt("%.3f", c.relock_s * 1e6) + " us, over the 1.5 us limit");
        } catch (const Error& e) {
            m = join(m, e.what());
        }
    }
    // the bands in RATIO (state 7): the first band held 40 cycles or more is the one counted
    int run_band = -1, run_len = 0;
    for (const RefSample& s : r.samples()) {
        if (s.t < tc || (s.out.rdata & 0x0F) != 7) continue;
        if (s.out.band == run_band) ++run_len;
        else {
            run_band = s.out.band;
            run_len = 1;
        }
        if (run_len == 40) {
            ++c.counts;
            if (c.predicted < 0) c.predicted = run_band;
        }
    }
    c.chosen = acquire_bands(r, tc).searched;
    if (!run_to_ready(r, 2e-6)) m = join(m, "no READY");
    c.fallbacks = r.read_reg(kFallbacks) - fb_before;
    if (c.fallbacks != 0 || c.counts > 1)
        m = join(m, "the prediction's check fell back to the search (FALLBACKS +" + std::to_string(c.fallbacks) + ", " +
                        std::to_string(c.counts) + " check counts in RATIO)");
    return c;
}

std::string change_line(int from, int to, const Change& c, const Run& r) {
    return "N=" + std::to_string(n_of(from)) + "->" + std::to_string(n_of(to)) + ": relock " +
           (c.relock_s >= 0 ? fmt("%.3f", c.relock_s * 1e6) + " us" : std::string("none")) + ", predicted band " +
           std::to_string(c.predicted) + ", ACQUIRE began at band " + std::to_string(c.chosen) + ", locked in band " +
           std::to_string(r.out().band) + ", check counts " + std::to_string(c.counts) + ", fallbacks " +
           std::to_string(c.fallbacks);
}

std::string case_ratio_changes(const CaseEnv& env) {
    const CornerParams& p = *env.tt;
    // every one of the twelve changes once: 0 1 0 2 0 3 1 2 1 3 2 3 0
    const int seq[] = {0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0};
    Run r(env.make, p);
    r.start(seq[0]);
    if (!run_to_ready(r, 4e-6)) return "no READY after the cold start at N=" + std::to_string(n_of(seq[0]));
    env.log("d0 measured by the cold search at N=" + std::to_string(n_of(seq[0])) + ": " +
            fmt("%.3f", r.read_reg(kSlope) / 8.0) + " bands");
    std::string miss;
    double worst = 0;
    for (std::size_t k = 1; k < sizeof seq / sizeof seq[0]; ++k) {
        const Change c = ratio_change(r, seq[k]);
        env.log("chain " + change_line(seq[k - 1], seq[k], c, r));
        worst = std::max(worst, c.relock_s);
        if (!c.miss.empty())
            miss = join(miss, "N=" + std::to_string(n_of(seq[k - 1])) + "->" + std::to_string(n_of(seq[k])) + ": " + c.miss);
    }
    env.log("worst relock " + fmt("%.3f", worst * 1e6) + " us");
    return miss;
}

// Each of the twelve changes as the first after a cold start at the old ratio: the prediction
// then rests on the cold search's counts alone (its check count, and d0 from it and the end count).
std::string case_ratio_first_change(const CaseEnv& env) {
    const CornerParams& p = *env.tt;
    std::string miss;
    double worst = 0;
    for (int from = 0; from < 4; ++from) {
        for (int to = 0; to < 4; ++to) {
            if (from == to) continue;
            const std::string tag = "N=" + std::to_string(n_of(from)) + "->" + std::to_string(n_of(to));
            Run r(env.make, p);
            r.start(from);
            if (!run_to_ready(r, 4e-6)) {
                miss = join(miss, tag + ": no READY after the cold start");
                continue;
            }
            const double d0 = r.read_reg(kSlope) / 8.0;
            const Change c = ratio_change(r, to);
            env.log("first " + change_line(from, to, c, r) + " (d0 " + fmt("%.3f", d0) + ")");
            worst = std::max(worst, c.relock_s);
            if (!c.miss.empty()) miss = join(miss, tag + ": " + c.miss);
        }
    }
    env.log("worst relock " + fmt("%.3f", worst * 1e6) + " us");
    return miss;
}

CornerParams scaled_vco(const CornerParams& p, double scale) {
    CornerParams q = p;
    for (auto& f : q.vco.f_hz)
        for (double& x : f) x *= scale;
    return q;
}

std::string case_cal_fail(const CaseEnv& env) {
    // the oscillator at half its frequency (no band reaches 4.8 GHz), and at 1.8 times it (none
    // comes down to 3.0 GHz)
    std::string miss;
    const struct {
        double scale;
        int ratio;
    } runs[] = {{0.5, 3}, {1.8, 0}};
    for (const auto& c : runs) {
        const CornerParams q = scaled_vco(*env.tt, c.scale);
        const std::string tag = "oscillator x" + fmt("%.2f", c.scale) + " N=" + std::to_string(n_of(c.ratio));
        Run r(env.make, q);
        r.start(c.ratio);
        r.run_for(6e-6);
        std::string m = r.never("lock", &CtrlOutputs::lock, r.t0());
        m = join(m, r.never("oe", &CtrlOutputs::oe, r.t0()));
        if (!r.out().cal_fail) m = join(m, "cal_fail not raised");
        else {
            double t_fail = -1;
            for (const auto& [t, o] : r.changes())
                if (o.cal_fail) {
                    t_fail = t;
                    break;
                }
            env.log(tag + ": cal_fail at " + fmt("%.3f", (t_fail - r.t0()) * 1e6) + " us");
        }
        if (!m.empty()) miss = join(miss, tag + ": " + m);
    }
    return miss;
}

// R5: the reference stopped for 1 us at lock (READY). The fb domain stops the pump (cp_en) a few
// fb cycles after the first missing ref edge, before the dn pulse that fb's unanswered edge starts
// has moved vctrl far, then drops lock, oe (and cp_en, held) with the sticky ref_lost; when ref
// returns the sequencer restarts from ACQUIRE. Printed: cp_en's delay after the missing edge (in
// ns and in fb edges), vctrl before the stop, its extremes while ref is away (the dip while the
// pump runs is mostly the current times the filter's R, on C2's node) and its value at ref's
// return (C1's charge), and the relock after the return. Checks: cp_en low at the 5th fb edge
// after the unanswered one or sooner (the gap detector: 3 fb cycles without a ref edge, behind a
// two-flip-flop synchroniser: the 4th, or the 5th where fb's edge at lock comes just before ref's
// and reads the last ref edge a cycle later), lock, oe and cp_en low within 100 ns and held while ref is away,
// vctrl inside the control window (vlo..vhi) at ref's return, oe rising once after the return and
// never without lock, lock regained.
std::string case_ref_lost(const CaseEnv& env) {
    const CornerParams& p = *env.tt;
    Run r(env.make, p);
    r.start(3);
    if (!run_to_ready(r, 4e-6)) return "no READY before the reference stops";
    r.run_for(0.5 * kT);  // between two ref edges
    const double ts = r.now();
    double t_last = -1;  // the last ref rising edge at the logic before the stop
    for (double t : r.ref_rises())
        if (t <= ts) t_last = t;
    const double t_miss = t_last + kT;  // the first missing edge
    const double v_before = r.sim().vctrl();
    double v_min = r.sim().vctrl(), v_max = v_min;
    r.sim().stop_ref(1e-6);
    // vctrl finely through the pump's stop, then every 5 ns
    const double t_fine = ts + 40e-9, t_back = ts + 1e-6;
    while (r.now() < t_back) {
        r.run_until(std::min(t_back, r.now() + (r.now() < t_fine ? 0.05e-9 : 5e-9)));
        v_min = std::min(v_min, r.sim().vctrl());
        v_max = std::max(v_max, r.sim().vctrl());
    }
    const double v_back = r.sim().vctrl();
    r.run_for(3e-6);
    std::string miss;
    // cp_en's fall after the missing edge, lock/oe/cp_en all low
    double t_cp = -1, t_low = -1;
    for (const auto& [t, o] : r.changes()) {
        if (t < ts) continue;
        if (t_cp < 0 && !o.cp_en) t_cp = t;
        if (t_low < 0 && !o.lock && !o.oe && !o.cp_en) t_low = t;
    }
    if (t_cp < 0) miss = join(miss, "cp_en never fell");
    else {
        // the unanswered fb edge: fb's first rising edge at the logic past half a period after
        // the last ref edge (at lock it sits on the missing ref edge); it sets dn. Then the fb
        // edges after it up to and including the one at which cp_en fell.
        double t_unans = -1;
        int n_fb = 0;
        for (double t : r.fb_rises()) {
            if (t <= t_last + kT / 2) continue;
            if (t_unans < 0) t_unans = t;
            else if (t <= t_cp) ++n_fb;
        }
        env.log("cp_en low " + fmt("%.1f", (t_cp - t_miss) * 1e9) + " ns after the first missing ref edge, at the " +
                std::to_string(n_fb) + "th fb edge after the unanswered one (" + fmt("%.1f", (t_cp - t_unans) * 1e9) +
                " ns after it)");
        if (t_unans < 0 || n_fb > 5) miss = join(miss, "cp_en fell more than 5 fb edges after the unanswered one");
    }
    if (t_low < 0 || t_low - ts > 100e-9) miss = join(miss, "lock, oe and cp_en not all low within 100 ns");
    else env.log("lock, oe and cp_en low " + fmt("%.1f", (t_low - t_last) * 1e9) + " ns after the last ref edge");
    for (const auto& [t, o] : r.changes())
        if (t > t_low && t < t_back && (o.lock || o.oe || o.cp_en)) {
            miss = join(miss, "lock, oe or cp_en high while ref is stopped");
            break;
        }
    env.log("vctrl " + fmt("%.4f", v_before) + " V before the stop; while ref is away " + fmt("%.4f", v_min) + " .. " +
            fmt("%.4f", v_max) + " V (largest move " + fmt("%.1f", std::max(v_before - v_min, v_max - v_before) * 1e3) +
            " mV); " + fmt("%.4f", v_back) + " V at ref's return (moved " + fmt("%.1f", (v_back - v_before) * 1e3) +
            " mV)");
    if (v_back < p.bias.vlo_v || v_back > p.bias.vhi_v)
        miss = join(miss, "vctrl outside the control window (" + fmt("%.3f", p.bias.vlo_v) + " .. " +
                              fmt("%.3f", p.bias.vhi_v) + " V) at ref's return");
    // after: oe rises once, never without lock; lock regained
    int oe_rises = 0;
    bool oe = true;  // READY at the stop
    for (const auto& [t, o] : r.changes()) {
        if (t < ts) continue;
        if (o.oe && !oe) ++oe_rises;
        oe = o.oe;
    }
    if (oe_rises != 1) miss = join(miss, "oe rose " + std::to_string(oe_rises) + " times after the stop (1 expected)");
    miss = join(miss, r.oe_only_with_lock(ts));
    if (!r.out().lock) miss = join(miss, "no lock 3 us after ref returned");
    else {
        try {
            env.log("relock " + fmt("%.3f", r.lock_time(t_back).lock_s * 1e6) + " us after ref returned");
        } catch (const Error& e) {
            miss = join(miss, e.what());
        }
    }
    return miss;
}

std::string case_fb_jitter(const CaseEnv& env) {
    Run r(env.make, *env.tt);
    r.start(3);
    if (!run_to_ready(r, 4e-6)) return "no READY before the jitter";
    const double tj = r.now();
    r.sim().fb_jitter(50e-12, 20261220);
    r.run_for(1e4 * kT);
    std::string miss = r.lock_held(tj);
    double worst = 0;
    for (const RefSample& s : r.samples())
        if (s.t >= tj && std::isfinite(s.phase_error)) worst = std::max(worst, std::fabs(s.phase_error));
    env.log("10^4 cycles with fb jittered +-50 ps: largest |phase error| " + fmt("%.1f", worst * 1e12) + " ps");
    return miss;
}

std::string case_start_phase(const CaseEnv& env) {
    const CornerParams& p = *env.tt;
    std::string miss;
    double worst = 0;
    for (int k = 0; k < 8; ++k) {
        const std::string tag = "start phase " + std::to_string(k) + "/8 T";
        Run r(env.make, p);
        r.sim().ref_phase_jump(k * kT / 8);
        r.start(3);
        r.run_for(4e-6);
        double lock_s = 0;
        std::string m = cold_start_checks(r, p, tag, env, &lock_s);
        worst = std::max(worst, lock_s);
        const Bands b = acquire_bands(r, r.t0());
        if (b.searched >= 0 && band_holds(p, b.searched, n_of(3) * 300e6) && !b.steps.empty())
            m = join(m, tag + ": stepped away from band " + std::to_string(b.searched) + ", which holds the target");
        miss = join(miss, m);
    }
    env.log("worst lock over the start phases " + fmt("%.3f", worst * 1e6) + " us");
    return miss;
}

std::string case_vwin_offset(const CaseEnv& env) {
    // Both thresholds inwards by the comparators' worst offset: 3 sigma of the input pair's
    // difference, 3 x sqrt(2) x 20 mV / sqrt(4) = 42 mV (spice/vwin.sp: 4-fin input pairs; no
    // mismatch seeds of vwin run yet).
    constexpr double kOffset = 0.042;
    CornerParams q = *env.tt;
    q.bias.vlo_v += kOffset;
    q.bias.vhi_v -= kOffset;
    std::string miss;
    for (int ratio = 0; ratio < 4; ++ratio) {
        const std::string tag = "vlo/vhi inwards 42 mV, N=" + std::to_string(n_of(ratio));
        Run r(env.make, q);
        r.start(ratio);
        r.run_for(4e-6);
        std::string m = cold_start_checks(r, q, tag, env);
        const Bands b = acquire_bands(r, r.t0());
        if (b.steps.size() > 2)
            m = join(m, tag + ": " + std::to_string(b.steps.size()) + " band steps in one acquisition");
        miss = join(miss, m);
    }
    // A target in the gap that the shifted thresholds leave between two neighbouring bands (the
    // oscillator's table scaled to put 4.8 GHz there): one band has vctrl above vhi, the other
    // below vlo, and the reversal rule must stop the hopping and let the loop lock. The pair is
    // the one with the widest gap at the corner (bands 6 and 7 in the hand-made table this case
    // was first made for). Where every pair still overlaps inside the shifted thresholds, the
    // scenario is staged: the faster band of the least-overlapping pair and every band faster than
    // it are scaled up until the pair leaves a gap of kStagedGap (about the gap that ss's measured
    // table leaves, 0.91 % at bands 0 and 1), the other bands kept. Inside vwin's unshifted
    // thresholds (42 mV further out) the pair must still reach the target (checked below), so the
    // staged table leaves a gap only for the shifted comparators, as offsets would.
    constexpr double kStagedGap = 0.01;
    int pair = -1;
    double widest = -1e99;
    for (int b = 0; b + 1 < 16; ++b) {
        const double gap = vco_f(q, b, q.bias.vlo_v) / vco_f(q, b + 1, q.bias.vhi_v) - 1;
        if (gap > widest) {
            widest = gap;
            pair = b;
        }
    }
    CornerParams h = q;
    std::string staged;
    if (!(widest > 0)) {
        const double stretch = (1 + kStagedGap) / (1 + widest);
        for (int b = 0; b <= pair; ++b)
            for (double& x : h.vco.f_hz[b]) x *= stretch;
        staged = "staged: bands 0.." + std::to_string(pair) + " x" + fmt("%.4f", stretch) + " (measured overlap " +
                 fmt("%.2f", -widest * 100) + " %), ";
        widest = vco_f(h, pair, h.bias.vlo_v) / vco_f(h, pair + 1, h.bias.vhi_v) - 1;
    }
    {
        const int fast = pair, slow = pair + 1;
        const double f_top = vco_f(h, slow, h.bias.vhi_v), f_bot = vco_f(h, fast, h.bias.vlo_v);
        const double scale = n_of(3) * h.f_ref_hz / (0.5 * (f_top + f_bot));
        const CornerParams g = scaled_vco(h, scale);
        // the target must stay within reach of one of the pair inside the unshifted thresholds
        const double target = n_of(3) * g.f_ref_hz;
        const CornerParams& p0 = *env.tt;
        CornerParams g0 = g;
        g0.bias.vlo_v = p0.bias.vlo_v;
        g0.bias.vhi_v = p0.bias.vhi_v;
        if (!band_holds(g0, fast, target) && !band_holds(g0, slow, target))
            miss = join(miss, "the gap's target lies out of both bands' reach inside the unshifted thresholds");
        const std::string tag = "target between bands " + std::to_string(fast) + " and " + std::to_string(slow) +
                                " (" + staged + "gap " + fmt("%.2f", widest * 100) + " %, x" + fmt("%.4f", scale) +
                                "), N=16";
        Run r(env.make, g);
        r.start(3);
        r.run_for(4e-6);
        std::string m = cold_start_checks(r, g, tag, env);
        const Bands b = acquire_bands(r, r.t0());
        std::string steps;
        for (int x : b.steps) steps += " " + std::to_string(x);
        env.log(tag + ": ACQUIRE began at band " + std::to_string(b.searched) + ", steps to:" +
                (steps.empty() ? " none" : steps) + "; vctrl " + fmt("%.3f", r.samples().back().vctrl) +
                " V at the end (thresholds " + fmt("%.3f", g.bias.vlo_v) + ", " + fmt("%.3f", g.bias.vhi_v) + " V)");
        if (b.steps.size() > 2) m = join(m, tag + ": " + std::to_string(b.steps.size()) + " band steps");
        miss = join(miss, m);
    }
    return miss;
}

std::string case_trim_chop(const CaseEnv& env) {
    // R8: a detector offset of 2.9 % of a period (the worst seed of an 8-fin comparator), an
    // untrimmed duty of 53 %, 0.25 % a code: the flip codes of the two chop phases lie apart and
    // the midpoint lands on the code nearest 50 %.
    DutyStandIn d;
    d.duty_mid = 0.53;
    d.step = 0.0025;
    d.offset = 0.029;
    Run r(env.make, *env.tt, d);
    r.start(3);
    if (!run_to_ready(r, 4e-6)) return "no READY (duty search not done)";
    const int trim = r.out().trim;
    r.soc().addr = 0x8;
    r.apply_soc();
    r.run_for(3 * kT);
    const int flip0 = r.out().rdata;
    r.soc().addr = 0x9;
    r.apply_soc();
    r.run_for(3 * kT);
    const int flip1 = r.out().rdata;
    r.soc().addr = kStatus;
    r.apply_soc();
    const double duty = d.duty(trim);
    env.log("flip codes " + std::to_string(flip0) + " and " + std::to_string(flip1) + ", trim " + std::to_string(trim) +
            ", duty " + fmt("%.3f", duty * 100) + " %");
    std::string miss;
    if (std::fabs(duty - 0.5) > 1.5 * d.step)
        miss = join(miss, "trimmed duty " + fmt("%.3f", duty * 100) + " %, more than 1.5 codes from 50 %");
    if (std::abs(flip0 - flip1) < 2 * d.offset / d.step - 3)
        miss = join(miss, "the flip codes of the two chop phases lie closer than the offset gives");
    return miss;
}

// R2: a stored first band (register BAND, bit 7) two codes off the band that the search finds,
// above and below, at every ratio. The logic checks a stored band by one count before it trusts
// it (a ratio change's prediction is checked the same way): SEARCH begins at the stored band and
// counts there; then it counts at the end band farther from it (band 0 when the stored band is
// BAND_MID = 7 or above, else band 15), a measurement of the band bank's d0 and not a choice;
// then the check's +-1 step or, beyond one band, the search from its count, which never takes the
// band further from the searched band than the stored one; every ACQUIRE step moves toward the
// searched band, and the loop locks within one band of it.
std::string case_wrong_band(const CaseEnv& env) {
    const CornerParams& p = *env.tt;
    std::string miss;
    for (int ratio = 0; ratio < 4; ++ratio) {
        // the band that the search finds
        Run ref_run(env.make, p);
        ref_run.start(ratio);
        if (!run_to_ready(ref_run, 4e-6)) {
            miss = join(miss, "N=" + std::to_string(n_of(ratio)) + ": no READY from the search");
            continue;
        }
        const int good = ref_run.out().band;
        for (int off : {-2, 2}) {
            const int first = std::clamp(good + off, 0, 15);
            if (first == good) continue;
            const std::string tag = "N=" + std::to_string(n_of(ratio)) + " first band " + std::to_string(first) +
                                    " (search: " + std::to_string(good) + ")";
            Run r(env.make, p);
            r.start(ratio, [first](Run& x) { x.write_reg(0x5, static_cast<std::uint8_t>(0x80 | first)); });
            r.run_for(4e-6);
            std::string m = cold_start_checks(r, p, tag, env);
            // the band in use through SEARCH (state 2): it begins at the stored band, and no load
            // takes it further from the searched band than the stored band was (the check's +-1
            // and the search from its count are the count's own choices, as at a cold start)
            int search_first = -1, at = -1, loads = 0;
            const int end_band = first >= 7 ? 0 : 15;
            std::string path;
            for (const RefSample& s : r.samples()) {
                if (s.t < r.t0() || (s.out.rdata & 0x0F) != 2) continue;
                if (search_first < 0) {
                    search_first = at = s.out.band;
                    path = std::to_string(at);
                } else if (s.out.band != at) {
                    at = s.out.band;
                    path += " " + std::to_string(at);
                    if (++loads == 1) {  // the end count
                        path += "(end count)";
                        if (at != end_band)
                            m = join(m, tag + ": SEARCH's second band " + std::to_string(at) + ", not the end band " +
                                            std::to_string(end_band));
                        continue;
                    }
                    if (std::abs(at - good) > std::abs(first - good))
                        m = join(m, tag + ": the check moved to band " + std::to_string(at) + ", further from " +
                                        std::to_string(good) + " than the stored band");
                }
            }
            if (search_first != first)
                m = join(m, tag + ": SEARCH began at band " + std::to_string(search_first) + ", not the stored one");
            // every step in ACQUIRE moves toward the searched band
            const Bands b = acquire_bands(r, r.t0());
            at = b.searched;
            for (int s : b.steps) {
                if (std::abs(s - good) >= std::abs(at - good)) {
                    m = join(m, tag + ": stepped from band " + std::to_string(at) + " to " + std::to_string(s) +
                                    ", away from " + std::to_string(good) + " (" + std::to_string(b.steps.size()) +
                                    " steps in all)");
                    break;
                }
                at = s;
                path += " " + std::to_string(s);
            }
            env.log(tag + ": bands in SEARCH and ACQUIRE: " + path + " (ACQUIRE began at " +
                    std::to_string(b.searched) + "); end band " + std::to_string(r.out().band));
            if (std::abs(r.out().band - good) > 1)
                m = join(m, tag + ": ended at band " + std::to_string(r.out().band));
            miss = join(miss, m);
        }
    }
    return miss;
}

std::string case_band_edges(const CaseEnv& env) {
    // R2: the target (4.8 GHz, N = 16) 5 mV inside each end of each band's control window, the
    // oscillator's table scaled to put it there: the search and ACQUIRE find a band that holds it
    std::string miss;
    const CornerParams& p = *env.tt;
    const double target = n_of(3) * p.f_ref_hz;
    int runs = 0;
    for (int band = 0; band < 16; ++band) {
        for (int end = 0; end < 2; ++end) {
            const double v = end == 0 ? p.bias.vlo_v + 0.005 : p.bias.vhi_v - 0.005;
            const double scale = target / vco_f(p, band, v);
            const CornerParams q = scaled_vco(p, scale);
            const std::string tag = "band " + std::to_string(band) + (end == 0 ? " low" : " high") + " end (x" +
                                    fmt("%.3f", scale) + ")";
            Run r(env.make, q);
            r.start(3);
            r.run_for(4e-6);
            ++runs;
            std::string m = cold_start_checks(r, q, tag, env);
            const double vend = r.samples().empty() ? -1 : r.samples().back().vctrl;
            if (vend < p.bias.vlo_v - 0.01 || vend > p.bias.vhi_v + 0.01)
                m = join(m, tag + ": vctrl " + fmt("%.3f", vend) + " V at the end, outside the window");
            miss = join(miss, m);
        }
    }
    env.log(std::to_string(runs) + " cold starts with the target at a band's edge");
    return miss;
}

// A loss that must drop lock and regain it: `disturb` acts on the locked loop.
// With f_step > 0 (a reference frequency step to f_step x N f_ref), the band must step when the
// band at lock can't hold the new target inside the control window, and lock returns either way.
std::string loss_and_relock(const CaseEnv& env, const std::function<void(Run&)>& disturb, double t_run,
                            double f_step = 0) {
    Run r(env.make, *env.tt);
    r.start(3);
    if (!run_to_ready(r, 4e-6)) return "no READY before the disturbance";
    const int band0 = r.out().band;
    const double td = r.now();
    disturb(r);
    r.run_for(t_run);
    std::string miss;
    double t_drop = -1;
    for (const auto& [t, o] : r.changes())
        if (t >= td && !o.lock) {
            t_drop = t;
            break;
        }
    if (t_drop < 0) return "lock never dropped";
    env.log("lock dropped " + fmt("%.1f", (t_drop - td) * 1e9) + " ns after the disturbance");
    miss = join(miss, r.oe_only_with_lock(td));
    miss = join(miss, r.never("cal_fail", &CtrlOutputs::cal_fail, td));
    if (f_step > 0) {
        const double f_target = f_step * n_of(3) * env.tt->f_ref_hz;
        if (!band_holds(*env.tt, band0, f_target)) {
            if (r.out().band == band0) miss = join(miss, "the band did not step");
        } else {
            env.log("band " + std::to_string(band0) + " holds " + fmt("%.4f", f_target * 1e-9) +
                    " GHz inside the control window: no step needed");
        }
    }
    if (!r.out().lock) miss = join(miss, "lock not regained");
    else {
        try {
            env.log("lock regained " + fmt("%.3f", r.lock_time(td).lock_s * 1e6) + " us after the disturbance, band " +
                    std::to_string(band0) + " -> " + std::to_string(r.out().band));
        } catch (const Error& e) {
            miss = join(miss, e.what());
        }
    }
    return miss;
}

// The frequency range that the oscillator reaches at these parameters once its bias has settled:
// every band over its whole table (the table spans the control window, 0.2 V to vdd - 0.2 V).
std::pair<double, double> vco_reach(const CornerParams& p) {
    double lo = 1e99, hi = -1e99;
    for (const auto& f : p.vco.f_hz)
        for (double x : f) {
            lo = std::min(lo, x);
            hi = std::max(hi, x);
        }
    if (!(lo > 0) || !(hi >= lo)) throw Error("the oscillator's table of the parameters is empty or not positive");
    return {lo, hi};
}

// A reference frequency step of +10 % at lock, N = 16. Where the stepped target lies inside the
// oscillator's reach (vco_reach), lock must return, and the band must step where the band at lock
// can't hold the target inside the control window (the search now ends at the nearest band, which
// at ff, band 1, holds 5.28 GHz with vctrl inside the window; at tt band 1 does not, and steps to
// 0). Where it lies beyond it (the
// specification's range ends at 4.8 GHz, and a corner's oscillator may stop short of 5.28 GHz), no
// band can hold it: lock drops, the band steps to the end band toward the target, and ACQUIRE's
// time limit raises cal_fail within 10 us, after which lock and oe stay low. A lock flag may come
// and go before that: a target beyond reach by less than the lock flag's resolution in W_LOCK = 16
// cycles (2 tau / (16 T), about 0.5 %) passes the flag's checks while the slipping phase crosses
// zero, and the loss of lock drops it again (such a lock, shorter than LOCK_HELD, does not restart
// ACQUIRE's time; docs/notes/logic-acquire-time-short-locks.md).
std::string case_freq_step(const CaseEnv& env) {
    constexpr double kStep = 1.10;
    const CornerParams& p = *env.tt;
    const double f_target = n_of(3) * p.f_ref_hz * kStep;
    const auto [f_min, f_max] = vco_reach(p);
    const bool inside = f_target >= f_min && f_target <= f_max;
    env.log("target after the step " + fmt("%.4f", f_target * 1e-9) + " GHz; the oscillator's settled reach " +
            fmt("%.4f", f_min * 1e-9) + " .. " + fmt("%.4f", f_max * 1e-9) + " GHz: " +
            (inside ? "inside (lock must return)" : "beyond (cal_fail, then no lock)"));
    const auto disturb = [](Run& r) { r.sim().ref_period(kT / kStep); };
    if (inside) return loss_and_relock(env, disturb, 5e-6, kStep);
    Run r(env.make, p);
    r.start(3);
    if (!run_to_ready(r, 4e-6)) return "no READY before the step";
    const double td = r.now();
    disturb(r);
    r.run_for(10e-6);
    double t_drop = -1, t_fail = -1;
    int flags = 0;
    bool lock = true;
    for (const auto& [t, o] : r.changes()) {
        if (t < td) continue;
        if (t_drop < 0 && !o.lock) t_drop = t;
        if (t_fail < 0 && o.cal_fail) t_fail = t;
        if (o.lock && !lock) ++flags;
        lock = o.lock;
    }
    // the sequencer's states after the step, for the log (STATUS through rdata)
    std::string states;
    int prev = -1;
    for (const RefSample& s : r.samples()) {
        if (s.t < td || (s.out.rdata & 0x0F) == prev) continue;
        prev = s.out.rdata & 0x0F;
        states += " " + std::to_string(prev) + " at " + fmt("%.0f", (s.t - td) * 1e9) + " ns (band " +
                  std::to_string(s.out.band) + ")";
    }
    env.log("states after the step:" + states);
    if (t_drop < 0) return "lock never dropped";
    env.log("lock dropped " + fmt("%.1f", (t_drop - td) * 1e9) + " ns after the step; " + std::to_string(flags) +
            " lock flags after it");
    std::string miss = r.oe_only_with_lock(td);
    const int end_band = f_target > f_max ? 0 : 15;
    if (r.out().band != end_band)
        miss = join(miss, "ended at band " + std::to_string(r.out().band) + ", not the end band " +
                              std::to_string(end_band) + " toward the target");
    if (t_fail < 0) miss = join(miss, "cal_fail not raised within 10 us of the step");
    else {
        env.log("cal_fail " + fmt("%.3f", (t_fail - td) * 1e6) + " us after the step, band " +
                std::to_string(r.out().band));
        miss = join(miss, r.never("lock", &CtrlOutputs::lock, t_fail));
        miss = join(miss, r.never("oe", &CtrlOutputs::oe, t_fail));
    }
    return miss;
}

std::string case_register_icp(const CaseEnv& env) {
    Run r(env.make, *env.tt);
    r.start(3);
    if (!run_to_ready(r, 4e-6)) return "no READY before the write";
    std::string miss;
    const int before = r.out().icp;
    const int code = before == 6 ? 7 : 6;
    r.write_reg(0x2, static_cast<std::uint8_t>(code));  // ICP12
    r.soc().addr = 0x2;
    r.apply_soc();
    r.run_for(3 * kT);
    if (r.out().rdata != code) miss = join(miss, "ICP12 reads " + std::to_string(r.out().rdata));
    if (r.out().icp != before) miss = join(miss, "the pump code in use changed with N=16 in use");
    r.soc().addr = kStatus;
    r.soc().ratio = 1;
    const double tc = r.now();
    r.apply_soc();
    r.run_for(3e-6);
    for (const RefSample& s : r.samples())
        if (s.t > tc && s.out.div_sel == 1 && s.out.icp != code) {
            miss = join(miss, "pump code " + std::to_string(s.out.icp) + " at N=12, written " + std::to_string(code));
            break;
        }
    if (!r.out().lock) miss = join(miss, "no relock at N=12 with the written code");
    else env.log("relock at N=12 with pump code " + std::to_string(r.out().icp) + ": " +
                 fmt("%.3f", r.lock_time(tc).lock_s * 1e6) + " us");
    return miss;
}

}  // namespace

// ---- Run -----------------------------------------------------------------------------------

Run::Run(const LoopFactory& make, const CornerParams& p, const DutyStandIn& duty) : icp_code_(p.icp_code) {
    sim_ = make(p, ctrl_);
    if (!sim_) throw Error("the loop factory made no loop");
    sim_->set_duty(duty);
    sim_->on_ref = [this](const RefSample& s) { samples_.push_back(s); };
    sim_->on_change = [this](double t, const CtrlOutputs& o) { changes_.emplace_back(t, o); };
    ctrl_.on_ref_rise = [this] { ref_rises_.push_back(sim_->now()); };
    ctrl_.on_fb_rise = [this] { fb_rises_.push_back(sim_->now()); };
}

void Run::start(int ratio, const std::function<void(Run&)>& before_en) {
    sim_->set_reset(true);
    soc_ = SocInputs{};
    soc_.ratio = static_cast<std::uint8_t>(ratio);
    apply_soc();
    sim_->run_until(sim_->now() + 20e-9);
    sim_->set_reset(false);
    t0_ = sim_->now();
    sim_->run_until(sim_->now() + 4 * kT);  // the reset's release passes its synchroniser
    // the pump codes of the corner's loop design, as the SoC would program them
    for (int k = 0; k < 4; ++k)
        if (icp_code_[k] > 0) write_reg(static_cast<std::uint8_t>(1 + k), static_cast<std::uint8_t>(icp_code_[k]));
    if (before_en) before_en(*this);
    soc_.en = true;
    apply_soc();
}

void Run::apply_soc() {
    ctrl_.set_soc(soc_);
    sim_->set_soc(soc_);
}

void Run::write_reg(std::uint8_t addr, std::uint8_t value) {
    soc_.we = true;
    soc_.addr = addr;
    soc_.wdata = value;
    apply_soc();
    sim_->run_until(sim_->now() + 2 * kT);
    soc_.we = false;
    soc_.addr = kStatus;
    apply_soc();
    sim_->run_until(sim_->now() + kT);
}

int Run::read_reg(std::uint8_t addr) {
    soc_.addr = addr;
    apply_soc();
    sim_->run_until(sim_->now() + 3 * kT);
    const int v = ctrl_.outputs().rdata;
    soc_.addr = kStatus;
    apply_soc();
    sim_->run_until(sim_->now() + 2 * kT);
    return v;
}

std::vector<meas::FlagEvent> Run::lock_events(double from) const {
    std::vector<meas::FlagEvent> ev;
    bool lock = false;
    for (const auto& [t, o] : changes_) {
        if (t < from) {
            lock = o.lock;
            continue;
        }
        if (ev.empty() && lock) ev.push_back({from, true});
        if (o.lock != lock) ev.push_back({t, o.lock});
        lock = o.lock;
    }
    if (ev.empty() && lock) ev.push_back({from, true});
    return ev;
}

meas::LockTiming Run::lock_time(double from, double tol) const {
    meas::Vec t, pe;
    for (const RefSample& s : samples_)
        if (s.t >= from && std::isfinite(s.phase_error)) {
            t.push_back(s.t);
            pe.push_back(s.phase_error);
        }
    return meas::lock_timing(from, lock_events(from), t, pe, tol);
}

int Run::state_at(double t) const {
    for (const RefSample& s : samples_)
        if (s.t >= t) return s.out.rdata & 0x0F;
    return -1;
}

std::string Run::oe_only_with_lock(double from) const {
    double t_rise = -1;
    bool oe = false;
    for (const auto& [t, o] : changes_) {
        if (t < from) {
            oe = o.oe;
            continue;
        }
        if (o.oe && !o.lock) return "oe high without lock at " + fmt("%.1f", (t - from) * 1e9) + " ns";
        if (o.oe && !oe) t_rise = t;
        if (!o.oe && oe && t_rise >= 0 && t - t_rise < kT)
            return "an oe pulse of " + fmt("%.1f", (t - t_rise) * 1e12) + " ps";
        oe = o.oe;
    }
    return "";
}

std::string Run::never(const char* what, bool CtrlOutputs::*flag, double from) const {
    bool high = false;
    for (const auto& [t, o] : changes_) {
        if (t < from) {
            high = o.*flag;
            continue;
        }
        if (high) break;
        if (o.*flag) return std::string(what) + " at " + fmt("%.1f", (t - from) * 1e9) + " ns";
    }
    return high ? std::string(what) + " already high when the check began" : "";
}

std::string Run::lock_held(double from) const {
    bool lock = false;  // before any change the outputs are the reset's: lock low
    for (const auto& [t, o] : changes_) {
        if (t < from) {
            lock = o.lock;
            continue;
        }
        if (!o.lock) return "lock fell at " + fmt("%.1f", (t - from) * 1e9) + " ns";
    }
    return lock ? "" : "lock was low when the check began";
}

// ---- the case list -------------------------------------------------------------------------

std::vector<Case> logic_cases() {
    return {
        {"cold_start_tt", "cold start at the typical corner's parameters, every ratio",
         [](const CaseEnv& e) { return cold_start(e, e.tt, "tt"); }},
        {"cold_start_ss", "cold start at the slow corner's parameters, every ratio",
         [](const CaseEnv& e) { return cold_start(e, e.ss, "ss"); }},
        {"cold_start_ff", "cold start at the fast corner's parameters, every ratio",
         [](const CaseEnv& e) { return cold_start(e, e.ff, "ff"); }},
        {"ratio_changes", "the twelve changes between the four ratios in one chain: each predicted, relocks, no fallback",
         case_ratio_changes},
        {"ratio_first_change",
         "each of the twelve changes as the first after a cold start: predicted from the cold search, no fallback",
         case_ratio_first_change},
        {"cal_fail", "calibration that can't succeed: cal_fail, no lock claimed", case_cal_fail},
        {"ref_lost", "reference stopped 1 us: the pump stops within 5 fb cycles, vctrl in the window at the return, lock regained, no glitch on oe (R5)",
         case_ref_lost},
        {"fb_jitter", "fb jittered +-50 ps around coincidence for 10^4 cycles: no false loss of lock (R3)",
         case_fb_jitter},
        {"start_phase", "starting phase swept over a reference period: lock, no step away from a good band (C3)",
         case_start_phase},
        {"vwin_offset", "vwin thresholds shifted inwards by their worst offset: lock, no hopping (C4)",
         case_vwin_offset},
        {"trim_chop", "duty trim in both chop phases with a detector offset (R8)", case_trim_chop},
        {"band_edges", "the target 5 mV inside either end of each band's window: lock inside the window (R2)",
         case_band_edges},
        {"wrong_band", "a stored first band two off: its check and ACQUIRE move toward the right one, lock (R2)",
         case_wrong_band},
        {"phase_jump", "a reference phase jump of T/4 drops lock and regains it",
         [](const CaseEnv& e) {
             return loss_and_relock(e, [](Run& r) { r.sim().ref_phase_jump(kT / 4); }, 3e-6);
         }},
        {"freq_step",
         "a reference frequency step of +10 %: lock drops; inside the oscillator's reach lock returns, the band "
         "stepping where the band at lock can't hold the new target; beyond it cal_fail, then no lock",
         case_freq_step},
        {"register_icp", "a pump code written for N=12 is used after the change to N=12", case_register_icp},
    };
}

}  // namespace rannoch::logicbench
