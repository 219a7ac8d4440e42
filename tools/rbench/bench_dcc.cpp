// dcc: the output's duty cycle at 4.8 GHz before and after trim, with mismatch (rows duty_trimmed,
// duty_untrimmed). Deck benches/dcc.sp: bias, vco, div2 (the vco's other load), outbuf driving
// 20 fF and the crossing wire, dutydet; all transistors. The trim code comes from the logic's own
// search: rtl/rannoch_trim.sv, Verilated (mk/trim.mk) and stepped here edge by edge; the deck runs
// in ngspice's shared library (dcc_spice.hpp), halted where the bench drives the logic's pins.
//
// What runs on transistors and what does not (the budget, 8 minutes a corner on one thread, holds
// about two of the detector's decisions per seed; the deck costs 5-7 s of wall time per ns):
//   1. Preset, seed 0 (transistors): the band and control voltage that give 4.8 GHz, from short
//      runs at a fixed control voltage (band by band from a middle code, then the gain).
//   2. Calibration, seed 0 (transistors): clk_out's crossing duty at trim codes 32, 0, 63, and in
//      two decision cycles of the detector (chop 0) at codes 20 and 44; from those two, the
//      integrator's gain g (mV of A - B per % of duty).
//   3. Each seed 1..10 (transistors, every device with the seed's threshold offset): the
//      untrimmed duty (code 32); the detector's first decision of each chop phase (code 32, chop
//      0, then chop 1), each a whole reference cycle driven by the logic's dclk, trim and chop, with
//      the integrator's output A - B at the window's close; after the search, the trimmed duty at
//      the logic's final code.
//   4. The search (the Verilated logic): its 12 decisions. Decisions 1 and 7 (code 32, first of
//      each chop phase) are the transistor decisions of step 3. The other 10 are NOT simulated:
//      they come from the detector's integrator as measured in step 3 in that chop phase, moved by
//      g times the duty change from code 32 to the decided code (the seed's duty at 32 plus the
//      calibration's duty curve), against a comparator offset placed where both transistor
//      decisions at code 32 put it (nearest to zero). That offset enters both chop phases alike,
//      so it moves the two flip codes apart and leaves their midpoint, the trimmed code, where it is.
// Printed per seed (in this order): duty_untrimmed_pct, duty_trimmed_pct (transistors), flip0,
// flip1, trim_code (the logic's), detector_offset_pct (half the chop-0 minus chop-1 threshold, from
// the flip codes on the duty curve), detector_centre_pct (the threshold chopping leaves),
// decisions_transistor (2), decisions_from_integrator (10), integrator_mv_chop0/1,
// model_duty_error_pct (the duty curve's prediction at the final code less the measured duty);
// then the corner's figures: band, vctrl_v, fout_ghz, integrator_gain_mv_per_pct, the calibration
// duties, and the wall times. A duty curve that is not monotone at the measured codes, two
// transistor decisions that no single comparator offset explains, or any failed run is an error.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "dcc_spice.hpp"
#include "dcc_trim.hpp"
#include "driver.hpp"
#include "rannoch/duty_trim.hpp"
#include "rannoch/meas.hpp"

namespace {

using rannoch::bench::Context;
using rannoch::bench::SharedSpice;
using rannoch::bench::TrimLogic;
using rannoch::bench::Vars;
using rannoch::meas::Error;
using rannoch::meas::Slope;
using rannoch::meas::Vec;
namespace meas = rannoch::meas;

constexpr double kTref = 1.0 / 300e6;  // the reference period: the logic's cycle
constexpr double kFout = 4.8e9;
constexpr int kSeeds = 5;             // seeds 1..10
constexpr double kTstep = 1e-12;
constexpr double kTmax = 3e-12;        // about 70 points a 4.8 GHz cycle
constexpr double kTstop = 80e-9;       // never reached: runs halt earlier
constexpr double kEdge = 20e-12;       // the logic's pins: 20 ps edges through 1 kohm
constexpr double kTcq = 20e-12;        // the logic's outputs change this long after its clock edge
constexpr double kSettle = 0.5e-9;     // start: the ring and the output gate settle
constexpr double kMeasure = 0.45e-9;   // a duty measurement: two cycles and more
constexpr double kCodeSettle = 0.15e-9;// after a code change, before measuring
constexpr int kFirstBand = 6;
constexpr double kBandStep = 1.075;    // the band bank's near-geometric step

std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

const char* kTrimSrc[6] = {"x_trim0", "x_trim1", "x_trim2", "x_trim3", "x_trim4", "x_trim5"};

// One load of the deck in the session, and the logic pins' state.
class Deck {
public:
    Deck(const Context& cx, SharedSpice& s, int band, double vctrl, const std::string& tag)
        : cx_(cx), s_(s), vdd_(cx.vdd()), tag_(tag) {
        Vars v;
        for (int b = 0; b < 4; ++b) v["band" + std::to_string(b)] = (band >> b) & 1 ? "{vdd}" : "0";
        v["vctrl"] = num(vctrl);
        v["save"] = "v(clk_out) v(dec) v(dclk) v(chop) v(ckp) v(xdd.a) v(xdd.b) v(xdd.w)";
        v["ic"] = "";
        path_ = cx.render("dcc", v, tag + ".run.sp");
        s_.load(path_, cx.dir() + "/" + tag + ".log");
        s_.command("save " + v["save"]);  // the deck's .save does not reach a tran given as a command
        set_code(32, -1);
        pin("x_chop", false, -1);
        pin("x_oe", true, -1);
        pin("x_dclk", false, -1);
    }
    const std::string& path() const { return path_; }

    // t < 0: the value from the start (the operating point on)
    void pin(const char* src, bool high, double t) {
        if (t < 0) s_.initial(src, high ? vdd_ : 0.0);
        else s_.set(src, t, high ? vdd_ : 0.0, kEdge);
    }
    void set_code(int code, double t) {
        for (int b = 0; b < 6; ++b) pin(kTrimSrc[b], (code >> b) & 1, t);
    }
    double run(double t) { return now_ = s_.run_until(t, kTstep, kTstop, kTmax); }
    double now() const { return now_; }

    // clk_out's crossing duty over [t0, t1] from the live vectors
    double duty(double t0, double t1) const {
        return meas::crossing_duty(s_.vec("time"), s_.vec("v(clk_out)"), vdd_ / 2, 0.1 * vdd_, t0, t1).pct;
    }

    struct Window {
        double t_edge = 0;   // the reference edge that starts the cycle
        double t_read = 0;   // the next edge, where the logic reads dec
        bool dec = false;
        double duty = 0;     // clk_out's crossing duty inside the window
        double ab_mv = 0;    // A - B at the window's close
        int code = 0;
        bool chop = false;
    };
    // One reference cycle of the detector, as the logic drives it: at the edge, trim and chop take
    // their values and dclk rises; dclk falls half a period later; the logic reads dec at the
    // next edge.
    Window decide(int code, bool chop) {
        Window w;
        w.code = code;
        w.chop = chop;
        w.t_edge = now_ + 10e-12;
        set_code(code, w.t_edge + kTcq);
        pin("x_chop", chop, w.t_edge + kTcq);
        pin("x_dclk", true, w.t_edge + kTcq);
        pin("x_dclk", false, w.t_edge + kTcq + kTref / 2);
        w.t_read = w.t_edge + kTref;
        run(w.t_read);
        try {
            measure(s_.vec("time"), s_.vec("v(dec)"), s_.vec("v(xdd.w)"), s_.vec("v(xdd.a)"), s_.vec("v(xdd.b)"),
                    s_.vec("v(clk_out)"), w);
        } catch (const Error&) {
            s_.write_raw(cx_.dir() + "/" + tag_ + "_failed.raw");  // kept for the diagnosis
            throw;
        }
        return w;
    }
    // The window's figures from a set of vectors (the live ones, or the raw file's)
    void measure(const Vec& t, const Vec& dec, const Vec& wv, const Vec& a, const Vec& b, const Vec& clk, Window& w) const {
        w.dec = meas::value_at(t, dec, w.t_read - 2e-12) > vdd_ / 2;
        const Vec up = meas::edge_times(t, wv, Slope::Rising, vdd_ / 2, 0.1 * vdd_, w.t_edge);
        const Vec dn = meas::edge_times(t, wv, Slope::Falling, vdd_ / 2, 0.1 * vdd_, w.t_edge);
        if (up.empty() || dn.empty() || dn[0] < up[0] || dn[0] > w.t_read)
            throw Error("dcc: the detector's window did not open and close within the reference cycle at " +
                        num(w.t_edge) + " s");
        w.ab_mv = 1e3 * (meas::value_at(t, a, dn[0]) - meas::value_at(t, b, dn[0]));
        w.duty = meas::crossing_duty(t, clk, vdd_ / 2, 0.1 * vdd_, up[0], dn[0]).pct;
    }
    double vdd() const { return vdd_; }

private:
    const Context& cx_;
    SharedSpice& s_;
    double vdd_;
    std::string tag_;
    double now_ = 0;
    std::string path_;
};

// The oscillator's frequency at a fixed control voltage (seed 0)
double probe_freq(const Context& cx, SharedSpice& s, int band, double vctrl, int idx, double& seconds) {
    const auto t0 = std::chrono::steady_clock::now();
    Deck d(cx, s, band, vctrl, "dcc_probe" + std::to_string(idx));
    d.run(1.1e-9);
    Vec ck = meas::edge_times(s.vec("time"), s.vec("v(ckp)"), Slope::Rising, cx.vdd() / 2, 0.1 * cx.vdd(), 0.35e-9);
    s.save_log(cx.dir() + "/dcc_probe" + std::to_string(idx) + ".log");
    seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    const double f = 1.0 / meas::periods(ck).mean;
    std::fprintf(stderr, "rbench dcc: probe %d: band %d, vctrl %.4f V: %.4f GHz\n", idx, band, vctrl, f * 1e-9);
    return f;
}

// Piecewise-linear duty curve through measured codes
struct Curve {
    std::map<int, double> pts;
    double at(int code) const {
        if (pts.size() < 2) throw Error("dcc: the duty curve has fewer than two codes");
        auto hi = pts.lower_bound(code);
        if (hi != pts.end() && hi->first == code) return hi->second;
        if (hi == pts.begin()) hi = std::next(hi);
        if (hi == pts.end()) hi = std::prev(hi);
        auto lo = std::prev(hi);
        return lo->second + (hi->second - lo->second) * (code - lo->first) / double(hi->first - lo->first);
    }
    void check_monotone() const {
        double prev = -1e9;
        for (auto& [c, d] : pts) {
            if (!(d > prev)) throw Error("dcc: the duty curve is not monotone at code " + std::to_string(c));
            prev = d;
        }
    }
};

// The comparator offset that both transistor decisions at code 32 allow, nearest to zero.
// Decision q = (A - B > offset): q says offset < r, not q says offset >= r.
double comparator_offset(double r0, bool q0, double r1, bool q1) {
    double lo = -1e9, hi = 1e9;
    for (auto [r, q] : {std::pair<double, bool>{r0, q0}, {r1, q1}}) {
        if (q) hi = std::min(hi, r);
        else lo = std::max(lo, r);
    }
    if (!(lo < hi))
        throw Error("dcc: the two transistor decisions at code 32 (A - B = " + num(r0) + " mV -> " + (q0 ? "1" : "0") +
                    ", " + num(r1) + " mV -> " + (q1 ? "1" : "0") + ") fit no single comparator offset");
    const double margin = 0.05;  // mV
    if (0 > lo && 0 < hi) return 0.0;
    return 0 <= lo ? lo + std::min(margin, (hi - lo) / 2) : hi - std::min(margin, (hi - lo) / 2);
}

struct SearchResult {
    int flip0 = 0, flip1 = 0, trim = 32;
    int transistor = 0, model = 0;
};

// The logic's search, stepped edge by edge: decision (code, chop) from `tdec` when it holds one
// (a transistor decision), else from the integrator model.
SearchResult run_search(const std::map<std::pair<int, bool>, bool>& tdec, double r0, double r1, double g, double d32,
                        const Curve& dhat, double offset) {
    TrimLogic logic;
    SearchResult res;
    bool pending = false, pdec = false;
    for (int cyc = 0; cyc < 40; ++cyc) {
        logic.rise(cyc == 0, pending ? pdec : false);
        const auto p = logic.pins();
        if (p.done) {
            res.flip0 = p.flip0;
            res.flip1 = p.flip1;
            res.trim = p.trim;
            return res;
        }
        pending = false;
        if (p.dclk) {
            pending = true;
            auto it = tdec.find({p.trim, p.chop});
            if (it != tdec.end()) {
                pdec = it->second;
                ++res.transistor;
            } else {
                const double ab = p.chop ? r1 - g * (dhat.at(p.trim) - d32) : r0 + g * (dhat.at(p.trim) - d32);
                const bool q = ab > offset;
                pdec = p.chop ? !q : q;
                ++res.model;
            }
        }
        logic.fall();
    }
    throw Error("dcc: the logic's search did not finish in 40 reference cycles");
}

void bench_dcc(Context& cx) {
    const double vdd = cx.vdd();
    const auto t_bench = std::chrono::steady_clock::now();
    SharedSpice s;

    // 1. preset: band and control voltage for 4.8 GHz (seed 0)
    const double vlo = 0.25, vhi = vdd - 0.25, v0 = vdd / 2;
    double probe_s = 0;
    int np = 0;
    int band = kFirstBand;
    double f = probe_freq(cx, s, band, v0, np++, probe_s);
    for (int iter = 0; iter < 4; ++iter) {
        const int step = static_cast<int>(std::lround(std::log(f / kFout) / std::log(kBandStep)));
        const int nb = std::min(15, std::max(0, band + step));
        if (nb == band) break;
        band = nb;
        f = probe_freq(cx, s, band, v0, np++, probe_s);
    }
    double kvco = 0, vstar = 0;
    for (int iter = 0; iter < 3; ++iter) {
        const double vb = v0 + 0.05;
        const double fb = probe_freq(cx, s, band, vb, np++, probe_s);
        kvco = (fb - f) / (vb - v0);
        if (!(kvco > 0)) throw Error("dcc: the oscillator's gain is not positive (" + num(kvco) + " Hz/V)");
        vstar = vb + (kFout - fb) / kvco;
        if (vstar >= vlo && vstar <= vhi) break;
        band += vstar > vhi ? -1 : 1;
        if (band < 0 || band > 15) throw Error("dcc: no band reaches 4.8 GHz inside the control window");
        f = probe_freq(cx, s, band, v0, np++, probe_s);
    }
    if (vstar < vlo || vstar > vhi) throw Error("dcc: the control voltage " + num(vstar) + " V is outside the window");

    // 2. calibration (seed 0): duty curve and integrator gain
    const auto t_cal = std::chrono::steady_clock::now();
    Curve curve;
    double gain = 0, fout = 0;
    {
        Deck d(cx, s, band, vstar, "dcc_cal");
        double t = d.run(kSettle + kMeasure);
        curve.pts[32] = d.duty(kSettle, t);
        for (int code : {0, 63}) {
            d.set_code(code, t + kTcq);
            const double t1 = d.run(t + kCodeSettle + kMeasure);
            curve.pts[code] = d.duty(t + kCodeSettle, t1);
            t = t1;
        }
        const Deck::Window w20 = d.decide(20, false);
        const Deck::Window w44 = d.decide(44, false);
        curve.pts[20] = w20.duty;
        curve.pts[44] = w44.duty;
        curve.check_monotone();
        gain = (w44.ab_mv - w20.ab_mv) / (w44.duty - w20.duty);
        if (!(gain > 0)) throw Error("dcc: the integrator's gain is not positive (" + num(gain) + " mV per %)");
        Vec ck = meas::edge_times(s.vec("time"), s.vec("v(ckp)"), Slope::Rising, vdd / 2, 0.1 * vdd, kSettle);
        fout = 1.0 / meas::periods(ck).mean;
        s.write_raw(cx.dir() + "/dcc_cal.raw");
        s.save_log(cx.dir() + "/dcc_cal.log");
    }
    const double cal_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_cal).count();

    // 3, 4. seeds
    std::vector<double> trimmed, untrimmed;
    double seeds_s = 0;
    for (int seed = 1; seed <= kSeeds; ++seed) {
        const auto t_seed = std::chrono::steady_clock::now();
        const std::string tag = "dcc_seed" + std::to_string(seed);
        Deck d(cx, s, band, vstar, tag);
        std::size_t ndev = 0;
        const std::string alters = cx.mismatch_alters(d.path(), static_cast<std::uint64_t>(seed), &ndev);
        std::size_t pos = 0;
        while (pos < alters.size()) {
            std::size_t e = alters.find('\n', pos);
            if (e == std::string::npos) e = alters.size();
            const std::string line = alters.substr(pos, e - pos);
            if (!line.empty()) s.command(line);
            pos = e + 1;
        }
        // untrimmed duty, then the first decision of each chop phase on transistors
        const double t_un0 = kSettle, t_un1 = d.run(kSettle + kMeasure);
        Deck::Window w0 = d.decide(32, false);
        Deck::Window w1 = d.decide(32, true);
        const double d32 = 0.5 * (w0.duty + w1.duty);
        const bool q0 = w0.dec, q1 = !w1.dec;  // the comparator's own output in each phase
        const double offset = comparator_offset(w0.ab_mv, q0, w1.ab_mv, q1);
        Curve dhat;  // the seed's duty curve: its duty at 32 and the calibration's shape
        for (auto& [c, dc] : curve.pts) dhat.pts[c] = d32 + (dc - curve.pts.at(32));
        std::map<std::pair<int, bool>, bool> tdec = {{{32, false}, w0.dec}, {{32, true}, w1.dec}};
        const SearchResult sr = run_search(tdec, w0.ab_mv, w1.ab_mv, gain, d32, dhat, offset);
        if (sr.transistor != 2 || sr.model != 10)
            throw Error("dcc: the search took " + std::to_string(sr.transistor) + " transistor and " +
                        std::to_string(sr.model) + " integrator-model decisions, not 2 and 10");
        // the trimmed code on transistors
        const double t_code = d.now() + 10e-12;
        d.set_code(sr.trim, t_code + kTcq);
        const double t_end = d.run(t_code + kCodeSettle + kMeasure);

        // every figure again from the raw file, and checked against the live values
        const meas::RawFile raw = s.write_raw(cx.dir() + "/" + tag + ".raw");
        s.save_log(cx.dir() + "/" + tag + ".log");
        const auto& tr = raw.plot("transient");
        const Vec& t = tr.scale();
        const Vec& clk = tr.real("v(clk_out)");
        const double un = meas::crossing_duty(t, clk, vdd / 2, 0.1 * vdd, t_un0, t_un1).pct;
        const double tri = meas::crossing_duty(t, clk, vdd / 2, 0.1 * vdd, t_code + kCodeSettle, t_end).pct;
        for (Deck::Window* w : {&w0, &w1}) {
            Deck::Window again = *w;
            d.measure(t, tr.real("v(dec)"), tr.real("v(xdd.w)"), tr.real("v(xdd.a)"), tr.real("v(xdd.b)"), clk, again);
            if (again.dec != w->dec || std::fabs(again.ab_mv - w->ab_mv) > 1e-6 || std::fabs(again.duty - w->duty) > 1e-6)
                throw Error("dcc: " + tag + ": the raw file's window differs from the live one");
        }
        // the threshold between the flip code and the next; at code 63 (every decision "below") half
        // a step above, from the curve's last step
        auto threshold = [&](int fc) {
            return fc < 63 ? meas::flip_threshold(dhat.at(fc), dhat.at(fc + 1))
                           : dhat.at(63) + 0.5 * (dhat.at(63) - dhat.at(62));
        };
        const meas::DetectorOffset off = meas::detector_offset(threshold(sr.flip0), threshold(sr.flip1));
        const bool at_end = sr.flip0 == 0 || sr.flip0 == 63 || sr.flip1 == 0 || sr.flip1 == 63;

        cx.figure("seed", seed);
        cx.figure("duty_untrimmed_pct", un);
        cx.figure("duty_trimmed_pct", tri);
        cx.figure("flip0", sr.flip0);
        cx.figure("flip1", sr.flip1);
        cx.figure("trim_code", sr.trim);
        cx.figure("detector_offset_pct", off.offset);
        cx.figure("detector_centre_pct", off.centre);
        cx.figure("decisions_transistor", sr.transistor);
        cx.figure("decisions_from_integrator", sr.model);
        cx.figure("integrator_mv_chop0", w0.ab_mv);
        cx.figure("integrator_mv_chop1", w1.ab_mv);
        cx.figure("comparator_offset_mv", offset);
        cx.figure("model_duty_error_pct", dhat.at(sr.trim) - tri);
        cx.figure("flip_at_range_end", at_end ? 1 : 0);
        cx.figure("seed_devices", static_cast<double>(ndev));
        const double sec = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_seed).count();
        cx.figure("seed_wall_s", sec);
        seeds_s += sec;
        trimmed.push_back(tri);
        untrimmed.push_back(un);
    }
    cx.figure("duty_trimmed_worst_pct", meas::worst_duty(trimmed));
    cx.figure("duty_untrimmed_worst_pct", meas::worst_duty(untrimmed));
    cx.figure("band", band);
    cx.figure("vctrl_v", vstar);
    cx.figure("kvco_ghz_per_v", kvco * 1e-9);
    cx.figure("fout_ghz", fout * 1e-9);
    cx.figure("integrator_gain_mv_per_pct", gain);
    for (auto& [c, dc] : curve.pts) cx.figure("cal_duty_code" + std::to_string(c) + "_pct", dc);
    cx.figure("probes", np);
    cx.figure("probe_wall_s", probe_s);
    cx.figure("calibration_wall_s", cal_s);
    cx.figure("seeds_wall_s", seeds_s);
    cx.figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - t_bench).count());
}

}  // namespace

RBENCH_REGISTER("dcc", "duty cycle at 4.8 GHz before and after the logic's trim search, 10 seeds", bench_dcc);
