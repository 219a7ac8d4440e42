// pfd_transfer: the PFD-and-pump run and its measurement; see pfd_transfer.hpp.
#include "pfd_transfer.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace rannoch::bench {

namespace {

using meas::Error;
using meas::PfdCycle;
using meas::Slope;
using meas::Vec;

constexpr double kT = kPfdTref;
constexpr double kTedge = 25e-12;     // source edges (benches/pfdcp.sp: tedge)
constexpr double kTref0 = 1e-9;       // first reference source edge
constexpr double kTcpen = 0.5e-9;     // cp_en's edge, before the first reference edge
constexpr double kMinFbGap = 300e-12; // least spacing of feedback edges
constexpr double kTmax = 10e-12;      // the solver's largest step, between edge windows: at most 10 ps in every deck with the
                                      // PFD or the pump on transistors (100 ps stopped ngspice at ff with the pump's held
                                      // reference, docs/notes/pfd-ff-pump-windup.md; 200 ps stopped it earlier)

std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.12g", x);
    return b;
}

// A PWL source line, wrapped.
std::string pwl_line(const std::string& head, const std::vector<std::pair<double, std::string>>& pts) {
    std::string out = head + " PWL(", line;
    for (std::size_t k = 0; k < pts.size(); ++k) {
        std::string item = num(pts[k].first) + " " + pts[k].second + " ";
        if (line.size() + item.size() > 100) {
            out += line + "\n+ ";
            line.clear();
        }
        line += item;
    }
    return out + line + ")";
}

// Source edge start times of the reference (rising, falling) for cycles 0..n-1.
double ref_rise_src(std::size_t k) { return kTref0 + double(k) * kT; }

struct Deck {
    std::string fb_source, pilot, step_note;
    double tstop = 0;
};

// A B-source's gate: 0 outside the windows, 1 inside, ramps of `open` and `close` at their ends,
// as a pwl() of time inside the expression (which extrapolates its end segments, so both ends are
// flat). A B-source sets no breakpoints, so the gate's corners
// never cut the step (a PWL source's corner restarts the step at a tenth, and corners a hair from
// a source's own corner stalled ngspice).
std::string gate_source(const std::string& name, const std::vector<std::pair<double, double>>& win, double tstop,
                        double open, double close) {
    std::vector<std::pair<double, std::string>> pts = {{0.0, "0"}};
    for (auto& w : win) {
        if (w.first >= tstop) break;
        pts.push_back({w.first, "0"});
        pts.push_back({w.first + open, "1"});
        pts.push_back({w.second, "1"});
        pts.push_back({w.second + close, "0"});
    }
    // pwl() extrapolates its last segment: end on a flat one
    pts.push_back({std::max(pts.back().first, tstop) + 1e-9, "0"});
    std::string out = "B" + name + " " + name + " 0 V='pwl(time, ", line;
    for (std::size_t k = 0; k < pts.size(); ++k) {
        std::string item = num(pts[k].first) + ", " + pts[k].second + (k + 1 < pts.size() ? ", " : ")'");
        if (line.size() + item.size() > 100) {
            out += line + "\n+ ";
            line.clear();
        }
        line += item;
    }
    return out + line;
}

std::vector<std::pair<double, double>> merged(std::vector<std::pair<double, double>> win) {
    std::sort(win.begin(), win.end());
    std::vector<std::pair<double, double>> m;
    for (auto& w : win) {
        if (!m.empty() && w.first <= m.back().second + 20e-12) m.back().second = std::max(m.back().second, w.second);
        else m.push_back(w);
    }
    return m;
}

// The feedback source and the step pilot for a plan. fb's source edge k starts at the reference
// source's edge k plus pin_offset plus the target (both sources' edges last 25 ps, so the spacing
// of their mid-points is the same).
// The pilot holds the solver's step in two levels (docs/notes/pfd-bench-solver-steps.md):
//  - coarse windows after every source edge, times scale: reference rise 360 ps (PFD, lockwin's
//    set, capture and clear), reference fall 260 ps, feedback rise 320 ps, feedback fall 180 ps; a
//    design-time run at ss showed activity above 5 mV/ps on some node up to 356, 249, 315 and 131
//    ps after them (the falling edges' windows keep a margin: a faulty detector, the planted window
//    fault, still switched 130 ps after fb's falling edge at tt). Step `coarse`.
//  - fine windows around the dead-zone cycles' two rising edges (and those of every judged cycle
//    within 100 ps), from the earlier edge to 220 ps (times scale) after the later one: the PFD's
//    set, reset pulse and the pump's pulse. Step `fine`. Charges there differ by 0.01 fC from one grid point to the next, and a coarse step's
//    error (about 0.02 fC at 5 ps) would make a dead zone of its own.
// Each level is a sine and a cosine on capacitors of their own (the larger of the two truncation
// errors is near constant, so the step stays near its target whatever the phase); between windows
// the step grows to kTmax.
Deck make_deck(const std::vector<PfdPoint>& plan, double pin_offset, double fine, double coarse, double scale) {
    const std::size_t n = plan.size();
    Vec fb_start(n);
    for (std::size_t k = 0; k < n; ++k) fb_start[k] = ref_rise_src(k) + pin_offset + plan[k].phi;
    for (std::size_t k = 1; k < n; ++k)
        if (fb_start[k] - fb_start[k - 1] < kMinFbGap)
            throw Error("pfdcp: feedback edges " + std::to_string(k - 1) + " and " + std::to_string(k) +
                        " closer than 300 ps: the plan's order is wrong");
    std::vector<std::pair<double, std::string>> pts = {{0.0, "0"}};
    Vec fb_fall(n);
    for (std::size_t k = 0; k < n; ++k) {
        const double next = k + 1 < n ? fb_start[k + 1] : fb_start[k] + kT;
        const double high = std::min(kT / 2, (next - fb_start[k]) / 2);
        fb_fall[k] = fb_start[k] + high;
        pts.push_back({fb_start[k], "0"});
        pts.push_back({fb_start[k] + kTedge, "{vdd}"});
        pts.push_back({fb_fall[k], "{vdd}"});
        pts.push_back({fb_fall[k] + kTedge, "0"});
    }
    Deck d;
    d.fb_source = pwl_line("Vfb fbsrc 0", pts);
    d.tstop = ref_rise_src(n) + 0.05e-9;

    const double w_rr = 360e-12 * scale, w_rf = 260e-12 * scale, w_fr = 320e-12 * scale, w_ff = 180e-12 * scale;
    const double w_fine = 220e-12 * scale;
    std::vector<std::pair<double, double>> cw, fw;
    // a window opens 13 ps before its edge, and its gate is fully on 3 ps before it
    auto add = [&](double e, double w) { cw.push_back({e - 13e-12, e + kTedge + w}); };
    for (std::size_t k = 0; k <= n; ++k) {
        add(ref_rise_src(k), w_rr);
        add(ref_rise_src(k) + kT / 2, w_rf);
    }
    for (std::size_t k = 0; k < n; ++k) {
        add(fb_start[k], w_fr);
        add(fb_fall[k], w_ff);
        // the fine step also over every judged cycle within 100 ps, where both outputs may set and
        // reset with the pump switching (at ff a +12 ps point after the fb-leading sweep stopped
        // ngspice at the coarse 3.35 ps step, docs/notes/pfd-bench-ff-stop-10ps.md)
        const bool judged = plan[k].kind != PfdKind::Warmup && plan[k].kind != PfdKind::Trailing;
        if (plan[k].kind == PfdKind::DeadZone || (judged && std::fabs(plan[k].phi) <= 100e-12)) {
            const double a = std::min(ref_rise_src(k), fb_start[k]), b = std::max(ref_rise_src(k), fb_start[k]);
            fw.push_back({a - 13e-12, b + kTedge + w_fine});
        }
    }
    // The sine's frequency for a given mean step, from its truncation error (trap, reltol 1e-3,
    // trtol 7): 100 GHz gives about 1.3 ps (a sine and a cosine: 0.94 of the target, measured).
    auto level = [&](const std::string& g, const std::string& a, double step) {
        const std::string w = num(2 * M_PI * 100e9 * 1.31e-12 / step);
        return "B" + a + "s " + a + "s 0 V='v(" + g + ")*sin(" + w + "*time)'\nC" + a + "s " + a + "s 0 1p\nB" + a + "c " +
               a + "c 0 V='v(" + g + ")*cos(" + w + "*time)'\nC" + a + "c " + a + "c 0 1p";
    };
    d.pilot = gate_source("pgc", merged(cw), d.tstop, 10e-12, 20e-12) + "\n" + level("pgc", "pc", coarse);
    if (!fw.empty()) d.pilot += "\n" + gate_source("pgf", merged(fw), d.tstop, 10e-12, 20e-12) + "\n" + level("pgf", "pf", fine);
    char note[96];
    std::snprintf(note, sizeof note, "%.2g ps (dead-zone cycles) and %.2g ps", fine * 1e12, coarse * 1e12);
    d.step_note = note;
    return d;
}

Vars deck_vars(const Deck& d, int icp_code) {
    Vars v;
    for (int b = 0; b < 4; ++b) v["icp" + std::to_string(b)] = (icp_code >> b) & 1 ? "{vdd}" : "0";
    v["t_cpen"] = num(kTcpen);
    v["t_ref"] = num(kTref0);
    v["fb_source"] = d.fb_source;
    v["pilot"] = d.pilot;
    v["step_note"] = d.step_note;
    v["tstop"] = num(d.tstop);
    v["tmax"] = num(kTmax);
    return v;
}

struct Waves {
    Vec t, ref, fb, up, dn, i, wide, vctrl;
};

Waves waves(const RunResult& r) {
    const auto& tr = r.data.plot("transient");
    Waves w;
    w.t = tr.scale();
    w.ref = tr.real("v(ref)");
    w.fb = tr.real("v(fb)");
    w.up = tr.real("v(up)");
    w.dn = tr.real("v(dn)");
    w.i = tr.real("i(vsns)");
    w.wide = tr.real("v(wide)");
    w.vctrl = tr.real("v(vctrl)");
    return w;
}

// The index of the plan's point of this kind nearest the target (within 1 ps), else Error.
std::size_t cycle_near(const std::vector<PfdPoint>& plan, double target, PfdKind kind) {
    std::size_t best = plan.size();
    double bd = INFINITY;
    for (std::size_t k = 0; k < plan.size(); ++k) {
        if (plan[k].kind != kind) continue;
        const double d = std::fabs(plan[k].phi - target);
        if (d < bd) {
            bd = d;
            best = k;
        }
    }
    if (best == plan.size() || bd > 1e-12) throw Error("pfdcp: the plan has no point at " + num(target * 1e12) + " ps");
    return best;
}

// Runs a deck; when ngspice stops with "Timestep too small" and the coarse step is above the fine
// one, renders the deck again with the coarse windows at the fine step and runs it once more (the
// run is whole again, from its operating point; `retries` counts it). Any other failure, or a stall
// at the fine step, throws.
RunResult run_deck(const Context& cx, const std::function<Deck(double)>& deck, double fine, double coarse, int icp_code,
                   const std::string& tag, int& retries) {
    try {
        return cx.run("pfdcp", deck_vars(deck(coarse), icp_code), tag);
    } catch (const Error& e) {
        if (coarse <= fine || std::string(e.what()).find("Timestep too small") == std::string::npos) throw;
        std::fprintf(stderr, "pfdcp: %s stopped at the coarse step (%s); run again at %.2g ps throughout\n", tag.c_str(),
                     e.what(), fine * 1e12);
        ++retries;
        return cx.run("pfdcp", deck_vars(deck(fine), icp_code), tag);
    }
}

}  // namespace

// The pfdcp grid's points across the set/kill boundary of each sign (ps), at rest before the sweeps.
constexpr double kBoundaryLag[] = {20, 30, 36, 40, 44, 48, 54, 58, 62, 66, 70, 80, 88};
constexpr double kBoundaryLead[] = {-20, -30, -40, -46, -52, -58, -64, -70, -76, -82, -88, -95, -110, -125};

PfdPlan pfdcp_grid() {
    PfdPlan plan;
    std::vector<PfdPoint>* g = nullptr;
    auto add = [&](double phi_ps, PfdKind k) { g->push_back({phi_ps * 1e-12, k}); };
    // every segment starts as the whole run did (two zero-error cycles after cp_en) and ends with
    // two trailing cycles, which only close the last judged cycle's window
    auto begin = [&]() {
        plan.emplace_back();
        g = &plan.back();
        add(0, PfdKind::Warmup);
        add(0, PfdKind::Warmup);
    };
    auto end = [&]() {
        add(0, PfdKind::Trailing);
        add(0, PfdKind::Trailing);
    };
    const double T = kT * 1e12;
    // each sign's sweep: 4.5 ps steps over T/2 +- 11.25 ps, 2100 and 2700 ps, and 4.7 ps steps from
    // T - 122.9 ps to T - 19.5 ps: a point beyond each end of the spans that the steps are judged on
    auto side = [&](double s) {
        for (int k = 0; k < 6; ++k) add(s * (T / 2 - 11.25 + 4.5 * k), PfdKind::Sign);
        for (double p : {2100.0, 2700.0}) add(s * p, PfdKind::Sign);
        for (int k = 22; k >= 0; --k) add(s * (T - 19.5 - 4.7 * k), PfdKind::Sign);
    };

    // 1. the dead-zone grid, in one run: neighbouring points' charges differ by about 0.01 fC, and
    // every point must see the same history
    begin();
    for (int k = -24; k <= 24; ++k) add(0.43 * k, PfdKind::DeadZone);
    end();

    // 2. fb lagging. lockwin: a cycle's pulse is seen at the first reference edge after it starts.
    // The coarse points (12 ps, just outside the dead-zone grid; 300, 1000, 1300 ps for the pump's
    // current) come before the long sweep, after a zero-error cycle: a sweep of outputs high for
    // most of each cycle moves the held control voltage and winds the pump's dump-node servo, and
    // the pump's current and its up/down balance move with them
    // (docs/notes/pfd-bench-pump-servo-windup.md). After the sweep, a small error of the other
    // sign: the servo has been integrating one side's current for some thirty cycles, and the
    // sign must hold there too (290 ps first, back down from T - 19.5 ps before the sign changes).
    begin();
    for (double p : {150.0, 50.0, 75.0, 100.0, 125.0}) add(p, PfdKind::Lockwin);
    add(0, PfdKind::Warmup);
    for (double p : {12.0, 300.0, 1000.0, 1300.0}) add(p, PfdKind::Sign);
    // the set/kill boundary (where the lagger's decision turns from a dead-zone pair to a kill:
    // +41.9 / +55.6 / +75.9 ps at ff / tt / ss with the nominal devices, +29.9 ... +77.9 ps with
    // mismatch seeds 1-3, runs/pfd-boundary.txt): points on both sides at every corner
    for (double p : kBoundaryLag) add(p, PfdKind::Sign);
    add(0, PfdKind::Warmup);
    side(+1);
    add(290, PfdKind::Sign);
    add(-12, PfdKind::Sign);
    end();

    // 3. fb leading. A large fb-leading error's pulse starts before its own reference edge, so it
    // shares its lockwin sample with the cycle before it unless that one is small: a zero-error
    // cycle stands before each lockwin point. Then the coarse points at rest, the sweep, and the
    // judged +12 ps after it.
    begin();
    add(-150, PfdKind::Lockwin);
    add(0, PfdKind::Warmup);
    add(-50, PfdKind::Lockwin);
    add(0, PfdKind::Warmup);
    for (double p : {12.0, 300.0, 1000.0, 1300.0}) add(-p, PfdKind::Sign);
    // the set/kill boundary of fb leading (-47.9 / -60.4 / -79.5 ps at ff / tt / ss, nominal)
    for (double p : kBoundaryLead) add(p, PfdKind::Sign);
    add(0, PfdKind::Warmup);
    side(-1);
    add(12, PfdKind::Sign);
    end();
    return plan;
}

PfdPlan pfd_model_grid() {
    PfdPlan plan;
    const double T = kT * 1e12;
    auto seg = [&](std::initializer_list<std::pair<double, PfdKind>> pts) {
        std::vector<PfdPoint> g = {{0.0, PfdKind::Warmup}};
        for (const auto& p : pts) g.push_back({p.first * 1e-12, p.second});
        g.push_back({0.0, PfdKind::Trailing});
        g.push_back({0.0, PfdKind::Trailing});
        plan.push_back(g);
    };
    seg({{-5, PfdKind::DeadZone}, {0, PfdKind::DeadZone}, {5, PfdKind::DeadZone}, {150, PfdKind::Lockwin},
         {50, PfdKind::Lockwin}});
    seg({{75, PfdKind::Lockwin}, {100, PfdKind::Lockwin}, {125, PfdKind::Lockwin}, {1000, PfdKind::Sign}});
    // 290 ps: back down from T - 19.5 ps before the sign changes (feedback edges 300 ps apart)
    seg({{T - 19.5, PfdKind::Sign}, {290, PfdKind::Sign}, {-1000, PfdKind::Sign}, {-(T - 19.5), PfdKind::Sign}});
    // the set/kill boundary, both signs, a point on each side of it at ff, tt and ss (+41.9 /
    // +55.6 / +75.9 ps and -47.9 / -60.4 / -79.5 ps, runs/pfd-boundary.txt; 50 and 75 ps above count too)
    seg({{40, PfdKind::Sign}, {60, PfdKind::Sign}, {85, PfdKind::Sign}, {-46, PfdKind::Sign}, {-55, PfdKind::Sign}});
    seg({{-66, PfdKind::Sign}, {-75, PfdKind::Sign}, {-85, PfdKind::Sign}, {-30, PfdKind::Sign}, {30, PfdKind::Sign}});
    return plan;
}

std::vector<PfdCycle> transfer_cycles(const std::vector<PfdPoint>& plan, const std::vector<std::size_t>& segment,
                                      const std::vector<PfdCycle>& cycles, std::size_t* skipped) {
    if (plan.size() != cycles.size() || segment.size() != cycles.size())
        throw Error("transfer_cycles: plan, segments and cycles differ in length");
    std::vector<PfdCycle> out;
    std::size_t skip = 0;
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        if (plan[k].kind == PfdKind::Warmup || plan[k].kind == PfdKind::Trailing) continue;
        const bool near = std::fabs(plan[k].phi) > kT - 100e-12;
        const bool after = k > 0 && segment[k - 1] == segment[k] && plan[k - 1].phi > kT - 100e-12;
        const bool before = k + 1 < cycles.size() && segment[k + 1] == segment[k] && plan[k + 1].phi < -(kT - 100e-12);
        if (!near && (after || before)) {
            ++skip;
            continue;
        }
        out.push_back(cycles[k]);
    }
    if (skipped) *skipped = skip;
    return out;
}

TransferError transfer_error(const std::vector<PfdCycle>& cycles, double lo, double hi) {
    if (!(lo >= 0 && hi > lo)) throw Error("transfer_error: needs 0 <= lo < hi");
    TransferError e;
    for (const PfdCycle& c : cycles) {
        if (!std::isfinite(c.phi)) throw Error("transfer_error: a cycle has no phase error");
        const double a = std::fabs(c.phi);
        if (a < lo || a > hi) continue;
        if (!std::isfinite(c.t_up) || !std::isfinite(c.t_dn))
            throw Error("transfer_error: the cycle at " + num(c.phi * 1e12) + " ps has no high time");
        const double err = std::fabs((c.t_up - c.t_dn) - c.phi);
        if (e.points == 0 || err > e.max) {
            e.max = err;
            e.phi = c.phi;
        }
        ++e.points;
    }
    if (e.points == 0)
        throw Error("transfer_error: no cycle with " + num(lo * 1e12) + " ps <= |phi| <= " + num(hi * 1e12) + " ps");
    return e;
}

model::PfdTransfer pfd_transfer(const std::vector<PfdCycle>& cycles) {
    std::vector<const PfdCycle*> s;
    for (const PfdCycle& c : cycles) s.push_back(&c);
    std::sort(s.begin(), s.end(), [](const PfdCycle* a, const PfdCycle* b) { return a->phi < b->phi; });
    model::PfdTransfer t;
    for (std::size_t k = 0; k < s.size();) {
        std::size_t j = k;
        double p = 0, u = 0, d = 0;
        while (j < s.size() && s[j]->phi - s[k]->phi <= 0.05e-12) {
            p += s[j]->phi;
            u += s[j]->t_up;
            d += s[j]->t_dn;
            ++j;
        }
        const double n = double(j - k);
        t.phi_s.push_back(p / n);
        t.t_up_s.push_back(u / n);
        t.t_dn_s.push_back(d / n);
        k = j;
    }
    if (t.phi_s.size() < 2) throw Error("pfd_transfer: fewer than two distinct phase errors");
    for (std::size_t k = 0; k < t.phi_s.size(); ++k)
        if (!(std::fabs(t.phi_s[k]) < kT)) throw Error("pfd_transfer: a phase error outside (-T, T)");
    return t;
}

void LockwinBracket::add(const LockwinBracket& o) {
    max_clear = std::max(max_clear, o.max_clear);
    min_set = std::min(min_set, o.min_set);
}

double LockwinBracket::tau() const {
    if (!std::isfinite(max_clear) || !std::isfinite(min_set) || !(max_clear < min_set)) return NAN;
    return (max_clear + min_set) / 2;
}

LockwinBracket lockwin_bracket(const std::vector<PfdCycle>& cycles, const std::vector<meas::LockwinSample>& samples,
                               const std::vector<double>& ref_edges, int sign) {
    // samples whose largest error is one cycle of this sign with 50 <= |phi| <= 150 ps, every
    // other cycle they see being 50 ps or less
    std::vector<const PfdCycle*> who(ref_edges.size(), nullptr);
    for (const PfdCycle& c : cycles) {
        if (std::isnan(c.lead_rise)) continue;
        auto it = std::lower_bound(ref_edges.begin(), ref_edges.end(), c.lead_rise);
        if (it == ref_edges.end()) continue;
        const std::size_t j = static_cast<std::size_t>(it - ref_edges.begin());
        if (!who[j] || std::fabs(c.phi) > std::fabs(who[j]->phi)) who[j] = &c;
    }
    LockwinBracket b;
    for (std::size_t j = 0; j < samples.size() && j < ref_edges.size(); ++j) {
        if (!who[j] || samples[j].above_clear > 1) continue;
        const PfdCycle& c = *who[j];
        const double m = std::fabs(c.phi);
        if ((sign > 0) != (c.phi > 0) || m < 49e-12 || m > 151e-12) continue;
        if (samples[j].set) b.min_set = std::min(b.min_set, m);
        else b.max_clear = std::max(b.max_clear, m);
    }
    return b;
}

double lockwin_tau(const std::vector<PfdCycle>& cycles, const std::vector<meas::LockwinSample>& samples,
                   const std::vector<double>& ref_edges, int sign) {
    return lockwin_bracket(cycles, samples, ref_edges, sign).tau();
}

PfdMeasurement measure_pfd(const Context& cx, int icp_code, PfdGrid grid) {
    if (icp_code < 1 || icp_code > 15) throw Error("pfdcp: pump code must be 1..15");
    const double vdd = cx.vdd();
    PfdMeasurement m;
    m.icp_code = icp_code;
    m.grid = grid;
    const bool bench = grid == PfdGrid::Bench;
    PfdRun& run = m.run;

    // 1. calibration: three cycles with the feedback's source edge next to the reference's (edges 1
    // and 2 measured; the run stops 50 ps after edge 3); the last one in a fine window (the PFD's
    // latency), the others in coarse windows of 3 ps
    {
        std::vector<PfdPoint> cal(3, PfdPoint{0.0, PfdKind::Warmup});
        cal.back().kind = PfdKind::DeadZone;
        // fb's source edges 7 ps after ref's: never on a corner of ref's source (two breakpoints a
        // hair apart, from the two sources' own arithmetic, stall ngspice)
        const double cal_shift = 7e-12;
        const double fine = 1.8e-12;
        RunResult r = run_deck(cx, [&](double c) { return make_deck(cal, cal_shift, fine, c, 1.15); }, fine,
                               3e-12, icp_code, "pfdcp_cal", run.retries);
        run.seconds_cal = r.seconds;
        const Waves w = waves(r);
        const double th = vdd / 2, hy = 0.1 * vdd;
        const Vec re = meas::edge_times(w.t, w.ref, Slope::Rising, th, hy);
        const Vec fe = meas::edge_times(w.t, w.fb, Slope::Rising, th, hy);
        const Vec ue = meas::edge_times(w.t, w.up, Slope::Rising, th, hy);
        if (re.size() < 3 || fe.size() < 3 || ue.size() < 3)
            throw Error("pfdcp: calibration run shows too few edges (ref " + std::to_string(re.size()) + ", fb " +
                        std::to_string(fe.size()) + ", up " + std::to_string(ue.size()) + ")");
        double off = 0;
        for (std::size_t k = 1; k < 3; ++k) off += (re[k] - ref_rise_src(k)) - (fe[k] - ref_rise_src(k) - cal_shift);
        run.pin_offset = off / 2;
        // the reference buffer's delay, source mid-edge to the PFD's ref pin: the corner's device
        // speed, apart from the PFD (whose latency a faulty detector changes)
        double rd = 0;
        for (std::size_t k = 1; k < 3; ++k) rd += re[k] - (ref_rise_src(k) + kTedge / 2);
        run.ref_delay = rd / 2;
        if (!(run.ref_delay > 2e-12 && run.ref_delay < 200e-12))
            throw Error("pfdcp: calibration run: ref's buffer delay " + num(run.ref_delay * 1e12) + " ps is implausible");
        // the PFD's latency: ref's edge (cycle 2) to up's rise that follows it
        const auto it = std::lower_bound(ue.begin(), ue.end(), re[2]);
        if (it == ue.end()) throw Error("pfdcp: calibration run: up never rises after ref's third edge");
        run.latency = *it - re[2];
        if (!(run.latency > 10e-12 && run.latency < 400e-12))
            throw Error("pfdcp: calibration run: ref-to-up latency " + num(run.latency * 1e12) + " ps is implausible");
    }

    // 2. the grid's segments, side by side
    const PfdPlan segs = bench ? pfdcp_grid() : pfd_model_grid();
    // the step inside edge windows: a 40th of the PFD's latency, 1.5 to 2.2 ps (a 3.1 ps step
    // aborted at tt after 112 cycles; 3.8 ps at ff within two)
    run.step = std::min(2.2e-12, std::max(1.5e-12, run.latency / 40));
    // windows scale with the PFD's latency (129 ps at ss, where they were measured), 0.65 to 1.15
    run.window_scale = std::min(1.15, std::max(0.65, run.latency / 125e-12));
    // the coarse windows' step: a 20th of the latency, and no more than 0.21 of the reference
    // buffer's delay (3.4 ps at ff: the fast corner's edges, which a faulty detector's longer
    // latency does not slow; 4.48 ps from a slow detector's latency stopped an ff run,
    // docs/notes/pfd-bench-fault-ff-stall.md), 3 to 5 ps (5 ps stopped a calibration run at ff,
    // latency 69 ps, 37 ps after a reference edge)
    run.step_coarse = std::min(5e-12, std::max(3e-12, std::min(run.latency / 20, 0.21 * run.ref_delay)));

    struct Segment {
        Waves w;
        std::vector<PfdCycle> cycles;
        std::vector<meas::LockwinSample> lockwin;
        Vec ref_edges;
        double seconds = 0;
        int retries = 0;
    };
    std::vector<Segment> out(segs.size());
    std::vector<std::function<void()>> tasks;
    for (std::size_t s = 0; s < segs.size(); ++s) {
        tasks.push_back([&, s]() {
            const std::vector<PfdPoint>& plan = segs[s];
            Segment& o = out[s];
            const std::string tag = "pfdcp_run" + std::to_string(s + 1);
            RunResult r = run_deck(
                cx, [&](double c) { return make_deck(plan, run.pin_offset, run.step, c, run.window_scale); }, run.step,
                run.step_coarse, icp_code, tag, o.retries);
            o.seconds = r.seconds;
            o.w = waves(r);
            const std::size_t n = plan.size() - 2;  // the trailing points only close the last window
            o.cycles = meas::pfd_cycles(o.w.t, o.w.ref, o.w.fb, o.w.up, o.w.dn, o.w.i, vdd, 0.4 * run.latency, n);
            for (std::size_t k = 0; k < n; ++k)
                if (std::fabs(o.cycles[k].phi - plan[k].phi) > 3e-12)
                    throw Error("pfdcp: " + tag + ": cycle " + std::to_string(k) + " has phase error " +
                                num(o.cycles[k].phi * 1e12) + " ps at the pins against a target of " +
                                num(plan[k].phi * 1e12) + " ps");
            o.ref_edges = meas::edge_times(o.w.t, o.w.ref, Slope::Rising, vdd / 2, 0.1 * vdd);
            o.lockwin = meas::lockwin_samples(o.w.t, o.w.wide, vdd, o.ref_edges, o.cycles, kT / 2, 150e-12, 50e-12);
        });
    }
    const auto t_run = std::chrono::steady_clock::now();
    run_parallel(tasks, Context::jobs());
    run.seconds_run = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_run).count();

    // the segments joined in the plan's order: each cycle keeps its segment, its waveforms and its
    // lockwin sample (the first one whose reference edge comes at or after its leading rise)
    run.segments = segs.size();
    std::vector<std::ptrdiff_t> sample_of_cycle;
    run.vctrl_min = INFINITY;
    run.vctrl_max = -INFINITY;
    for (std::size_t s = 0; s < segs.size(); ++s) {
        const Segment& o = out[s];
        const std::size_t base = run.lockwin.size();
        for (std::size_t k = 0; k < o.cycles.size(); ++k) {
            run.plan.push_back(segs[s][k]);
            run.cycles.push_back(o.cycles[k]);
            run.segment.push_back(s);
            std::ptrdiff_t j = -1;
            if (!std::isnan(o.cycles[k].lead_rise)) {
                auto it = std::lower_bound(o.ref_edges.begin(), o.ref_edges.end(), o.cycles[k].lead_rise);
                const std::size_t i = static_cast<std::size_t>(it - o.ref_edges.begin());
                if (i < o.lockwin.size()) j = static_cast<std::ptrdiff_t>(base + i);
            }
            sample_of_cycle.push_back(j);
        }
        run.lockwin.insert(run.lockwin.end(), o.lockwin.begin(), o.lockwin.end());
        run.seconds_segment.push_back(o.seconds);
        run.retries += o.retries;
        run.timepoints += o.w.t.size();
        run.vctrl_min = std::min(run.vctrl_min, *std::min_element(o.w.vctrl.begin(), o.w.vctrl.end()));
        run.vctrl_max = std::max(run.vctrl_max, *std::max_element(o.w.vctrl.begin(), o.w.vctrl.end()));
    }
    const std::size_t n = run.cycles.size();
    const auto& cyc = run.cycles;
    const auto& plan = run.plan;
    auto wave_of = [&](std::size_t k) -> const Waves& { return out[run.segment[k]].w; };

    // pump current from the charge's slope
    Vec phi_all, q_all;
    for (const PfdCycle& c : cyc) {
        phi_all.push_back(c.phi);
        q_all.push_back(c.q);
    }
    m.i_up = bench ? meas::charge_slope(phi_all, q_all, 290e-12, 1310e-12) : NAN;
    m.i_dn = bench ? meas::charge_slope(phi_all, q_all, -1310e-12, -290e-12) : NAN;
    // the pump's current itself, inside the long pulses of +-1000 ps (500..900 ps into the window)
    {
        const std::size_t a = cycle_near(plan, 1000e-12, PfdKind::Sign);
        const std::size_t b = cycle_near(plan, -1000e-12, PfdKind::Sign);
        const Waves &wa = wave_of(a), &wb = wave_of(b);
        m.i_plateau_up = meas::time_mean(wa.t, wa.i, cyc[a].w0 + 500e-12, cyc[a].w0 + 900e-12);
        m.i_plateau_dn = -meas::time_mean(wb.t, wb.i, cyc[b].w0 + 500e-12, cyc[b].w0 + 900e-12);
        const double ip = std::max(m.i_plateau_up, m.i_plateau_dn);
        m.i_pump = ip > 0 ? ip : NAN;
    }

    // sign range and its grid
    Vec sp, sq, pos, neg;
    for (std::size_t k = 0; k < n; ++k) {
        if (plan[k].kind != PfdKind::Sign && plan[k].kind != PfdKind::Lockwin) continue;
        sp.push_back(cyc[k].phi);
        sq.push_back(cyc[k].q);
        (cyc[k].phi > 0 ? pos : neg).push_back(std::fabs(cyc[k].phi));
    }
    if (bench) {
        m.sign = meas::sign_range(sp, sq);
        const double lo = 10e-12, hi = kT - 20e-12;
        m.grid_step_max = std::max(meas::grid_step_max(pos, lo, hi), meas::grid_step_max(neg, lo, hi));
        m.grid_step_end = std::max(meas::grid_step_max(pos, kT - 120e-12, hi), meas::grid_step_max(neg, kT - 120e-12, hi));
        m.grid_step_half = std::max(meas::grid_step_max(pos, kT / 2 - 10e-12, kT / 2 + 10e-12),
                                    meas::grid_step_max(neg, kT / 2 - 10e-12, kT / 2 + 10e-12));
    } else {
        m.sign.range = m.sign.max_pos = m.sign.max_neg = m.sign.first_wrong = NAN;
        m.grid_step_max = m.grid_step_end = m.grid_step_half = NAN;
    }

    // dead zone, reset pulse
    Vec dp, dq;
    const PfdCycle* zero = nullptr;
    for (std::size_t k = 0; k < n; ++k) {
        if (plan[k].kind != PfdKind::DeadZone) continue;
        dp.push_back(cyc[k].phi);
        dq.push_back(cyc[k].q);
        m.reset_pulse_max = std::max(m.reset_pulse_max, cyc[k].t_both);
        if (!zero || std::fabs(cyc[k].phi) < std::fabs(zero->phi)) zero = &cyc[k];
    }
    if (!zero) throw Error("pfdcp: the plan has no dead-zone point");
    m.dead_zone_measured = bench && std::isfinite(m.i_pump);
    if (m.dead_zone_measured) m.dead_zone = meas::dead_zone(dp, dq, m.i_pump, 10e-12, 0.1, 0.05e-12);
    else m.dead_zone.width = m.dead_zone.from = m.dead_zone.to = m.dead_zone.min_slope = m.dead_zone.grid_step = NAN;
    m.offset_q = zero->q;
    m.reset_pulse = zero->t_both;
    m.up_zero = zero->t_up;
    m.dn_zero = zero->t_dn;

    // the pump's turn-on: a long up pulse (+1000 ps) and a long dn pulse (-1000 ps). Its rise: the
    // gate's crossing to the current's first crossing of 90 % of its plateau (400..800 ps after
    // the gate); its charge delay: the charge short of that plateau over the first 400 ps, as a time
    for (double target : {1000e-12, -1000e-12}) {
        const std::size_t k = cycle_near(plan, target, PfdKind::Sign);
        const PfdCycle& c = cyc[k];
        const Waves& w = wave_of(k);
        if (std::isnan(c.lead_rise)) {  // the leading output never rose in this cycle: no figure
            m.pump_turn_on = m.pump_charge_delay = NAN;
            break;
        }
        const double p0 = c.lead_rise + 400e-12, p1 = c.lead_rise + 800e-12;
        const double plateau = meas::time_mean(w.t, w.i, p0, p1);
        Vec mag(w.i.size());
        for (std::size_t i = 0; i < w.i.size(); ++i) mag[i] = target > 0 ? w.i[i] : -w.i[i];
        const Vec x = meas::edge_times(w.t, mag, Slope::Rising, 0.9 * std::fabs(plateau), 0.0, c.lead_rise - 20e-12);
        if (x.empty() || x.front() > p0 || (target > 0) != (plateau > 0)) {
            m.pump_turn_on = m.pump_charge_delay = NAN;
            break;
        }
        m.pump_turn_on = std::max(m.pump_turn_on, x.front() - c.lead_rise);
        m.pump_charge_delay = std::max(m.pump_charge_delay, meas::turn_on_delay(w.t, w.i, c.lead_rise, p0, p1));
    }

    // the lagging output outside the dead zone (R1)
    for (const PfdCycle& c : cyc) {
        if (c.lag_pulse > 0) m.both_pulse_phi_max = std::max(m.both_pulse_phi_max, std::fabs(c.phi));
        if (c.lead_at_lag < 0.5) continue;
        ++m.outside_cycles;
        m.lag_pulse_max = std::max(m.lag_pulse_max, c.lag_pulse);
    }

    // lockwin (R4)
    for (const auto& s : run.lockwin) {
        if (s.expect < 0) continue;
        ++m.lockwin_checked;
        if (s.set != (s.expect == 1)) ++m.lockwin_errors;
    }
    auto sample_of = [&](std::size_t k) -> const meas::LockwinSample* {
        return sample_of_cycle[k] < 0 ? nullptr : &run.lockwin[static_cast<std::size_t>(sample_of_cycle[k])];
    };
    // 1: the flag as R4 requires, 0: not, -1: not determined (the cycle has no pulse of its own, or
    // its sample also sees another error above 50 ps)
    auto flag = [&](double target, bool want_set) {
        const meas::LockwinSample* s = sample_of(cycle_near(plan, target, PfdKind::Lockwin));
        if (!s || s->above_clear > 1) return -1;
        return s->set == want_set ? 1 : 0;
    };
    m.lw_set_pos150 = flag(150e-12, true);
    m.lw_clear_pos50 = flag(50e-12, false);
    if (bench) {
        m.lw_set_neg150 = flag(-150e-12, true);
        m.lw_clear_neg50 = flag(-50e-12, false);
    }
    m.lw_clear_dead_zone = 1;
    for (std::size_t k = 0; k < n; ++k) {
        if (plan[k].kind != PfdKind::DeadZone) continue;
        const meas::LockwinSample* s = sample_of(k);
        if (!s || s->above_clear > 0) m.lw_clear_dead_zone = std::min(m.lw_clear_dead_zone, -1);
        else if (s->set) m.lw_clear_dead_zone = 0;
    }
    LockwinBracket pos_b, neg_b;
    for (const Segment& o : out) {
        pos_b.add(lockwin_bracket(o.cycles, o.lockwin, o.ref_edges, +1));
        neg_b.add(lockwin_bracket(o.cycles, o.lockwin, o.ref_edges, -1));
    }
    m.lw_tau_pos = pos_b.tau();
    m.lw_tau_neg = neg_b.tau();

    // the transfer's error outside the dead zone, over the judged cycles. A cycle, itself not within
    // 100 ps of T, right after an fb-lagging one within 100 ps of T is left out (counted in
    // transfer_err_skipped): the earlier cycle's up pulse ends after the next reference edge,
    // inside this cycle's window, so the window's high time holds the end of the earlier pulse (+55 ps at tt at 290 ps after
    // T - 19.5 ps), which is no error of this edge's transfer; and a cycle right before one whose fb
    // edge leads by more than T - 100 ps: that edge comes less than 100 ps after this cycle's
    // reference edge and its window opens before this cycle's pulse ends (-37 ps at -1000 ps before
    // -(T - 19.5 ps) in the model's grid). Inside the sweep near T each window gets the earlier
    // pulse's end and gives its own end to the next, about the same.
    {
        const std::vector<PfdCycle> judged = transfer_cycles(plan, run.segment, cyc, &m.transfer_err_skipped);
        m.transfer_err = transfer_error(judged, 10e-12, kT - 20e-12);
        m.transfer_err_near = transfer_error(judged, 10e-12, 300e-12);
    }
    m.transfer = pfd_transfer(cyc);
    return m;
}

model::Lockwin lockwin_model(const PfdMeasurement& m) {
    if (!std::isfinite(m.lw_tau_pos)) throw Error("pfdcp: the lockwin threshold is not bracketed by the 50..150 ps points");
    model::Lockwin l;
    l.tau_s = m.lw_tau_pos;
    return l;
}

}  // namespace rannoch::bench
