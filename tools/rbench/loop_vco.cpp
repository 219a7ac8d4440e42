// The oscillator's law at the corner for the loop bench's behavioural oscillator (loop_parts.hpp).
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "loop_parts.hpp"

namespace rannoch::bench {

using meas::Error;
using meas::Vec;

std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

void fit_vco_law(VcoLaw& law) {
    law.worst_residual_hz = 0;
    bool any = false;
    for (int b = 0; b < 16; ++b) {
        law.have[b] = !law.v[b].empty();
        if (!law.have[b]) continue;
        if (law.v[b].size() != law.f[b].size()) throw Error("loop: the oscillator's law has unequal lists for band " + std::to_string(b));
        const double lo = *std::min_element(law.v[b].begin(), law.v[b].end());
        const double hi = *std::max_element(law.v[b].begin(), law.v[b].end());
        const int order = std::min<int>(law.v[b].size() >= 9 ? 4 : law.v[b].size() >= 6 ? 3 : 2, static_cast<int>(law.v[b].size()) - 1);
        if (order < 1) throw Error("loop: one point is no law for band " + std::to_string(b));
        law.fit[b] = meas::polyfit(law.v[b], law.f[b], order, 0.5 * (lo + hi));
        law.worst_residual_hz = std::max(law.worst_residual_hz, meas::poly_residual(law.fit[b], law.v[b], law.f[b]));
        law.v_lo[b] = lo;
        law.v_hi[b] = hi;
        any = true;
    }
    if (!any) throw Error("loop: the oscillator's law has no band");
}

VcoLaw law_from_table(const model::VcoTable& table, const std::string& source) {
    VcoLaw law;
    for (int b = 0; b < 16; ++b) {
        if (table.f_hz[b].size() != table.vctrl.size())
            throw Error("loop: the oscillator's table has " + std::to_string(table.f_hz[b].size()) + " points for band " +
                        std::to_string(b) + " on a grid of " + std::to_string(table.vctrl.size()));
        law.v[b] = table.vctrl;
        law.f[b] = table.f_hz[b];
    }
    fit_vco_law(law);
    law.source = source;
    return law;
}

Preset choose_preset(const VcoLaw& law, double f_target, double v_lo, double v_hi) {
    const double mid = 0.5 * (v_lo + v_hi);
    Preset best;
    double best_dist = 1e9;
    for (int b = 0; b < 16; ++b) {
        if (!law.have[b]) continue;
        const double lo = std::max(v_lo, law.v_lo[b]), hi = std::min(v_hi, law.v_hi[b]);
        if (!(hi > lo)) continue;
        const double flo = law.fit[b](lo) - f_target, fhi = law.fit[b](hi) - f_target;
        if ((flo > 0) == (fhi > 0)) continue;
        const double v = meas::poly_solve(law.fit[b], f_target, lo, hi);
        if (std::fabs(v - mid) < best_dist) {
            best_dist = std::fabs(v - mid);
            best.band = b;
            best.vctrl = v;
        }
    }
    if (best_dist > 1e8) {
        double fmax = 0;
        int bmax = -1;
        for (int b = 0; b < 16; ++b)
            for (double x : law.f[b])
                if (x > fmax) {
                    fmax = x;
                    bmax = b;
                }
        throw Error("loop: no measured band reaches " + num(f_target * 1e-9) + " GHz inside the window (the fastest " +
                    "point measured: " + num(fmax * 1e-9) + " GHz in band " + std::to_string(bmax) + ")");
    }
    return best;
}

std::string fctl_expression(const VcoLaw& law) {
    const std::string h = "(0.5*vdd)";
    const std::string code = "(u(v(band0)-" + h + ")+2*u(v(band1)-" + h + ")+4*u(v(band2)-" + h + ")+8*u(v(band3)-" + h + "))";
    const std::string sel = "(u(v(sel0)-" + h + ")+2*u(v(sel1)-" + h + "))";
    // nested choice on the band code; each law a polynomial in (v(vctrl) - x0), in Hz
    std::string f = "0";
    for (int b = 15; b >= 0; --b) {
        if (!law.have[b]) continue;
        std::string p;
        const meas::Poly& q = law.fit[b];
        const std::string u = "(v(vctrl)-" + num(q.x0) + ")";
        for (std::size_t k = q.c.size(); k-- > 0;) {
            p = p.empty() ? num(q.c[k]) : "(" + num(q.c[k]) + "+" + u + "*" + p + ")";
        }
        f = "(abs(" + code + "-" + std::to_string(b) + ")<0.5 ? " + p + " : " + f + ")";
    }
    // d_osc's frequency is 1 MHz + 1 GHz x this control (a zero control stays a positive frequency)
    return f + "*1e-9/(2*(5+" + sel + "))-1e-3";
}

namespace {

constexpr double kLevel = 1.0e-9;   // each level's length: three periods or more after kSkip from 4 GHz
constexpr double kSkip = 0.25e-9;   // settling inside a level before its edges count
constexpr double kEdge = 20e-12;    // the staircases' edges
constexpr double kStart = 0.5e-9;   // the first level's extra length (the ring starts)
constexpr double kNear = 0.015;     // the preset band's points about its f_target voltage, V

struct Level {
    int band;
    double vctrl;
};

// Runs one staircase of levels; returns the frequency in each, 0 where the oscillator ran fewer than
// two whole cycles in the level's window.
Vec run_levels(const Context& cx, const std::vector<Level>& levels, const std::string& tag, double& seconds) {
    const double vdd = cx.vdd();
    std::array<std::string, 4> pb;
    std::string pv;
    auto add = [](std::string& s, double t, double v) {
        if (!s.empty()) s += " ";
        s += num(t) + " " + num(v);
    };
    double t = 0;
    for (std::size_t k = 0; k < levels.size(); ++k) {
        const double start = k == 0 ? 0 : kStart + k * kLevel;
        for (int bit = 0; bit < 4; ++bit) {
            const double v = (levels[k].band >> bit) & 1 ? vdd : 0;
            if (k == 0) add(pb[bit], 0, v);
            else add(pb[bit], start + kEdge, v);
        }
        if (k == 0) add(pv, 0, levels[k].vctrl);
        else add(pv, start + kEdge, levels[k].vctrl);
        const double end = kStart + (k + 1) * kLevel;
        for (int bit = 0; bit < 4; ++bit) add(pb[bit], end, (levels[k].band >> bit) & 1 ? vdd : 0);
        add(pv, end, levels[k].vctrl);
        t = end;
    }
    Vars vars{{"pwl_b0", pb[0]}, {"pwl_b1", pb[1]}, {"pwl_b2", pb[2]}, {"pwl_b3", pb[3]}, {"pwl_vctrl", pv},
              {"tstop", num(t)}, {"t_level", num(kLevel)}};
    RunResult run = cx.run("loop_vco", vars, tag);
    seconds += run.seconds;
    const auto& tr = run.data.plot("transient");
    const Vec& time = tr.scale();
    Vec ck = meas::edge_times(time, tr.real("v(ckp)"), meas::Slope::Rising, vdd / 2, 0.1 * vdd);
    Vec f;
    for (std::size_t k = 0; k < levels.size(); ++k) {
        const double t1 = kStart + (k + 1) * kLevel, t0 = (k == 0 ? 0 : kStart + k * kLevel) + kSkip;
        Vec e = meas::window(ck, t0, t1);
        // fewer than three edges: below about 3 GHz, far from the loop's band; no point (0)
        f.push_back(e.size() < 3 ? 0.0 : 1.0 / meas::periods(e).mean);
    }
    return f;
}

}  // namespace

VcoLaw measure_vco_law(const Context& cx, double f_target, double v_lo, double v_hi) {
    const auto t0 = std::chrono::steady_clock::now();
    VcoLaw law;
    const double mid = 0.5 * (v_lo + v_hi);
    // the band that reaches f_target at the middle of the window, from two bands at the middle: the
    // bank's step between them taken as geometric (it is near-geometric, but its size changes with
    // the corner: about 7 % a code at tt, 5 % at ss, 10 % at ff near 4.8 GHz, runs/osc-ci.txt)
    constexpr int kProbeA = 0, kProbeB = 4;
    const Vec fp = run_levels(cx, {{kProbeA, mid}, {kProbeB, mid}}, "vco_probe", law.seconds);
    if (!(fp[0] > 0) || !(fp[1] > 0) || !(fp[0] > fp[1]))
        throw Error("loop: the oscillator's probe at " + num(mid) + " V gave " + num(fp[0] * 1e-9) + " GHz in band " +
                    std::to_string(kProbeA) + " and " + num(fp[1] * 1e-9) + " GHz in band " + std::to_string(kProbeB) +
                    " (the lower code must be the faster)");
    const double step = std::log(fp[0] / fp[1]) / (kProbeB - kProbeA);
    int guess = kProbeA + static_cast<int>(std::lround(std::log(fp[0] / f_target) / step));
    guess = std::clamp(guess, 1, 14);
    // the predicted band across the window; its neighbours at the window's ends, a straight law
    // that stands in only if the logic steps the band (the loop then runs away from the preset).
    // Two staircases side by side. A level's frequency carries its staircase's history by a few
    // 1e-4 (the filtered bias, byp low, holds its operating point's value and what the earlier
    // levels did to it): in the single staircase of seven levels the predicted band's three came
    // after both of one neighbour's and read about 0.05 % higher at tt than they do here, opening
    // their own staircase (runs/loop-times.txt, design-time runs of fb6b519).
    std::vector<Level> own, nb;
    for (double v : {v_lo, mid, v_hi}) own.push_back({guess, v});
    for (int b : {guess - 1, guess + 1})
        for (double v : {v_lo, v_hi}) nb.push_back({b, v});
    Vec f_own, f_nb;
    double s_own = 0, s_nb = 0;
    run_parallel({[&]() { f_own = run_levels(cx, own, "vco_law", s_own); },
                  [&]() { f_nb = run_levels(cx, nb, "vco_law_nb", s_nb); }},
                 std::min(Context::jobs(), 2));
    law.seconds += s_own + s_nb;
    std::vector<Level> levels = nb;
    levels.insert(levels.end(), own.begin(), own.end());
    Vec f = f_nb;
    f.insert(f.end(), f_own.begin(), f_own.end());
    for (std::size_t k = 0; k < levels.size(); ++k) {
        if (!(f[k] > 0)) continue;
        law.v[levels[k].band].push_back(levels[k].vctrl);
        law.f[levels[k].band].push_back(f[k]);
    }
    for (int k = 0; k < 2; ++k) {
        const int b = k == 0 ? kProbeA : kProbeB;
        if (guess - 1 <= b && b <= guess + 1) {
            law.v[b].push_back(mid);
            law.f[b].push_back(fp[k]);
        }
    }
    for (int b = 0; b < 16; ++b)
        if (law.v[b].size() < 2) {  // one point is no law
            law.v[b].clear();
            law.f[b].clear();
        }
    fit_vco_law(law);
    // the preset band, measured again close to its f_target voltage, so that the law is right where
    // the loop settles (a quadratic through three points across the window errs there by up to
    // about 0.2 %)
    const Preset p = choose_preset(law, f_target, v_lo, v_hi);
    std::vector<Level> near;
    for (double dv : {-kNear, 0.0, kNear}) near.push_back({p.band, std::clamp(p.vctrl + dv, v_lo, v_hi)});
    const Vec fn = run_levels(cx, near, "vco_near", law.seconds);
    for (std::size_t k = 0; k < near.size(); ++k) {
        if (!(fn[k] > 0)) throw Error("loop: the oscillator stopped near its preset in band " + std::to_string(p.band));
        law.v[p.band].push_back(near[k].vctrl);
        law.f[p.band].push_back(fn[k]);
    }
    fit_vco_law(law);
    law.elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    law.source = "loop bench, benches/loop_vco.sp (vco and bias, loaded by div2 and outbuf), corner " + cx.corner();
    return law;
}

void widen_vco_law(const Context& cx, VcoLaw& law, int band, double v_lo, double v_hi, double win_lo, double win_hi) {
    if (band < 0 || band > 15 || !law.have[band]) throw Error("loop: no law to widen in band " + std::to_string(band));
    if (!(v_lo < win_lo && win_lo < win_hi && win_hi < v_hi)) throw Error("loop: the widened span must hold the window");
    const auto t0 = std::chrono::steady_clock::now();
    // two levels each side: the span's end and half way to the window
    const std::vector<Level> lv = {{band, v_lo}, {band, 0.5 * (v_lo + win_lo)}, {band, 0.5 * (win_hi + v_hi)}, {band, v_hi}};
    const Vec f = run_levels(cx, lv, "vco_wide", law.seconds);
    // a level where the ring runs under three cycles in its window (at ff, -40 C, band 2 at 0.2 V:
    // the V-I input nearly off) gives no point: the law's span then ends at the last level measured,
    // and the settling run's vctrl must stay inside it
    for (std::size_t k = 0; k < lv.size(); ++k) {
        if (!(f[k] > 0)) {
            std::fprintf(stderr, "rbench %s: the oscillator ran under three cycles a level at %.4g V in band %d: no point there\n",
                         cx.bench().c_str(), lv[k].vctrl, band);
            continue;
        }
        law.v[band].push_back(lv[k].vctrl);
        law.f[band].push_back(f[k]);
    }
    fit_vco_law(law);
    law.elapsed += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    law.source += "; band " + std::to_string(band) + " widened to " + num(v_lo) + " .. " + num(v_hi) + " V";
}

}  // namespace rannoch::bench
