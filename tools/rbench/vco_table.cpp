// vco_table.cpp: the oscillator's sweep and its bias settling on transistors (vco_table.hpp).
#include "vco_table.hpp"

#include <algorithm>
#include <cctype>
#include <map>
#include <cmath>
#include <cstdio>
#include <string>

#include "rannoch/netlist.hpp"
#include "rannoch/wave.hpp"

namespace rannoch::bench {

using meas::Error;
using meas::Slope;
using meas::Vec;

namespace {

constexpr int kBands = 16;
constexpr double kEdge = 20e-12;      // the drivers' source edges
constexpr double kEnRise = 0.5e-9;    // the vco's en rises here (the run starts with it low; the bias
                                      // block is on from the start)
constexpr double kSweep = 40e-9;      // the first window starts here: the replica has slewed pg and
                                      // settled (checked: pg's move over the sweep). With C10 = 15.9 pF
                                      // pg is 0.12 mV from its end at 40 ns at ss (0.4 mV at 35 ns,
                                      // 26 mV at 15 ns); the controller's BIAS state lasts 133 ns
                                      // (docs/notes/vco-header-noise.md)
constexpr double kSettleLine = 0.15e-9;  // after a band change of line 0 or 1, before the measured cycles
constexpr double kSettleBig = 0.25e-9;   // after a change of line 2 or 3 (their drivers move more charge)
constexpr double kLevelSettle = 0.6e-9;  // extra after a vctrl step (the source's 100 Ohm on C2)
constexpr double kPeriods = 1.2;      // periods of the slowest expected f in a window: the ring's four
                                      // a-side nodes, rising and falling, give 8 phases a period, so
                                      // any span of 1.125 periods holds a full period of one of them
constexpr double kNodeLevel = 0.2;    // V: the ring nodes' crossing level (they swing 0 .. vr, vr >= 0.33 V)
constexpr double kNodeHyst = 0.04;    // V: its hysteresis
constexpr double kTmax = 3e-12;       // largest time step: 50 a cycle at 6.7 GHz (f reads 0.16 % low
                                      // at 6 GHz against 1 ps steps, 0.05 % at 3.3 GHz)
constexpr double kPgSettled = 1e-3;   // V: pg's largest move over the sweep
constexpr double kBypFall = 40e-9;    // the settling run: byp falls after a span from here (pg
                                      // settled, as kSweep)

// The slowest f that each band shows at the window's slow end: 0.85 times the ff corner's (the
// slowest corner there) at 0.2 V in the osc bench's run of this design (runs/osc-ci.txt). It sets
// the band's window length only; a window that holds no full period fails the run.
const double kFloorGhz[kBands] = {4.24, 3.79, 3.42, 3.12, 2.86, 2.65, 2.46, 2.30,
                                  2.17, 2.04, 1.93, 1.83, 1.74, 1.66, 1.58, 1.51};
double f_floor(int band) { return kFloorGhz[band] * 1e9; }

std::string num(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.6g", x);
    return b;
}

// A PWL list for a pin that takes value[k] from t[k] on (value[0] from 0), with kEdge edges.
std::string pwl(const std::vector<double>& t, const std::vector<double>& value) {
    std::string s = "0 " + num(value[0]);
    for (std::size_t k = 1; k < t.size(); ++k) {
        if (value[k] == value[k - 1]) continue;
        s += " " + num(t[k]) + " " + num(value[k - 1]) + " " + num(t[k] + kEdge) + " " + num(value[k]);
    }
    return s;
}

// The bands' order at each level: the Gray code, so that one band line changes at each step (mostly
// the small ones), forwards at even levels and backwards at odd ones, so that a level step keeps
// the band.
int band_at(int level, int k) {
    const int g = level % 2 == 0 ? k : kBands - 1 - k;
    return g ^ (g >> 1);
}

// R10 and C10 of the vco subcircuit at the corner.
void filter_values(const Context& cx, double& r10, double& c10) {
    const meas::Netlist net = meas::parse_netlist_files({cx.root() + "/spice/vco.sp"}, false);
    auto it = net.subckts.find("vco");
    if (it == net.subckts.end()) throw Error("spice/vco.sp defines no subcircuit vco");
    const std::map<std::string, double> g = {{"rfac", cx.rfac()}, {"cfac", cx.cfac()}, {"cwl", cx.cwl()},
                                             {"cwx", cx.cwx()}, {"vdd", cx.vdd()}};
    r10 = c10 = -1;
    for (const meas::Element& e : it->second.elements) {
        std::string n = e.name;
        for (char& ch : n) ch = static_cast<char>(std::tolower(ch));
        if (n != "r10" && n != "c10") continue;
        // the value is the element's third field: the reader keeps it as the model field
        const double v = meas::eval_value(e.model, {}, g);
        if (n == "r10") r10 = v;
        else c10 = v;
    }
    if (!(r10 > 0) || !(c10 > 0)) throw Error("spice/vco.sp: R10 or C10 of the bias filter not found");
}

}  // namespace

VcoSweep run_vco_sweep(const Context& cx, const VcoSweepOptions& opt) {
    if (opt.levels < 3) throw Error("vco sweep: at least 3 vctrl levels");
    VcoSweep s;
    s.corner = cx.corner();
    s.vdd = cx.vdd();
    s.v_lo = 0.2;
    s.v_hi = s.vdd - 0.2;
    const double a = s.v_lo - opt.v_outside, z = s.v_hi + opt.v_outside;
    for (int j = 0; j < opt.levels; ++j) s.levels.push_back(a + (z - a) * j / (opt.levels - 1));

    // the schedule: window k holds band_at(level, k % 16) at level k / 16
    std::vector<double> t_start, t_meas, t_end, vc;
    std::vector<int> band;
    double t = kSweep;
    s.t_sweep = t;
    for (int j = 0; j < opt.levels; ++j) {
        for (int k = 0; k < kBands; ++k) {
            const int b = band_at(j, k);
            const int changed = k == 0 ? 0 : b ^ band_at(j, k - 1);
            const double settle =
                (changed & 0xC ? kSettleBig : kSettleLine) + (k == 0 && j > 0 ? kLevelSettle : 0.0);
            t_start.push_back(t);
            t_meas.push_back(t + settle);
            t += settle + kPeriods / f_floor(b);
            t_end.push_back(t);
            band.push_back(b);
            vc.push_back(s.levels[j]);
        }
    }
    const double tstop = t;
    // pins: band bits and vctrl change at each window's start; before the sweep, band of window 0
    std::vector<double> tt = {0.0}, bits[4], vcs = {vc[0]};
    for (int i = 0; i < 4; ++i) bits[i].push_back((band[0] >> i) & 1 ? s.vdd : 0.0);
    for (std::size_t w = 0; w < band.size(); ++w) {
        tt.push_back(t_start[w]);
        for (int i = 0; i < 4; ++i) bits[i].push_back((band[w] >> i) & 1 ? s.vdd : 0.0);
        vcs.push_back(vc[w]);
    }
    Vars v;
    v["en_pwl"] = "0 0 " + num(kEnRise) + " 0 " + num(kEnRise + kEdge) + " " + num(s.vdd);
    v["byp_pwl"] = "0 " + num(s.vdd);  // high throughout: pg is the replica's voltage, as in SEARCH
    for (int i = 0; i < 4; ++i) v["b" + std::to_string(i) + "_pwl"] = pwl(tt, bits[i]);
    v["vc_pwl"] = pwl(tt, vcs);
    v["tstop"] = num(tstop);
    v["tmax"] = num(kTmax);
    v["save_extra"] = "v(xvco.a1r) v(xvco.a2r) v(xvco.a3r) v(xvco.a4)";
    v["nodeset"] = "";
    RunResult run = cx.run(opt.deck, v, opt.tag);
    s.seconds = run.seconds;

    const meas::Plot& tr = run.data.plot("transient");
    const Vec& time = tr.scale();
    const Vec& ck = tr.real("v(ckp)");
    const Vec& vct = tr.real("v(vctrl)");
    const Vec& idd = tr.real("i(vdd)");
    const Vec& pg = tr.real("v(xvco.pg)");
    s.pg_error_v = std::fabs(meas::value_at(time, pg, s.t_sweep) - pg.back());
    if (s.pg_error_v > kPgSettled)
        throw Error("vco sweep at " + s.corner + ": the filtered bias pg moves by " + num(s.pg_error_v * 1e3) +
                    " mV over the sweep (allowed " + num(kPgSettled * 1e3) + " mV): not settled when it starts");
    // every period of every phase: the ring's a-side nodes, each rising and falling
    meas::EdgeOptions eo;
    eo.threshold = kNodeLevel;
    eo.hysteresis = kNodeHyst;
    eo.t_start = s.t_sweep;
    std::vector<Vec> trains;
    for (const char* n : {"v(xvco.a1r)", "v(xvco.a2r)", "v(xvco.a3r)", "v(xvco.a4)"}) {
        const meas::Edges e = meas::find_edges(time, tr.real(n), eo);
        trains.push_back(e.rising);
        trains.push_back(e.falling);
    }
    // ckp must follow the ring: its rising edges over the sweep, one a period
    const Vec ckr = meas::edge_times(time, ck, Slope::Rising, s.vdd / 2, 0.1 * s.vdd, s.t_sweep);
    if (ckr.size() + 2 < trains[0].size() || ckr.size() > trains[0].size() + 2)
        throw Error("vco sweep at " + s.corner + ": ckp shows " + std::to_string(ckr.size()) +
                    " rising edges over the sweep, the ring " + std::to_string(trains[0].size()));
    for (int b = 0; b < kBands; ++b) s.pts[b].assign(opt.levels, VcoPoint{});
    for (std::size_t w = 0; w < band.size(); ++w) {
        // every full period of every phase inside the window
        const int j = static_cast<int>(w) / kBands;
        VcoPoint p;
        double span = 0, a0 = 1, a1 = 0;
        for (const Vec& tr_edges : trains) {
            const Vec e = meas::window(tr_edges, t_meas[w], t_end[w]);
            if (e.size() < 2) continue;
            p.cycles += static_cast<int>(e.size()) - 1;
            span += e.back() - e.front();
            a0 = std::min(a0, e.front());
            a1 = std::max(a1, e.back());
        }
        if (p.cycles == 0)
            throw Error("vco sweep at " + s.corner + ": band " + std::to_string(band[w]) + " at vctrl " +
                        num(vc[w]) + " V shows no full period of the ring in its window (" + num(t_meas[w] * 1e9) +
                        " .. " + num(t_end[w] * 1e9) + " ns): slower than the window allows for");
        p.f = p.cycles / span;
        p.v = meas::time_mean(time, vct, a0, a1);
        p.i_vdd = -meas::time_mean(time, idd, a0, a1);
        s.pts[band[w]][j] = p;
    }
    return s;
}

std::vector<meas::TuningCurve> tuning_curves(const VcoSweep& s) {
    std::vector<meas::TuningCurve> c(kBands);
    for (int b = 0; b < kBands; ++b) {
        for (const VcoPoint& p : s.pts[b]) {
            c[b].v.push_back(p.v);
            c[b].f.push_back(p.f);
        }
        meas::check_curve(c[b]);
    }
    return c;
}

model::VcoTable vco_table(const VcoSweep& s) {
    const meas::CurveTable g = meas::common_grid(tuning_curves(s));
    model::VcoTable tab;
    tab.vctrl = g.v;
    for (int b = 0; b < kBands; ++b) tab.f_hz[b] = g.f[b];
    return tab;
}

model::VcoTable measure_vco_table(const Context& cx, const VcoSweepOptions& opt) {
    return vco_table(run_vco_sweep(cx, opt));
}

VcoBiasRun measure_vco_bias_settling(const Context& cx, const VcoBiasOptions& opt) {
    if (opt.band < 0 || opt.band >= kBands) throw Error("vco bias settling: band out of range");
    if (!(opt.before >= 5e-9) || !(opt.after >= 10e-9)) throw Error("vco bias settling: spans too short");
    VcoBiasRun r;
    const double vdd = cx.vdd();
    const double vctrl = opt.vctrl < 0 ? vdd / 2 : opt.vctrl;
    filter_values(cx, r.r10, r.c10);
    r.t_byp = kBypFall + opt.before;
    const double tstop = r.t_byp + opt.after;
    Vars v;
    v["en_pwl"] = "0 0 " + num(kEnRise) + " 0 " + num(kEnRise + kEdge) + " " + num(vdd);
    v["byp_pwl"] = "0 " + num(vdd) + " " + num(r.t_byp) + " " + num(vdd) + " " + num(r.t_byp + kEdge) + " 0";
    for (int i = 0; i < 4; ++i) v["b" + std::to_string(i) + "_pwl"] = "0 " + num((opt.band >> i) & 1 ? vdd : 0.0);
    v["vc_pwl"] = "0 " + num(vctrl);
    v["tstop"] = num(tstop);
    v["tmax"] = num(opt.tmax);
    v["save_extra"] = "v(xvco.a1r) v(xvco.a2r) v(xvco.a3r) v(xvco.a4)";
    v["nodeset"] = "";
    RunResult run = cx.run("osc_byp", v, "osc_byp");
    r.seconds = run.seconds;
    const meas::Plot& tr = run.data.plot("transient");
    const Vec& time = tr.scale();
    const Vec& pg = tr.real("v(xvco.pg)");
    const Vec& pk = tr.real("v(xvco.pk)");
    r.pg_pk_before = meas::time_mean(time, pg, r.t_byp - 1e-9, r.t_byp) - meas::time_mean(time, pk, r.t_byp - 1e-9, r.t_byp);
    r.pg_pk_end = meas::time_mean(time, pg, time.back() - 1e-9, time.back()) -
                  meas::time_mean(time, pk, time.back() - 1e-9, time.back());
    // f(t): each full period of each phase, placed at its middle
    meas::EdgeOptions eo;
    eo.threshold = kNodeLevel;
    eo.hysteresis = kNodeHyst;
    eo.t_start = kBypFall;
    std::vector<Vec> trains;
    for (const char* n : {"v(xvco.a1r)", "v(xvco.a2r)", "v(xvco.a3r)", "v(xvco.a4)"}) {
        const meas::Edges e = meas::find_edges(time, tr.real(n), eo);
        trains.push_back(e.rising);
        trains.push_back(e.falling);
    }
    const std::vector<meas::PeriodSample> ft = meas::phase_periods(trains);
    // before byp falls: the last 8 ns, ending half a nanosecond early (a period that spans the fall
    // would carry its kick); after: from 2 ns on, over at most a twentieth of tau
    const double tau = r.r10 * r.c10;
    const meas::Drift before = meas::period_drift(ft, r.t_byp - std::min(opt.before, 8e-9), r.t_byp - 0.5e-9, r.t_byp, 40);
    const double fit_end = std::min(tstop, r.t_byp + std::min(opt.after, 0.05 * tau));
    const meas::Drift after = meas::period_drift(ft, r.t_byp + 2e-9, fit_end, r.t_byp, 40);
    r.f_before = before.f;
    r.rate_before = before.rate;
    r.rate_after = after.rate;
    r.jump = after.f / before.f - 1;
    r.settling.tau_s = tau;
    r.settling.rel_step = r.jump + tau * (r.rate_after - r.rate_before);
    // a long run: the exponential itself, from f averaged in 200 bins after byp falls
    if (opt.after >= 3 * tau) {
        const double bin = opt.after / 200;
        Vec tb, fb;
        std::size_t k = 0;
        for (int q = 0; q < 200; ++q) {
            const double a0 = r.t_byp + q * bin, a1 = a0 + bin;
            double n = 0, sp = 0;
            while (k < ft.size() && ft[k].t < a0) ++k;
            for (std::size_t i = k; i < ft.size() && ft[i].t < a1; ++i) {
                n += 1;
                sp += ft[i].period;
            }
            if (n > 0) {
                tb.push_back(0.5 * (a0 + a1) - r.t_byp);
                fb.push_back(n / sp);
            }
        }
        const meas::ExpSettling e = meas::exp_settling(tb, fb);
        r.fit_tau_s = e.tau;
        r.fit_step = e.f_end / r.f_before - 1;
    }
    if (!opt.trace.empty()) {  // f(t) in 1 ns bins from 2 ns after the start of the fit before byp falls
        std::FILE* out = std::fopen((cx.dir() + "/" + opt.trace).c_str(), "w");
        if (!out) throw Error("vco bias settling: cannot write " + opt.trace);
        std::fprintf(out, "# f(t) of the vco, byp falling at %.6g s (corner %s, band %d, vctrl %.4f V), 1 ns bins: t_s f_hz\n",
                     r.t_byp, cx.corner().c_str(), opt.band, vctrl);
        std::size_t k = 0;
        for (double a = r.t_byp - opt.before + 2e-9; a + 1e-9 <= tstop; a += 1e-9) {
            double n = 0, sp = 0;
            while (k < ft.size() && ft[k].t < a) ++k;
            for (std::size_t q = k; q < ft.size() && ft[q].t < a + 1e-9; ++q) {
                n += 1;
                sp += ft[q].period;
            }
            if (n > 0) std::fprintf(out, "%.6e %.9e\n", a + 0.5e-9, n / sp);
        }
        std::fclose(out);
    }
    return r;
}

VcoBiasDc measure_vco_bias_dc(const Context& cx, int band, double vctrl) {
    if (band < 0 || band >= kBands) throw Error("vco bias step: band out of range");
    VcoBiasDc r;
    const double vdd = cx.vdd();
    if (vctrl < 0) vctrl = vdd / 2;
    filter_values(cx, r.r10, r.c10);
    const char* header_ids = "i(@n.xvco.n14[ids])";  // spice/vco.sp's header device
    for (int hi = 1; hi >= 0; --hi) {
        Vars v;
        v["en_pwl"] = "0 " + num(vdd);
        v["byp_pwl"] = "0 " + num(hi ? vdd : 0.0);
        for (int i = 0; i < 4; ++i) v["b" + std::to_string(i) + "_pwl"] = "0 " + num((band >> i) & 1 ? vdd : 0.0);
        v["vc_pwl"] = "0 " + num(vctrl);
        v["tstop"] = "1e-12";
        v["tmax"] = "1e-12";
        v["save_extra"] = "v(xvco.vr) @n.xvco.n14[ids] v(xvco.a1r) v(xvco.b1r) v(xvco.a4) v(xvco.b4)";
        // Every ring node guessed at its balance point: the ring's DC equations also have latched
        // solutions (a path high, b path low, or the reverse), whose vr differs from the balance
        // point's by up to 28 % (after the V-I mirrors went to 10:1 the byp-low run found one at tt,
        // and the step read +31.9 %: docs/notes/vco-bias-step-ring-state.md); both runs must hold
        // the same state, and the law below is the balanced ring's.
        v["nodeset"] = ".nodeset v(xvco.a1r)=0.2 v(xvco.b1r)=0.2 v(xvco.a2r)=0.2 v(xvco.b2r)=0.2 "
                       "v(xvco.a3r)=0.2 v(xvco.b3r)=0.2 v(xvco.a4)=0.2 v(xvco.b4)=0.2";
        const std::string tag = hi ? "vco_bias_op_byp_high" : "vco_bias_op_byp_low";
        RunResult run = cx.run("osc_byp", v, tag);
        r.seconds += run.seconds;
        const meas::Plot& tr = run.data.plot("transient");
        if (tr.scale().empty()) throw Error("vco bias step: " + tag + " has no points");
        const double pg = tr.real("v(xvco.pg)")[0], pk = tr.real("v(xvco.pk)")[0];
        const double vr = tr.real("v(xvco.vr)")[0], id = std::fabs(tr.real(header_ids)[0]);
        if (!(id > 0) || !(vr > 0)) throw Error("vco bias step: " + tag + " gives no header current or ring supply");
        // the balance point: each stage's two outputs equal (a latched state differs by ~0.3 V)
        for (const char* pair : {"1r", "4"}) {
            const double va = tr.real(std::string("v(xvco.a") + pair + ")")[0];
            const double vb = tr.real(std::string("v(xvco.b") + pair + ")")[0];
            if (!(std::fabs(va - vb) < 5e-3))
                throw Error("vco bias step: " + tag + " found a latched ring (a" + pair + " " + num(va) + " V, b" + pair +
                            " " + num(vb) + " V), not its balance point");
        }
        (hi ? r.pg_pk_hi : r.pg_pk_lo) = pg - pk;
        (hi ? r.i_hi : r.i_lo) = id;
        (hi ? r.vr_hi : r.vr_lo) = vr;
    }
    r.settling.tau_s = r.r10 * r.c10;
    r.settling.rel_step = (r.i_lo / r.i_hi) * (r.vr_hi / r.vr_lo) - 1;
    return r;
}

VcoMeasure measure_vco(const Context& cx, const VcoSweepOptions& opt) {
    VcoMeasure m;
    m.sweep = run_vco_sweep(cx, opt);
    m.bias = measure_vco_bias_dc(cx);
    m.table = vco_table(m.sweep);
    for (auto& row : m.table.f_hz)
        for (double& f : row) f *= 1 + m.bias.settling.rel_step;
    return m;
}

}  // namespace rannoch::bench
