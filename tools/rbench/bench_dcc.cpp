// dcc: the output's duty cycle at 4.8 GHz before and after trim, with mismatch (rows duty_trimmed,
// duty_untrimmed). Deck benches/dcc.sp: bias, vco, div2 (the vco's other load), outbuf driving
// 20 fF and the crossing wire, dutydet; all transistors. The trim code comes from the logic's own
// search: rtl/rannoch_trim.sv, Verilated (mk/trim.mk) and stepped here edge by edge; the deck runs
// in ngspice's shared library (dcc_spice.hpp), halted where the bench drives the logic's pins (band,
// trim, chop, dclk, oe through 1 kohm; vctrl through 200 ohm into the filter's 0.45 pF).
//
// What runs on transistors and what does not. The budget (8 minutes a corner, one thread) holds
// about two decisions of the detector per seed: the deck (419 devices) costs 7-10 s of wall time
// per ns on this machine under load and a decision takes most of a reference cycle; a corner took
// 11-12 minutes in the runs of runs/dcc-times.txt, over the budget.
//   1. Preset and calibration, seed 0, one transistor run: the band (stepped by the measured step
//      per band) and the control voltage for 4.8 GHz, the oscillator's gain; the band table (each
//      band's frequency at that control voltage, outward from the preset band to the first band
//      beyond 4.8 GHz x / 1.4, at most five either side); then two cycles of the detector (chop 0,
//      codes 20 and 44; only the integrator's reading at the window's close is used, so dclk's
//      low half is 0.6 ns): the duty curve's slope and the integrator's gain g (mV of A - B per %
//      of duty).
//   2. Each seed 1..10, one transistor run with every device's threshold offset for that seed:
//      one 0.55 ns probe of the oscillator at the preset's band and control voltage; the seed's
//      frequencies taken as the table's times one factor (and the preset's gain per unit of
//      frequency), which predicts the band and control voltage for 4.8 GHz (the loop would lock
//      each part there); then the detector's first decision of each chop phase, code 32 (the
//      logic's decisions 1 and 7), each a whole decision cycle driven as the logic drives it. The
//      first decision's window measures the oscillator: outside 3 % of 4.8 GHz, the setting is
//      predicted again from that window and the decision run again (printed: retunes_seed).
//      clk_out's duty in the first decision's window is the untrimmed duty; A - B at each
//      window's close is kept; after the search, the logic's final code and the trimmed duty.
//      A seed whose transient stops on "Timestep too small" is run once more from its start with
//      a 3 ps step (printed: seed_attempts); any other failure, or a second one, ends the bench.
//   3. The search (the Verilated logic, both chop phases): decisions 1 and 7 are the transistor
//      decisions of step 2. The other 10 are NOT simulated: they come from the integrator as
//      measured at code 32 in that chop phase, moved by g times the duty change from code 32 to the
//      decided code (the seed's duty at 32 and the calibration's slope), against a comparator
//      offset placed where both transistor decisions put it (nearest to zero). That offset enters
//      both chop phases alike, so it moves the two flip codes apart and leaves their midpoint, the
//      trimmed code, where it is, unless a flip code reaches the end of the range (flagged).
//   4. The first search's code is set and clk_out's duty measured there on transistors; the seed's
//      duty curve is then drawn through its two measured codes (32 and that one), and the search
//      (the same logic, the same two transistor decisions) runs again on it, so that the 10 model
//      decisions rest on the seed's own slope, not the calibration's (at ss that curve had put the
//      duty at the first code up to 1 % low). The code the logic ends on is measured on
//      transistors again if it moved: that is the trimmed duty. Open: when the first code lies
//      only a few codes from 32, that slope can be far off (ff seed 5 in runs/dcc-times.txt: codes
//      32 and 29 gave 0.08 % a code against the calibration's 0.26 %, and the second search moved
//      the duty from 50.34 % to 48.72 %); a guard on the codes' distance is not built yet.
// Seeds at once: each seed (steps 2 to 4) runs in a process of its own (`rbench dcc-seed`, the same
// code; ngspice's shared library holds one simulator per process), from the preset's and
// calibration's results, which this bench writes to dcc_preset.txt at full precision; at most
// $RANNOCH_JOBS seeds at once (when unset half the cores, 1 to 3; driver.hpp, run_parallel). Their figures are printed
// after every seed has ended, in the seeds' order, so RANNOCH_JOBS=1 and 3 print the same;
// seeds_wall_s is the elapsed time of all seeds, seed_wall_s each seed's own.
// Timing: dclk is high for half a reference period as the logic drives it; the deck then holds it
// low for 1.0 ns (the logic: 1.67 ns) before dec is read and the next decision starts. The
// detector has less time to decide and reset than in the product, never more.
// Printed per seed (in this order): seed, duty_untrimmed_pct, duty_trimmed_pct (transistors), flip0,
// flip1, trim_code (the logic's, second search), trim_code_first, duty_first_pct (transistors, at
// the first search's code), curve_refined, detector_offset_pct (half the chop-0 minus chop-1
// threshold, from the flip codes on the seed's duty curve), detector_centre_pct (the threshold
// chopping leaves), decisions_transistor (2), decisions_from_integrator (10), integrator_mv_chop0/1,
// comparator_offset_mv, model_duty_error_pct (the calibration's curve at the first search's code
// less the duty measured there), flip_at_range_end, fout_ghz_seed (in the first decision's window),
// fprobe_ghz_seed, retunes_seed, band_seed, vctrl_v_seed; then the corner's
// worst seeds and figures, and wall times. A duty curve that is not monotone, two transistor
// decisions that no single comparator offset explains, an oscillator not brought to 4.8 GHz, a
// raw file that differs from the live vectors, or any failed run is an error.
#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <csignal>
#include <cstdio>
#include <cstring>
#include <exception>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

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
constexpr int kSeeds = 10;             // seeds 1..10
constexpr double kTstep = 1e-12;
constexpr double kTmaxAgain = 3e-12;   // a seed run again after "Timestep too small"
constexpr double kTmax = 4e-12;        // 4 ps moved duties by < 0.1 % and A - B by < 0.5 mV against 3 ps        // about 70 points a 4.8 GHz cycle
constexpr double kTstop = 80e-9;       // never reached: runs halt earlier
constexpr double kEdge = 20e-12;       // the logic's pins: 20 ps edges through 1 kohm
constexpr double kTcq = 20e-12;        // the logic's outputs change this long after its clock edge
constexpr double kSettle = 0.25e-9;    // start: the ring and the output gate settle
constexpr double kLowHalf = 1.0e-9;    // dclk's low half in the deck (the logic's is 1.67 ns; see above)
constexpr double kCodeSettle = 0.15e-9;// after a code change, before measuring
constexpr double kFinal = 0.6e-9;      // the trimmed duty's measurement: two cycles at least
constexpr double kFreqTol = 0.03;      // each seed's oscillator within 3 % of 4.8 GHz (printed): the duty at a
                                       // fixed code moves by (duty - 50 %) x df / f, under 0.2 % of duty here
constexpr double kCalLow = 0.6e-9;     // a calibration cycle's low half: the window has closed (about 0.45 ns
                                       // after dclk falls) and the integrator resets before the next window
constexpr double kFreqMeas = 0.5e-9;   // a frequency measurement: two cycles down to 4 GHz
constexpr double kBandSettle = 0.15e-9;// after a band change
constexpr double kVctrlSettle = 0.3e-9;// after a control-voltage step: 200 ohm into 0.45 pF, 3.3 time constants
constexpr int kFirstBand = 6;
constexpr int kTableBands = 5;         // the band table: the preset band and up to five either side
constexpr double kTableSpan = 1.4;     // ... out to the first band beyond 4.8 GHz x / 1.4
constexpr double kTableMeas = 0.7e-9;  // a table point: two whole periods down to 2.9 GHz
constexpr double kProbe = 0.55e-9;     // a seed's probe: two whole periods down to 3.7 GHz
constexpr double kVMargin = 0.01;      // a predicted control voltage stays this far inside the control window
constexpr double kBandStep = 1.075;    // the band bank's near-geometric step

std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

const char* kTrimSrc[6] = {"x_trim0", "x_trim1", "x_trim2", "x_trim3", "x_trim4", "x_trim5"};
const char* kBandSrc[4] = {"x_band0", "x_band1", "x_band2", "x_band3"};

// One load of the deck in the shared-library instance, and the pins' state.
class Deck {
public:
    Deck(const Context& cx, SharedSpice& s, int band, double vctrl, const std::string& tag)
        : cx_(cx), s_(s), vdd_(cx.vdd()), tag_(tag) {
        Vars v;
        v["save"] = "v(clk_out) v(dec) v(dclk) v(chop) v(ckp) v(vctrl) v(xdd.a) v(xdd.b) v(xdd.w)";
        v["ic"] = "";
        path_ = cx.render("dcc", v, tag + ".run.sp");
        s_.load(path_, cx.dir() + "/" + tag + ".log");
        s_.command("save " + v["save"]);  // the deck's .save does not reach a tran given as a command
        set_band(band, -1);
        s_.initial("x_vctrl", vctrl);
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
    void set_band(int band, double t) {
        for (int b = 0; b < 4; ++b) pin(kBandSrc[b], (band >> b) & 1, t);
    }
    void set_vctrl(double v, double t) { s_.set("x_vctrl", t, v, kEdge); }
    // the oscillator's frequency from ckp's rising edges in [t0, t1] (live vectors)
    double freq(double t0, double t1) const {
        Vec ck = meas::window(meas::edge_times(s_.vec("time"), s_.vec("v(ckp)"), Slope::Rising, vdd_ / 2, 0.1 * vdd_), t0, t1);
        return 1.0 / meas::periods(ck).mean;
    }
    double run(double t) { return now_ = s_.run_until(t, kTstep, kTstop, tmax_); }
    void set_tmax(double t) { tmax_ = t; }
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
        double freq = 0;     // the oscillator's frequency inside the window (ckp's rising edges)
        int code = 0;
        bool chop = false;
    };
    // One reference cycle of the detector, as the logic drives it: at the edge, trim and chop take
    // their values and dclk rises; dclk falls half a period later; the logic reads dec at the
    // next edge.
    Window decide(int code, bool chop, double low_half = kLowHalf) {
        Window w;
        w.code = code;
        w.chop = chop;
        w.t_edge = now_ + 10e-12;
        set_code(code, w.t_edge + kTcq);
        pin("x_chop", chop, w.t_edge + kTcq);
        pin("x_dclk", true, w.t_edge + kTcq);
        pin("x_dclk", false, w.t_edge + kTcq + kTref / 2);
        w.t_read = w.t_edge + kTcq + kTref / 2 + low_half;
        run(w.t_read);
        try {
            measure(s_.vec("time"), s_.vec("v(dec)"), s_.vec("v(xdd.w)"), s_.vec("v(xdd.a)"), s_.vec("v(xdd.b)"),
                    s_.vec("v(clk_out)"), s_.vec("v(ckp)"), w);
        } catch (const Error&) {
            s_.write_raw(cx_.dir() + "/" + tag_ + "_failed.raw");  // kept for the diagnosis
            throw;
        }
        return w;
    }
    // The window's figures from a set of vectors (the live ones, or the raw file's)
    void measure(const Vec& t, const Vec& dec, const Vec& wv, const Vec& a, const Vec& b, const Vec& clk, const Vec& ckp,
                 Window& w) const {
        w.dec = meas::value_at(t, dec, w.t_read - 2e-12) > vdd_ / 2;
        const Vec up = meas::edge_times(t, wv, Slope::Rising, vdd_ / 2, 0.1 * vdd_, w.t_edge);
        const Vec dn = meas::edge_times(t, wv, Slope::Falling, vdd_ / 2, 0.1 * vdd_, w.t_edge);
        if (up.empty() || dn.empty() || dn[0] < up[0] || dn[0] > w.t_read)
            throw Error("dcc: the detector's window did not open and close within the reference cycle at " +
                        num(w.t_edge) + " s");
        w.ab_mv = 1e3 * (meas::value_at(t, a, dn[0]) - meas::value_at(t, b, dn[0]));
        w.duty = meas::crossing_duty(t, clk, vdd_ / 2, 0.1 * vdd_, up[0], dn[0]).pct;
        const Vec ck = meas::window(meas::edge_times(t, ckp, Slope::Rising, vdd_ / 2, 0.1 * vdd_), up[0], dn[0]);
        w.freq = 1.0 / meas::periods(ck).mean;
    }
    double vdd() const { return vdd_; }

private:
    const Context& cx_;
    SharedSpice& s_;
    double vdd_;
    std::string tag_;
    double now_ = 0;
    double tmax_ = kTmax;
    std::string path_;
};

// Every device's threshold offset for this seed (none for seed 0)
void apply_mismatch(const Context& cx, SharedSpice& s, const std::string& deck, int seed, std::size_t* ndev) {
    const std::string alters = cx.mismatch_alters(deck, static_cast<std::uint64_t>(seed), ndev);
    std::size_t pos = 0;
    while (pos < alters.size()) {
        std::size_t e = alters.find('\n', pos);
        if (e == std::string::npos) e = alters.size();
        const std::string line = alters.substr(pos, e - pos);
        if (!line.empty()) s.command(line);
        pos = e + 1;
    }
}

// Brings the oscillator within kFreqTol of 4.8 GHz in a running deck, as the loop would lock it:
// the frequency over two cycles, then the control voltage moved by the gain (a band further, and
// the control voltage back to the window's middle, when that leaves the window). Returns the
// frequency reached; `band` and `vctrl` are left at the setting.
double tune(Deck& d, int& band, double& vctrl, double kvco, double step_log, double vlo, double vhi, double v0,
            const std::string& what) {
    double t = d.now();
    double f = d.freq(t - kFreqMeas, t);
    double k = kvco, v_prev = NAN, f_prev = NAN;  // the local gain, from the last two points of a band
    for (int iter = 0; iter < 6 && std::fabs(f / kFout - 1) > kFreqTol; ++iter) {
        if (std::isfinite(v_prev) && std::fabs(vctrl - v_prev) > 1e-3) {
            const double kl = (f - f_prev) / (vctrl - v_prev);
            if (kl > 0.2 * kvco && kl < 5 * kvco) k = kl;
        }
        double v = vctrl + (kFout - f) / k;
        v_prev = vctrl;
        f_prev = f;
        if (v > vhi || v < vlo) {
            const int step = static_cast<int>(std::lround(std::log(f / kFout) / step_log));
            band = std::min(15, std::max(0, band + (step != 0 ? step : (v > vhi ? -1 : 1))));
            v = v0;
            v_prev = NAN;
            k = kvco;
            d.set_band(band, t + 10e-12);
        }
        vctrl = v;
        d.set_vctrl(vctrl, t + 10e-12);
        t = d.run(t + kVctrlSettle + kFreqMeas);
        f = d.freq(t - kFreqMeas, t);
    }
    if (std::fabs(f / kFout - 1) > kFreqTol)
        throw Error("dcc: " + what + ": the oscillator was not brought within 3 % of 4.8 GHz (" + num(f * 1e-9) + " GHz)");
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

// The preset's and calibration's results that every seed starts from (seed 0, step 1 and 2), as
// the bench hands them to a seed's own process (write_preset, read_preset: %.17g, exact).
struct Preset {
    int band = 0;
    double vstar = 0, kvco = 0, fout = 0, gain = 0;
    double vlo = 0, vhi = 0, v0 = 0;
    Curve curve;                 // the calibration's duty at codes 20 and 44
    std::map<int, double> ftab;  // band -> frequency at vstar (seed 0)
};

using Figures = std::vector<std::pair<std::string, double>>;

// One seed (steps 2 to 4) in the shared-library instance `s`, from the preset; returns the seed's
// figures in the order printed. Throws on any failure (see the header).
Figures dcc_seed(const Context& cx, SharedSpice& s, const Preset& P, int seed, int attempt,
                 std::chrono::steady_clock::time_point t_seed) {
    const double vdd = cx.vdd();
    const int band = P.band;
    const double vstar = P.vstar, kvco = P.kvco, fout = P.fout, gain = P.gain, vlo = P.vlo, vhi = P.vhi, v0 = P.v0;
    const Curve& curve = P.curve;
    const std::map<int, double>& ftab = P.ftab;
    Figures out;
    auto fig = [&out](const std::string& name, double value) { out.emplace_back(name, value); };
    const std::string tag = "dcc_seed" + std::to_string(seed) + (attempt > 1 ? "_again" : "");
    int sband = band;
    double sv = vstar;
    Deck d(cx, s, sband, sv, tag);
    // ff's faster edges: at 4 ps seed 8 stopped on "Timestep too small" (node trim2, 2.89 ns,
    // commit e3f5430), and signoff voids a run with a failed simulation in it: every ff seed
    // runs at 3 ps from the start
    if (attempt > 1 || cx.corner() == "ff") d.set_tmax(kTmaxAgain);
    std::size_t ndev = 0;
    apply_mismatch(cx, s, d.path(), seed, &ndev);
    // one short probe at the preset setting; the seed's frequencies are taken as the table's
    // times one factor, f(b, v) = delta ftab(b) exp(kl (v - vstar)), and the band and control
    // voltage for 4.8 GHz are predicted from it; the first decision's window checks the
    // frequency, and a seed off by more than kFreqTol is set again from that window and its
    // first decision run again
    const double tp = d.run(kSettle + kProbe);
    const double fprobe = d.freq(tp - kProbe, tp);
    const double kl = kvco / fout;  // the gain per unit of frequency, 1/V
    auto predict = [&](double delta) {
        int bb = -1;
        double vb = 0, dist = 1e9;
        for (const auto& [b, fb] : ftab) {
            const double v = vstar + std::log(kFout / (delta * fb)) / kl;
            if (v < vlo + kVMargin || v > vhi - kVMargin) continue;
            if (std::fabs(v - v0) < dist) dist = std::fabs(v - v0), bb = b, vb = v;
        }
        if (bb < 0) {  // none reaches 4.8 GHz inside the window: the nearest band at the window's edge, so
                       // that the first decision's window measures how far the seed falls short
            for (const auto& [b, fb] : ftab) {
                const double v = vstar + std::log(kFout / (delta * fb)) / kl;
                const double vc = std::min(vhi - kVMargin, std::max(vlo + kVMargin, v));
                if (std::fabs(v - vc) < dist) dist = std::fabs(v - vc), bb = b, vb = vc;
            }
            std::fprintf(stderr, "dcc: %s: no band of the table (bands %d-%d) reaches 4.8 GHz inside the control window "
                         "(frequency factor %.4f); band %d at %.3f V\n", tag.c_str(), ftab.begin()->first,
                         ftab.rbegin()->first, delta, bb, vb);
        }
        sband = bb;
        sv = vb;
    };
    predict(fprobe / fout);
    d.set_band(sband, tp + 10e-12);
    d.set_vctrl(sv, tp + 10e-12);
    // untrimmed duty, then the first decision of each chop phase on transistors
    Deck::Window w0 = d.decide(32, false);
    int retunes = 0;
    while (std::fabs(w0.freq / kFout - 1) > kFreqTol) {
        if (++retunes > 2)
            throw Error("dcc: " + tag + ": the oscillator was not brought within 3 % of 4.8 GHz (" + num(w0.freq * 1e-9) + " GHz)");
        predict(w0.freq / (ftab.at(sband) * std::exp(kl * (sv - vstar))));
        d.set_band(sband, d.now() + 10e-12);
        d.set_vctrl(sv, d.now() + 10e-12);
        w0 = d.decide(32, false);
    }
    Deck::Window w1 = d.decide(32, true);
    if (std::fabs(w1.freq / kFout - 1) > kFreqTol)
        throw Error("dcc: " + tag + ": the oscillator left 3 % of 4.8 GHz in the second decision (" + num(w1.freq * 1e-9) + " GHz)");
    const double sf = w0.freq;
    const double d32 = 0.5 * (w0.duty + w1.duty);
    const bool q0 = w0.dec, q1 = !w1.dec;  // the comparator's own output in each phase
    const double offset = comparator_offset(w0.ab_mv, q0, w1.ab_mv, q1);
    // the seed's duty curve: its duty at 32, and the calibration's slope (codes 20 and 44)
    // through it, extended to codes 0 and 63
    const double slope = (curve.pts.at(44) - curve.pts.at(20)) / 24.0;
    Curve dhat;
    for (int c : {0, 32, 63}) dhat.pts[c] = d32 + slope * (c - 32);
    std::map<std::pair<int, bool>, bool> tdec = {{{32, false}, w0.dec}, {{32, true}, w1.dec}};
    const SearchResult sr1 = run_search(tdec, w0.ab_mv, w1.ab_mv, gain, d32, dhat, offset);
    if (sr1.transistor != 2 || sr1.model != 10)
        throw Error("dcc: the search took " + std::to_string(sr1.transistor) + " transistor and " +
                    std::to_string(sr1.model) + " integrator-model decisions, not 2 and 10");
    // the first search's code on transistors
    const double t_code1 = d.now() + 10e-12;
    d.set_code(sr1.trim, t_code1 + kTcq);
    const double t_end1 = d.run(t_code1 + kCodeSettle + kFinal);
    const double tri1 = d.duty(t_code1 + kCodeSettle, t_end1);
    // The seed's duty curve again, through its two measured codes (32 and the first search's),
    // and the search run again on it: the integrator model's decisions then rest on the seed's
    // own slope. Kept only when that code differs from 32 and the slope is positive; the code the
    // logic ends on is measured on transistors again when it moved.
    SearchResult sr = sr1;
    Curve dcur = dhat;
    bool refined = false;
    double t_code = t_code1, t_end = t_end1;
    if (sr1.trim != 32) {
        const double sl = (tri1 - d32) / (sr1.trim - 32);
        if (sl > 0) {
            Curve d2;
            for (int c : {0, 32, 63}) d2.pts[c] = d32 + sl * (c - 32);
            d2.pts[sr1.trim] = tri1;
            d2.check_monotone();
            dcur = d2;
            refined = true;
            sr = run_search(tdec, w0.ab_mv, w1.ab_mv, gain, d32, dcur, offset);
            if (sr.transistor != 2 || sr.model != 10)
                throw Error("dcc: the second search took " + std::to_string(sr.transistor) + " transistor and " +
                            std::to_string(sr.model) + " integrator-model decisions, not 2 and 10");
            if (sr.trim != sr1.trim) {
                t_code = d.now() + 10e-12;
                d.set_code(sr.trim, t_code + kTcq);
                t_end = d.run(t_code + kCodeSettle + kFinal);
            }
        }
    }

    // every figure again from the raw file, and checked against the live values
    const meas::RawFile raw = s.write_raw(cx.dir() + "/" + tag + ".raw");
    s.save_log(cx.dir() + "/" + tag + ".log");
    const auto& tr = raw.plot("transient");
    const Vec& t = tr.scale();
    const Vec& clk = tr.real("v(clk_out)");
    const double tri = meas::crossing_duty(t, clk, vdd / 2, 0.1 * vdd, t_code + kCodeSettle, t_end).pct;
    if (std::fabs(meas::crossing_duty(t, clk, vdd / 2, 0.1 * vdd, t_code1 + kCodeSettle, t_end1).pct - tri1) > 1e-6)
        throw Error("dcc: " + tag + ": the raw file's duty at the first search's code differs from the live one");
    for (Deck::Window* w : {&w0, &w1}) {
        Deck::Window again = *w;
        d.measure(t, tr.real("v(dec)"), tr.real("v(xdd.w)"), tr.real("v(xdd.a)"), tr.real("v(xdd.b)"), clk,
                  tr.real("v(ckp)"), again);
        if (again.dec != w->dec || std::fabs(again.ab_mv - w->ab_mv) > 1e-6 || std::fabs(again.duty - w->duty) > 1e-6 ||
            std::fabs(again.freq / w->freq - 1) > 1e-9)
            throw Error("dcc: " + tag + ": the raw file's window differs from the live one");
    }
    // the threshold between the flip code and the next; at code 63 (every decision "below") half
    // a step above, from the curve's last step
    auto threshold = [&](int fc) {
        return fc < 63 ? meas::flip_threshold(dcur.at(fc), dcur.at(fc + 1))
                       : dcur.at(63) + 0.5 * (dcur.at(63) - dcur.at(62));
    };
    const meas::DetectorOffset off = meas::detector_offset(threshold(sr.flip0), threshold(sr.flip1));
    const bool at_end = sr.flip0 == 0 || sr.flip0 == 63 || sr.flip1 == 0 || sr.flip1 == 63;

    fig("seed", seed);
    fig("duty_untrimmed_pct", w0.duty);  // code 32, in the first decision's window
    fig("duty_trimmed_pct", tri);
    fig("flip0", sr.flip0);
    fig("flip1", sr.flip1);
    fig("trim_code", sr.trim);
    fig("trim_code_first", sr1.trim);
    fig("duty_first_pct", tri1);
    fig("curve_refined", refined ? 1 : 0);
    fig("detector_offset_pct", off.offset);
    fig("detector_centre_pct", off.centre);
    fig("decisions_transistor", sr.transistor);
    fig("decisions_from_integrator", sr.model);
    fig("integrator_mv_chop0", w0.ab_mv);
    fig("integrator_mv_chop1", w1.ab_mv);
    fig("comparator_offset_mv", offset);
    fig("model_duty_error_pct", dhat.at(sr1.trim) - tri1);  // the calibration's curve at the first code
    fig("flip_at_range_end", at_end ? 1 : 0);
    fig("fout_ghz_seed", sf * 1e-9);
    fig("fprobe_ghz_seed", fprobe * 1e-9);
    fig("retunes_seed", retunes);
    fig("band_seed", sband);
    fig("vctrl_v_seed", sv);
    fig("seed_devices", static_cast<double>(ndev));
    const double sec = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_seed).count();
    fig("seed_wall_s", sec);
    fig("seed_attempts", attempt);
    return out;
}

// The preset's file: one "key value" a line, every number at %.17g so that it reads back exactly.
void write_preset(const Preset& P, const std::string& path) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw Error("dcc: cannot write " + path);
    std::fprintf(f, "# dcc bench: the preset and calibration (seed 0) that each seed starts from\n");
    std::fprintf(f, "band %d\n", P.band);
    for (const auto& [k, v] : std::vector<std::pair<const char*, double>>{
             {"vstar", P.vstar}, {"kvco", P.kvco}, {"fout", P.fout}, {"gain", P.gain}, {"vlo", P.vlo}, {"vhi", P.vhi}, {"v0", P.v0}})
        std::fprintf(f, "%s %.17g\n", k, v);
    for (const auto& [c, d] : P.curve.pts) std::fprintf(f, "curve %d %.17g\n", c, d);
    for (const auto& [b, fb] : P.ftab) std::fprintf(f, "ftab %d %.17g\n", b, fb);
    if (std::fclose(f) != 0) throw Error("dcc: cannot write " + path);
}

Preset read_preset(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("dcc: cannot read the preset file " + path);
    Preset P;
    std::map<std::string, double*> scalars = {{"vstar", &P.vstar}, {"kvco", &P.kvco}, {"fout", &P.fout}, {"gain", &P.gain},
                                              {"vlo", &P.vlo},     {"vhi", &P.vhi},   {"v0", &P.v0}};
    std::map<std::string, int> seen;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream ls(line);
        std::string key, rest;
        ls >> key;
        bool good = false;
        if (key == "band") {
            good = static_cast<bool>(ls >> P.band);
        } else if (scalars.count(key)) {
            good = static_cast<bool>(ls >> *scalars[key]) && std::isfinite(*scalars[key]);
        } else if (key == "curve" || key == "ftab") {
            int k = 0;
            double v = 0;
            good = static_cast<bool>(ls >> k >> v) && std::isfinite(v);
            if (good) (key == "curve" ? P.curve.pts : P.ftab)[k] = v;
        }
        if (!good || (ls >> rest)) throw Error("dcc: the preset file " + path + " has a line it cannot read: '" + line + "'");
        ++seen[key];
    }
    for (const char* k : {"band", "vstar", "kvco", "fout", "gain", "vlo", "vhi", "v0"})
        if (seen[k] != 1) throw Error("dcc: the preset file " + path + " gives '" + k + "' " + std::to_string(seen[k]) + " times, not once");
    if (P.curve.pts.size() < 2 || P.ftab.empty()) throw Error("dcc: the preset file " + path + " lacks the duty curve or the band table");
    return P;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) return "";
    std::ostringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

// The seed's figures for the bench that started it: "name = value" a line at %.17g (parse_figures).
void write_figures(const Figures& f, const std::string& path) {
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw Error("dcc-seed: cannot write " + path);
    for (const auto& [name, value] : f) std::fprintf(out, "%s = %.17g\n", name.c_str(), value);
    if (std::fclose(out) != 0) throw Error("dcc-seed: cannot write " + path);
}

// This program's own path, to start a seed's process with.
std::string self_path() {
    char exe[4096];
    const ssize_t n = ::readlink("/proc/self/exe", exe, sizeof exe - 1);
    if (n <= 0) throw Error(std::string("dcc: cannot read /proc/self/exe: ") + std::strerror(errno));
    return std::string(exe, static_cast<std::size_t>(n));
}

// A seed process's output less its figure lines (those come from its .fig file): its messages.
std::string messages(const std::string& text) {
    std::istringstream in(text);
    std::string line, out;
    while (std::getline(in, line)) {
        bool figure = false;
        try {
            figure = !rannoch::bench::parse_figures(line, "").empty();
        } catch (const Error&) {
        }
        if (!figure) out += line + "\n";
    }
    return out;
}

std::string last_line_with(const std::string& text, const std::string& what) {
    std::istringstream in(text);
    std::string line, found;
    while (std::getline(in, line))
        if (line.find(what) != std::string::npos) found = line;
    return found;
}

void bench_dcc(Context& cx) {
    const double vdd = cx.vdd();
    const auto t_bench = std::chrono::steady_clock::now();
    SharedSpice s;
    // the control window of the limits file (0.2 V to vdd - 0.2 V): the loop holds vctrl anywhere in
    // it (vwin's thresholds, 0.25 V and vdd - 0.25 V, lie inside it and only step the band)
    const double vlo = 0.2, vhi = vdd - 0.2, v0 = vdd / 2;

    // 1, 2. preset and calibration (seed 0), one run
    Curve curve;
    double gain = 0, fout = 0, kvco = 0, vstar = v0, step_log = std::log(kBandStep), preset_s = 0, cal_s = 0;
    int band = kFirstBand, nsteps = 0;
    std::map<int, double> ftab;  // band -> frequency at vstar (seed 0)
    {
        const auto t0 = std::chrono::steady_clock::now();
        Deck d(cx, s, band, v0, "dcc_preset");
        double t = d.run(kSettle + kFreqMeas);
        double f = d.freq(t - kFreqMeas, t);
        for (int iter = 0; iter < 6; ++iter) {  // band: by the measured step per band
            const int step = static_cast<int>(std::lround(std::log(f / kFout) / step_log));
            const int nb = std::min(15, std::max(0, band + step));
            if (nb == band) break;
            d.set_band(nb, t + 10e-12);
            t = d.run(t + kBandSettle + kFreqMeas);
            const double fn = d.freq(t - kFreqMeas, t);
            const double measured = std::log(f / fn) / (nb - band);  // bands count up to slower
            if (measured > 0.005) step_log = measured;
            band = nb;
            f = fn;
            ++nsteps;
        }
        for (int iter = 0; iter < 3; ++iter) {  // the gain, then the control voltage for 4.8 GHz
            const double vb = v0 + 0.05;
            d.set_vctrl(vb, t + 10e-12);
            t = d.run(t + kVctrlSettle + kFreqMeas);
            const double fb = d.freq(t - kFreqMeas, t);
            kvco = (fb - f) / (vb - v0);
            if (!(kvco > 0)) throw Error("dcc: the oscillator's gain is not positive (" + num(kvco) + " Hz/V)");
            vstar = vb + (kFout - fb) / kvco;
            if (vstar >= vlo && vstar <= vhi) break;
            band += vstar > vhi ? -1 : 1;
            if (band < 0 || band > 15) throw Error("dcc: no band reaches 4.8 GHz inside the control window");
            d.set_band(band, t + 10e-12);
            d.set_vctrl(v0, t + 10e-12);
            t = d.run(t + kVctrlSettle + kFreqMeas);
            f = d.freq(t - kFreqMeas, t);
            ++nsteps;
        }
        if (vstar < vlo || vstar > vhi) throw Error("dcc: the control voltage " + num(vstar) + " V is outside the window");
        d.set_vctrl(vstar, t + 10e-12);
        d.run(t + kVctrlSettle + kFreqMeas);
        fout = tune(d, band, vstar, kvco, step_log, vlo, vhi, v0, "seed 0");
        // the band table: each band's frequency at vstar, kTableBands either side of the preset band
        // (outward from the preset band; a side stops at a band beyond kTableSpan of 4.8 GHz, which
        // no seed needs)
        ftab[band] = fout;
        for (int dir : {-1, 1}) {
            for (int b = band + dir; b >= 0 && b <= 15 && std::abs(b - band) <= kTableBands; b += dir) {
                double tb = d.now();
                d.set_band(b, tb + 10e-12);
                tb = d.run(tb + kBandSettle + kTableMeas);
                ftab[b] = d.freq(tb - kTableMeas, tb);
                if (ftab[b] > kFout * kTableSpan || ftab[b] < kFout / kTableSpan) break;
            }
        }
        d.set_band(band, d.now() + 10e-12);  // back to the preset band: it settles before the next window opens
        preset_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        // calibration: the duty curve's slope and the integrator's gain, from two decision cycles
        const auto t1 = std::chrono::steady_clock::now();
        const Deck::Window w20 = d.decide(20, false, kCalLow);  // the integrator's reading, not a decision of the search
        const Deck::Window w44 = d.decide(44, false, kCalLow);
        curve.pts[20] = w20.duty;
        curve.pts[44] = w44.duty;
        curve.check_monotone();
        gain = (w44.ab_mv - w20.ab_mv) / (w44.duty - w20.duty);
        if (!(gain > 0)) throw Error("dcc: the integrator's gain is not positive (" + num(gain) + " mV per %)");
        s.write_raw(cx.dir() + "/dcc_preset.raw");
        s.save_log(cx.dir() + "/dcc_preset.log");
        cal_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t1).count();
    }

    // 3, 4. seeds, each in a process of its own (`rbench dcc-seed`: ngspice's shared library holds one
    // simulator per process), at most Context::jobs() at once (run_parallel); each reads the preset
    // from dcc_preset.txt, writes its figures at full precision into dcc_seedK.fig, and its whole
    // output goes to dcc_seedK.out (whose messages are passed on to stderr here).
    // Here they are printed after every seed has ended, seed by seed as a serial run prints them:
    // the figures of the seeds before the first that failed, then the failure.
    Preset P;
    P.band = band;
    P.vstar = vstar;
    P.kvco = kvco;
    P.fout = fout;
    P.gain = gain;
    P.vlo = vlo;
    P.vhi = vhi;
    P.v0 = v0;
    P.curve = curve;
    P.ftab = ftab;
    const std::string preset_path = cx.dir() + "/dcc_preset.txt";
    write_preset(P, preset_path);
    std::vector<Figures> figs(kSeeds);
    std::vector<std::string> errs(kSeeds);
    std::vector<char> ok(kSeeds, 0);
    std::vector<std::function<void()>> tasks;
    const std::string exe = self_path();
    for (int seed = 1; seed <= kSeeds; ++seed) {
        tasks.push_back([&, seed] {
            const std::size_t i = static_cast<std::size_t>(seed - 1);
            const std::string base = cx.dir() + "/dcc_seed" + std::to_string(seed);
            std::remove((base + ".fig").c_str());
            const int status = rannoch::bench::run_process(
                cx.dir(),
                {"env", "RANNOCH_DCC_SEED=" + std::to_string(seed), "RANNOCH_DCC_PRESET=" + preset_path,
                 "RANNOCH_DCC_FIGURES=" + base + ".fig", exe, "dcc-seed"},
                base + ".out");
            errs[i] = messages(read_text(base + ".out"));
            if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
                const std::string why = last_line_with(errs[i], "FAILED");
                throw Error("dcc: seed " + std::to_string(seed) + ": its process (rbench dcc-seed) " +
                            (WIFEXITED(status) ? "exited with " + std::to_string(WEXITSTATUS(status))
                                               : std::string("ended on a signal")) +
                            (why.empty() ? std::string(" and no message") : ": " + why) + " (" + base + ".out)");
            }
            figs[i] = rannoch::bench::parse_figures(read_text(base + ".fig"), base + ".fig");
            if (figs[i].empty() || figs[i].front().first != "seed" || figs[i].front().second != seed)
                throw Error("dcc: " + base + ".fig does not start with seed = " + std::to_string(seed));
            ok[i] = 1;
        });
    }
    const int jobs = Context::jobs();
    std::fprintf(stderr, "dcc: %d seeds, at most %d at once (RANNOCH_JOBS)\n", kSeeds, jobs);
    const auto t_seeds = std::chrono::steady_clock::now();
    std::exception_ptr failure;
    try {
        rannoch::bench::run_parallel(tasks, jobs);
    } catch (...) {
        failure = std::current_exception();
    }
    const double seeds_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_seeds).count();
    std::vector<double> trimmed, untrimmed;
    for (int i = 0; i < kSeeds; ++i) {
        if (!errs[i].empty()) std::fputs(errs[i].c_str(), stderr);
        if (!ok[i]) break;
        bool has_trim = false, has_untrim = false;
        for (const auto& [name, value] : figs[i]) {
            cx.figure(name, value);
            if (name == "duty_trimmed_pct") trimmed.push_back(value), has_trim = true;
            if (name == "duty_untrimmed_pct") untrimmed.push_back(value), has_untrim = true;
        }
        if (!has_trim || !has_untrim)
            throw Error("dcc: seed " + std::to_string(i + 1) + "'s figures lack its trimmed or untrimmed duty");
    }
    if (failure) std::rethrow_exception(failure);
    cx.figure("duty_trimmed_worst_pct", meas::worst_duty(trimmed));
    cx.figure("duty_untrimmed_worst_pct", meas::worst_duty(untrimmed));
    cx.figure("band", band);
    cx.figure("vctrl_v", vstar);
    cx.figure("preset_band_steps", nsteps);
    cx.figure("kvco_ghz_per_v", kvco * 1e-9);
    cx.figure("fout_ghz", fout * 1e-9);
    cx.figure("integrator_gain_mv_per_pct", gain);
    for (auto& [c, dc] : curve.pts) cx.figure("cal_duty_code" + std::to_string(c) + "_pct", dc);
    for (auto& [b, fb] : ftab) cx.figure("table_band" + std::to_string(b) + "_ghz", fb * 1e-9);
    cx.figure("preset_wall_s", preset_s);
    cx.figure("calibration_wall_s", cal_s);
    cx.figure("seeds_wall_s", seeds_s);
    cx.figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - t_bench).count());
}


// One seed of the dcc bench in a process of its own, started by the dcc bench (RANNOCH_DCC_SEED, the
// seed; RANNOCH_DCC_PRESET, the preset file it wrote; RANNOCH_DCC_FIGURES, the file that receives
// the seed's figures at full precision, written once the seed has ended well). A seed whose transient stops on "Timestep too
// small" is run once more from its start with a 3 ps step (printed: seed_attempts); any other
// failure, or a second one, fails it. Not a sign-off bench of its own.
void bench_dcc_seed(Context& cx) {
    const std::string seed_text = Context::env("RANNOCH_DCC_SEED");
    const double x = Context::env_number("RANNOCH_DCC_SEED");
    if (!(x >= 1) || x != std::floor(x) || x > 1e6) throw Error("dcc-seed: RANNOCH_DCC_SEED = '" + seed_text + "' is not a seed >= 1");
    const int seed = static_cast<int>(x);
    // ends with the dcc bench that started it (a time-out that stops the bench stops its seeds)
    ::prctl(PR_SET_PDEATHSIG, SIGTERM);
    const Preset P = read_preset(Context::env("RANNOCH_DCC_PRESET"));
    SharedSpice s;
    const auto t_seed = std::chrono::steady_clock::now();
    for (int attempt = 1;; ++attempt) {
        try {
            const Figures f = dcc_seed(cx, s, P, seed, attempt, t_seed);
            write_figures(f, Context::env("RANNOCH_DCC_FIGURES"));
            for (const auto& [name, value] : f) cx.figure(name, value);
            return;
        } catch (const Error& e) {
            if (attempt > 1 || std::string(e.what()).find("Timestep too small") == std::string::npos) throw;
            std::fprintf(stderr, "dcc: seed %d: %s; run again with a 3 ps step\n", seed, e.what());
        }
    }
}

}  // namespace

RBENCH_REGISTER("dcc", "duty cycle at 4.8 GHz before and after the logic's trim search, 10 seeds", bench_dcc);
RBENCH_REGISTER("dcc-seed", "one seed of the dcc bench, run by it in a process of its own (RANNOCH_DCC_SEED, RANNOCH_DCC_PRESET)",
                bench_dcc_seed);
