// pfd_transfer: the PFD-and-pump run and its measurement; see pfd_transfer.hpp.
#include "pfd_transfer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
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
constexpr double kTmax = 50e-12;      // the solver's largest step, between edge windows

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

// The feedback source and the step pilot for a plan. fb's source edge k starts at the reference
// source's edge k plus pin_offset plus the target (both sources' edges last 25 ps, so the spacing
// of their mid-points is the same).
// Windows after each source edge, times scale: reference rise 360 ps (PFD, lockwin's set, capture
// and clear), reference fall 300 ps, feedback rise 320 ps, feedback fall 250 ps. A design-time run at
// ss showed activity above 5 mV/ps on some node up to 356, 249, 315 and 131 ps after them; the
// falling edges' windows are longer than that, because a faulty detector (the planted window fault)
// still switched 130 ps after fb's falling edge at tt, and a step left to grow there stops ngspice.
Deck make_deck(const std::vector<PfdPoint>& plan, double pin_offset, double step, double scale) {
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

    // pilot windows
    const double w_rr = 360e-12 * scale, w_rf = 300e-12 * scale, w_fr = 320e-12 * scale, w_ff = 250e-12 * scale;
    std::vector<std::pair<double, double>> win;
    // a window opens 13 ps before its edge and the gate is fully on 3 ps before it: the gate's
    // corners never fall on a source's own corner (two breakpoints a hair apart stall ngspice)
    auto add = [&](double e, double w) { win.push_back({e - 13e-12, e + kTedge + w}); };
    for (std::size_t k = 0; k <= n; ++k) {
        add(ref_rise_src(k), w_rr);
        add(ref_rise_src(k) + kT / 2, w_rf);
    }
    for (std::size_t k = 0; k < n; ++k) {
        add(fb_start[k], w_fr);
        add(fb_fall[k], w_ff);
    }
    std::sort(win.begin(), win.end());
    std::vector<std::pair<double, double>> merged;
    for (auto& w : win) {
        if (!merged.empty() && w.first <= merged.back().second + 20e-12) merged.back().second = std::max(merged.back().second, w.second);
        else merged.push_back(w);
    }
    // the gate (0 outside, 1 inside a window) and the sine's phase, which restarts at each window's
    // opening, so that every edge sees the same steps relative to its window
    std::vector<std::pair<double, std::string>> g = {{0.0, "0"}}, ph = {{0.0, "0"}};
    for (auto& w : merged) {
        if (w.first >= d.tstop) break;
        const double len = (w.second - w.first) * 1e12;  // ps
        g.push_back({w.first, "0"});
        g.push_back({w.first + 10e-12, "1"});
        g.push_back({w.second, "1"});
        g.push_back({w.second + 10e-12, "0"});
        ph.push_back({w.first, "0"});
        ph.push_back({w.second + 10e-12, num(len + 10)});
        ph.push_back({w.second + 15e-12, "0"});  // back to 0 only once the gate is off
    }
    // The sine's frequency for a given mean step, from its truncation error (trap, reltol 1e-3,
    // trtol 7): 100 GHz gives about 1.3 ps.
    const double f = 100e9 * 1.31e-12 / step;
    d.pilot = pwl_line("Vpg pg 0", g) + "\n" + pwl_line("Vph ph 0", ph) + "\nBpil pil 0 V='v(pg)*sin(" +
              num(2 * M_PI * f * 1e-12) + "*v(ph))'\nCpil pil 0 1p";
    char note[64];
    std::snprintf(note, sizeof note, "%.2g ps", step * 1e12);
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

const PfdCycle& cycle_near(const std::vector<PfdCycle>& c, const std::vector<PfdPoint>& plan, double target, PfdKind kind) {
    const PfdCycle* best = nullptr;
    double bd = INFINITY;
    for (std::size_t k = 0; k < c.size(); ++k) {
        if (plan[k].kind != kind) continue;
        const double d = std::fabs(plan[k].phi - target);
        if (d < bd) {
            bd = d;
            best = &c[k];
        }
    }
    if (!best || bd > 1e-12) throw Error("pfdcp: the plan has no point at " + num(target * 1e12) + " ps");
    return *best;
}

}  // namespace

std::vector<PfdPoint> pfdcp_grid() {
    std::vector<PfdPoint> g;
    auto add = [&](double phi_ps, PfdKind k) { g.push_back({phi_ps * 1e-12, k}); };
    const double T = kT * 1e12;
    add(0, PfdKind::Warmup);
    add(0, PfdKind::Warmup);
    for (int k = -27; k <= 27; ++k) add(0.38 * k, PfdKind::DeadZone);
    // lockwin: a cycle's pulse is seen at the first reference edge after it starts, so a large
    // fb-leading error (its pulse starts before its own reference edge) shares its sample with the
    // cycle before it unless that one is small: a zero-error cycle stands before each
    for (double p : {150.0, 50.0, 75.0, 100.0, 125.0}) add(p, PfdKind::Lockwin);
    add(0, PfdKind::Warmup);
    add(-150, PfdKind::Lockwin);
    add(0, PfdKind::Warmup);
    add(-50, PfdKind::Lockwin);
    auto side = [&](double s) {
        for (double p : {12.0, 30.0, 300.0, 1000.0, 1300.0}) add(s * p, PfdKind::Sign);
        for (int k = -3; k <= 3; ++k) add(s * (T / 2 + 4.5 * k), PfdKind::Sign);
        for (double p : {2100.0, 2700.0}) add(s * p, PfdKind::Sign);
        for (int k = 22; k >= 0; --k) add(s * (T - 19.5 - 4.6 * k), PfdKind::Sign);
    };
    side(+1);
    add(290, PfdKind::Sign);  // back down from T - 19.5 ps before the sign changes
    side(-1);
    add(0, PfdKind::Trailing);
    add(0, PfdKind::Trailing);
    return g;
}

std::vector<PfdPoint> pfd_model_grid() {
    std::vector<PfdPoint> g;
    auto add = [&](double phi_ps, PfdKind k) { g.push_back({phi_ps * 1e-12, k}); };
    const double T = kT * 1e12;
    add(0, PfdKind::Warmup);
    add(0, PfdKind::Warmup);
    for (double p : {-8.0, -3.0, 0.0, 3.0, 8.0}) add(p, PfdKind::DeadZone);
    for (double p : {150.0, 50.0, 75.0, 100.0, 125.0}) add(p, PfdKind::Lockwin);
    for (double p : {1000.0, T - 19.5, 290.0, -1000.0, -(T - 19.5)}) add(p, PfdKind::Sign);
    add(0, PfdKind::Trailing);
    add(0, PfdKind::Trailing);
    return g;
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

double lockwin_tau(const std::vector<PfdCycle>& cycles, const std::vector<meas::LockwinSample>& samples,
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
    double max_clear = -INFINITY, min_set = INFINITY;
    for (std::size_t j = 0; j < samples.size() && j < ref_edges.size(); ++j) {
        if (!who[j] || samples[j].above_clear > 1) continue;
        const PfdCycle& c = *who[j];
        const double m = std::fabs(c.phi);
        if ((sign > 0) != (c.phi > 0) || m < 49e-12 || m > 151e-12) continue;
        if (samples[j].set) min_set = std::min(min_set, m);
        else max_clear = std::max(max_clear, m);
    }
    if (!std::isfinite(max_clear) || !std::isfinite(min_set) || !(max_clear < min_set)) return NAN;
    return (max_clear + min_set) / 2;
}

PfdMeasurement measure_pfd(const Context& cx, int icp_code, PfdGrid grid) {
    if (icp_code < 1 || icp_code > 15) throw Error("pfdcp: pump code must be 1..15");
    const double vdd = cx.vdd();
    PfdMeasurement m;
    m.icp_code = icp_code;
    m.grid = grid;
    const bool bench = grid == PfdGrid::Bench;
    PfdRun& run = m.run;

    // 1. calibration: three cycles with the feedback's source edge next to the reference's
    {
        std::vector<PfdPoint> cal(4, PfdPoint{0.0, PfdKind::Warmup});
        cal.back().kind = PfdKind::Trailing;
        // fb's source edges 7 ps after ref's: never on a corner of ref's source (two breakpoints a
        // hair apart, from the two sources' own arithmetic, stall ngspice)
        const double cal_shift = 7e-12;
        const Deck d = make_deck(cal, cal_shift, 1.8e-12, 1.15);
        RunResult r = cx.run("pfdcp", deck_vars(d, icp_code), "pfdcp_cal");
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
        // the PFD's latency: ref's edge (cycle 2) to up's rise that follows it
        const auto it = std::lower_bound(ue.begin(), ue.end(), re[2]);
        if (it == ue.end()) throw Error("pfdcp: calibration run: up never rises after ref's third edge");
        run.latency = *it - re[2];
        if (!(run.latency > 10e-12 && run.latency < 400e-12))
            throw Error("pfdcp: calibration run: ref-to-up latency " + num(run.latency * 1e12) + " ps is implausible");
    }

    // 2. the run
    run.plan = bench ? pfdcp_grid() : pfd_model_grid();
    // the step inside edge windows: a 40th of the PFD's latency, 1.5 to 2.2 ps (a 3.1 ps step
    // aborted at tt after 112 cycles; 3.8 ps at ff within two)
    run.step = std::min(2.2e-12, std::max(1.5e-12, run.latency / 40));
    // windows scale with the PFD's latency (129 ps at ss, where they were measured), 0.65 to 1.15
    run.window_scale = std::min(1.15, std::max(0.65, run.latency / 125e-12));
    const Deck d = make_deck(run.plan, run.pin_offset, run.step, run.window_scale);
    RunResult r = cx.run("pfdcp", deck_vars(d, icp_code), "pfdcp_run");
    run.seconds_run = r.seconds;
    const Waves w = waves(r);
    run.timepoints = w.t.size();
    run.vctrl_min = *std::min_element(w.vctrl.begin(), w.vctrl.end());
    run.vctrl_max = *std::max_element(w.vctrl.begin(), w.vctrl.end());
    const std::size_t n = run.plan.size() - 2;  // the trailing points only close the last window
    run.cycles = meas::pfd_cycles(w.t, w.ref, w.fb, w.up, w.dn, w.i, vdd, 0.4 * run.latency, n);
    for (std::size_t k = 0; k < n; ++k)
        if (std::fabs(run.cycles[k].phi - run.plan[k].phi) > 3e-12)
            throw Error("pfdcp: cycle " + std::to_string(k) + " has phase error " + num(run.cycles[k].phi * 1e12) +
                        " ps at the pins against a target of " + num(run.plan[k].phi * 1e12) + " ps");
    const auto& cyc = run.cycles;
    const auto& plan = run.plan;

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
        const PfdCycle& a = cycle_near(cyc, plan, 1000e-12, PfdKind::Sign);
        const PfdCycle& b = cycle_near(cyc, plan, -1000e-12, PfdKind::Sign);
        m.i_plateau_up = meas::time_mean(w.t, w.i, a.w0 + 500e-12, a.w0 + 900e-12);
        m.i_plateau_dn = -meas::time_mean(w.t, w.i, b.w0 + 500e-12, b.w0 + 900e-12);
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
        const PfdCycle& c = cycle_near(cyc, plan, target, PfdKind::Sign);
        if (std::isnan(c.lead_rise)) {  // the leading output never rose in this cycle: no figure
            m.pump_turn_on = m.pump_charge_delay = NAN;
            break;
        }
        const double p0 = c.lead_rise + 400e-12, p1 = c.lead_rise + 800e-12;
        const double plateau = meas::time_mean(w.t, w.i, p0, p1);
        Vec mag(w.i.size());
        for (std::size_t k = 0; k < w.i.size(); ++k) mag[k] = target > 0 ? w.i[k] : -w.i[k];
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
    const Vec ref_edges = meas::edge_times(w.t, w.ref, Slope::Rising, vdd / 2, 0.1 * vdd);
    run.lockwin = meas::lockwin_samples(w.t, w.wide, vdd, ref_edges, cyc, kT / 2, 150e-12, 50e-12);
    for (const auto& s : run.lockwin) {
        if (s.expect < 0) continue;
        ++m.lockwin_checked;
        if (s.set != (s.expect == 1)) ++m.lockwin_errors;
    }
    auto sample_of = [&](const PfdCycle& c) -> const meas::LockwinSample* {
        if (std::isnan(c.lead_rise)) return nullptr;
        auto it = std::lower_bound(ref_edges.begin(), ref_edges.end(), c.lead_rise);
        const std::size_t j = static_cast<std::size_t>(it - ref_edges.begin());
        return j < run.lockwin.size() ? &run.lockwin[j] : nullptr;
    };
    // 1: the flag as R4 requires, 0: not, -1: not determined (the cycle has no pulse of its own, or
    // its sample also sees another error above 50 ps)
    auto flag = [&](double target, bool want_set) {
        const meas::LockwinSample* s = sample_of(cycle_near(cyc, plan, target, PfdKind::Lockwin));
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
        const meas::LockwinSample* s = sample_of(cyc[k]);
        if (!s || s->above_clear > 0) m.lw_clear_dead_zone = std::min(m.lw_clear_dead_zone, -1);
        else if (s->set) m.lw_clear_dead_zone = 0;
    }
    m.lw_tau_pos = lockwin_tau(cyc, run.lockwin, ref_edges, +1);
    m.lw_tau_neg = lockwin_tau(cyc, run.lockwin, ref_edges, -1);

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
