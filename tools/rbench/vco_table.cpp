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
constexpr double kSweep = 15e-9;      // the first window starts here: the replica has slewed pg and
                                      // settled (checked: pg's move over the sweep)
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
constexpr double kBypFall = 15e-9;    // the settling run: byp falls after a span from here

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
    RunResult run = cx.run("osc", v, opt.tag);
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

VcoBiasRun measure_vco_bias_settling(const Context& cx, int band, double vctrl, double span) {
    if (band < 0 || band >= kBands) throw Error("vco bias settling: band out of range");
    VcoBiasRun r;
    const double vdd = cx.vdd();
    if (vctrl < 0) vctrl = vdd / 2;
    filter_values(cx, r.r10, r.c10);
    const double t0 = kBypFall + span;  // byp falls here, after a span of cycles with it high
    const double tstop = t0 + span;
    Vars v;
    v["en_pwl"] = "0 0 " + num(kEnRise) + " 0 " + num(kEnRise + kEdge) + " " + num(vdd);
    v["byp_pwl"] = "0 " + num(vdd) + " " + num(t0) + " " + num(vdd) + " " + num(t0 + kEdge) + " 0";
    for (int i = 0; i < 4; ++i) v["b" + std::to_string(i) + "_pwl"] = "0 " + num((band >> i) & 1 ? vdd : 0.0);
    v["vc_pwl"] = "0 " + num(vctrl);
    v["tstop"] = num(tstop);
    v["tmax"] = num(kTmax);
    v["save_extra"] = "";
    RunResult run = cx.run("osc", v, "osc_byp");
    r.seconds = run.seconds;
    const meas::Plot& tr = run.data.plot("transient");
    const Vec& time = tr.scale();
    const Vec edges = meas::edge_times(time, tr.real("v(ckp)"), Slope::Rising, vdd / 2, 0.1 * vdd, kBypFall);
    // straight-line fits of the period against time, before and after byp falls (the first 2 ns
    // after it left out: the switch's kick on pg passes through the ring within a few cycles)
    auto fit = [&](double a, double b, double& mean_f, double& rate) {
        const Vec e = meas::window(edges, a, b);
        if (e.size() < 20) throw Error("vco bias settling: fewer than 20 cycles in a fit span");
        double st = 0, sp = 0, stt = 0, stp = 0;
        const std::size_t n = e.size() - 1;
        for (std::size_t k = 0; k < n; ++k) {
            const double tm = 0.5 * (e[k] + e[k + 1]) - a, p = e[k + 1] - e[k];
            st += tm;
            sp += p;
            stt += tm * tm;
            stp += tm * p;
        }
        const double slope = (n * stp - st * sp) / (n * stt - st * st);
        const double pmean = sp / n;
        mean_f = 1.0 / pmean;
        rate = -slope / pmean;  // d ln f / dt = -d ln T / dt
    };
    double f_after = 0;
    fit(kBypFall + 2e-9, t0, r.f_before, r.rate_before);
    fit(t0 + 2e-9, tstop, f_after, r.rate_after);
    r.jump = f_after / r.f_before - 1;
    r.settling.tau_s = r.r10 * r.c10;
    r.settling.rel_step = (r.rate_after - r.rate_before) * r.settling.tau_s;
    return r;
}

}  // namespace rannoch::bench
