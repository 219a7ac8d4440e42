// Measurements of a phase-frequency detector and its pump; see rannoch/pfd.hpp for each definition.
#include "rannoch/pfd.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace rannoch::meas {

namespace {

std::string num(double x) {
    std::ostringstream s;
    s.precision(6);
    s << x;
    return s.str();
}

void check_wave(const Vec& t, const Vec& y, const std::string& what) {
    if (t.size() != y.size())
        throw Error(what + ": time has " + std::to_string(t.size()) + " points, signal " + std::to_string(y.size()));
    if (t.size() < 2) throw Error(what + ": fewer than 2 points");
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (!std::isfinite(t[k]) || !std::isfinite(y[k])) throw Error(what + ": non-finite value at index " + std::to_string(k));
        if (k && t[k] < t[k - 1]) throw Error(what + ": time decreases at index " + std::to_string(k));
    }
}

void check_pairs(const Vec& a, const Vec& b, const std::string& what) {
    if (a.size() != b.size())
        throw Error(what + ": " + std::to_string(a.size()) + " phase errors but " + std::to_string(b.size()) + " charges");
    for (std::size_t k = 0; k < a.size(); ++k)
        if (!std::isfinite(a[k]) || !std::isfinite(b[k])) throw Error(what + ": non-finite value at index " + std::to_string(k));
}

}  // namespace

// ---- RunningIntegral ---------------------------------------------------------------------------

RunningIntegral RunningIntegral::integral(const Vec& t, const Vec& y) {
    check_wave(t, y, "RunningIntegral");
    RunningIntegral r;
    r.t_ = t;
    r.y_ = y;
    r.cum_.assign(t.size(), 0.0);
    for (std::size_t k = 1; k < t.size(); ++k) r.cum_[k] = r.cum_[k - 1] + r.segment_part(k - 1, t[k]);
    return r;
}

RunningIntegral RunningIntegral::high_time(const Vec& t, const Vec& y, double threshold) {
    check_wave(t, y, "RunningIntegral");
    if (!std::isfinite(threshold)) throw Error("RunningIntegral: threshold not finite");
    RunningIntegral r;
    r.t_ = t;
    r.y_ = y;
    r.indicator_ = true;
    r.threshold_ = threshold;
    r.cum_.assign(t.size(), 0.0);
    for (std::size_t k = 1; k < t.size(); ++k) r.cum_[k] = r.cum_[k - 1] + r.segment_part(k - 1, t[k]);
    return r;
}

double RunningIntegral::segment_part(std::size_t k, double x) const {
    const double t0 = t_[k], t1 = t_[k + 1], y0 = y_[k], y1 = y_[k + 1];
    const double dx = x - t0;
    if (dx <= 0) return 0.0;
    const double yx = t1 > t0 ? y0 + (y1 - y0) * dx / (t1 - t0) : y1;
    if (!indicator_) return dx * (y0 + yx) / 2;
    const double th = threshold_;
    const bool h0 = y0 >= th, hx = yx >= th;
    if (h0 && hx) return dx;
    if (!h0 && !hx) return 0.0;
    const double tc = t0 + (th - y0) / (yx - y0) * dx;  // the crossing inside [t0, x]
    return h0 ? tc - t0 : x - tc;
}

double RunningIntegral::upto(double x) const {
    if (x < t_.front() || x > t_.back())
        throw Error("RunningIntegral: time " + num(x) + " outside the data [" + num(t_.front()) + ", " + num(t_.back()) + "]");
    auto it = std::upper_bound(t_.begin(), t_.end(), x);
    std::size_t k = static_cast<std::size_t>(it - t_.begin());
    if (k == 0) return 0.0;
    if (k >= t_.size()) return cum_.back();
    --k;  // t_[k] <= x < t_[k+1]
    return cum_[k] + segment_part(k, x);
}

double RunningIntegral::between(double a, double b) const {
    if (!(a <= b)) throw Error("RunningIntegral: window [" + num(a) + ", " + num(b) + "] is reversed");
    return upto(b) - upto(a);
}

// ---- pulses --------------------------------------------------------------------------------------

std::vector<Pulse> pulses(const Vec& t, const Vec& y, double threshold, double hysteresis) {
    Edges e = find_edges(t, y, EdgeOptions{threshold, hysteresis});
    std::vector<Pulse> out;
    std::size_t f = 0;
    if (y.front() >= threshold + hysteresis / 2) {  // starts high
        double fall = e.falling.empty() ? t.back() : e.falling[0];
        out.push_back({t.front(), fall});
        f = e.falling.empty() ? 0 : 1;
    }
    for (double r : e.rising) {
        while (f < e.falling.size() && e.falling[f] <= r) ++f;
        double fall = f < e.falling.size() ? e.falling[f] : t.back();
        out.push_back({r, fall});
        if (f < e.falling.size()) ++f;
    }
    return out;
}

// ---- cycles --------------------------------------------------------------------------------------

std::vector<PfdCycle> pfd_cycles(const Vec& t, const Vec& ref, const Vec& fb, const Vec& up, const Vec& dn,
                                 const Vec& i_pump, double vdd, double offset, std::size_t n_cycles) {
    check_wave(t, ref, "pfd_cycles: ref");
    check_wave(t, fb, "pfd_cycles: fb");
    check_wave(t, up, "pfd_cycles: up");
    check_wave(t, dn, "pfd_cycles: dn");
    check_wave(t, i_pump, "pfd_cycles: pump current");
    if (!(vdd > 0) || !std::isfinite(vdd)) throw Error("pfd_cycles: vdd must be positive");
    if (!(offset >= 0) || !std::isfinite(offset)) throw Error("pfd_cycles: window offset must be >= 0");
    if (n_cycles == 0) throw Error("pfd_cycles: no cycle asked for");
    const double th = vdd / 2, hy = 0.1 * vdd;
    const Vec r = edge_times(t, ref, Slope::Rising, th, hy);
    const Vec f = edge_times(t, fb, Slope::Rising, th, hy);
    if (r.size() < n_cycles + 1 || f.size() < n_cycles + 1)
        throw Error("pfd_cycles: " + std::to_string(n_cycles) + " cycles need " + std::to_string(n_cycles + 1) +
                    " edges of ref and of fb; found " + std::to_string(r.size()) + " and " + std::to_string(f.size()));

    const RunningIntegral q = RunningIntegral::integral(t, i_pump);
    const RunningIntegral hu = RunningIntegral::high_time(t, up, th);
    const RunningIntegral hd = RunningIntegral::high_time(t, dn, th);
    Vec both(t.size());
    for (std::size_t k = 0; k < t.size(); ++k) both[k] = std::min(up[k], dn[k]);
    const RunningIntegral hb = RunningIntegral::high_time(t, both, th);
    const std::vector<Pulse> pu = pulses(t, up, th, hy), pd = pulses(t, dn, th, hy);

    std::vector<PfdCycle> out;
    for (std::size_t k = 0; k < n_cycles; ++k) {
        PfdCycle c;
        c.t_ref = r[k];
        c.t_fb = f[k];
        c.phi = f[k] - r[k];
        c.w0 = std::min(r[k], f[k]) + offset;
        c.w1 = std::min(r[k + 1], f[k + 1]) + offset;
        if (!(c.w1 > c.w0))
            throw Error("pfd_cycles: cycle " + std::to_string(k) + "'s window is empty (edges out of order: ref " +
                        num(r[k]) + ", fb " + num(f[k]) + ")");
        if (c.w1 > t.back()) throw Error("pfd_cycles: cycle " + std::to_string(k) + " runs past the end of the data");
        c.q = q.between(c.w0, c.w1);
        c.t_up = hu.between(c.w0, c.w1);
        c.t_dn = hd.between(c.w0, c.w1);
        c.t_both = hb.between(c.w0, c.w1);
        const bool fb_lags = c.phi >= 0;
        const Vec& lead = fb_lags ? up : dn;
        const std::vector<Pulse>& lead_p = fb_lags ? pu : pd;
        const std::vector<Pulse>& lag_p = fb_lags ? pd : pu;
        const double t_lag = fb_lags ? f[k] : r[k];
        c.lead_at_lag = value_at(t, lead, t_lag) / vdd;
        c.lead_rise = NAN;
        for (const Pulse& p : lead_p)
            if (p.rise >= c.w0 && p.rise < c.w1) {
                c.lead_rise = p.rise;
                break;
            }
        c.lag_pulse = 0;
        for (const Pulse& p : lag_p)
            if (p.rise >= c.w0 && p.rise < c.w1) c.lag_pulse = std::max(c.lag_pulse, p.fall - p.rise);
        out.push_back(c);
    }
    return out;
}

// ---- sign range ----------------------------------------------------------------------------------

SignRange sign_range(const Vec& phi, const Vec& q) {
    check_pairs(phi, q, "sign_range");
    SignRange s;
    s.first_wrong = NAN;
    double wrong_mag = INFINITY;
    for (std::size_t k = 0; k < phi.size(); ++k) {
        if (phi[k] == 0) throw Error("sign_range: a phase error of exactly zero has no sign to test");
        const double m = std::fabs(phi[k]);
        if (phi[k] > 0) s.max_pos = std::max(s.max_pos, m);
        else s.max_neg = std::max(s.max_neg, m);
        ++s.tested;
        const bool right = (phi[k] > 0 && q[k] > 0) || (phi[k] < 0 && q[k] < 0);
        if (!right) {
            ++s.wrong;
            if (m < wrong_mag) {
                wrong_mag = m;
                s.first_wrong = phi[k];
            }
        }
    }
    if (s.max_pos == 0 || s.max_neg == 0) throw Error("sign_range: needs tested phase errors of both signs");
    const double cap = std::min(s.max_pos, s.max_neg);
    if (s.wrong == 0) {
        s.range = cap;
        return s;
    }
    double best = 0;  // the largest tested magnitude below the first wrong one
    for (double p : phi)
        if (std::fabs(p) < wrong_mag) best = std::max(best, std::fabs(p));
    s.range = std::min(best, cap);
    return s;
}

double grid_step_max(const Vec& points, double lo, double hi) {
    if (!(lo < hi) || !std::isfinite(lo) || !std::isfinite(hi)) throw Error("grid_step_max: needs lo < hi");
    if (points.empty()) throw Error("grid_step_max: no points");
    Vec p = points;
    for (double x : p)
        if (!std::isfinite(x)) throw Error("grid_step_max: non-finite point");
    std::sort(p.begin(), p.end());
    double g = 0;
    if (p.front() > lo) g = std::max(g, std::min(p.front(), hi) - lo);
    if (p.back() < hi) g = std::max(g, hi - std::max(p.back(), lo));
    for (std::size_t k = 1; k < p.size(); ++k)
        if (p[k] > lo && p[k - 1] < hi) g = std::max(g, p[k] - p[k - 1]);
    return g;
}

double charge_slope(const Vec& phi, const Vec& q, double lo, double hi) {
    check_pairs(phi, q, "charge_slope");
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < phi.size(); ++k) {
        if (phi[k] < lo || phi[k] > hi) continue;
        n += 1;
        sx += phi[k];
        sy += q[k];
        sxx += phi[k] * phi[k];
        sxy += phi[k] * q[k];
    }
    const double den = n * sxx - sx * sx;
    if (n < 2 || !(den > 1e-12 * n * sxx))
        throw Error("charge_slope: fewer than two distinct phase errors in [" + num(lo) + ", " + num(hi) + "]");
    return (n * sxy - sx * sy) / den;
}

DeadZone dead_zone(const Vec& phi, const Vec& q, double i_pump, double span, double frac, double merge) {
    check_pairs(phi, q, "dead_zone");
    if (!(i_pump > 0) || !std::isfinite(i_pump)) throw Error("dead_zone: pump current must be positive");
    if (!(span > 0) || !(frac > 0) || !(merge >= 0)) throw Error("dead_zone: bad span, share or merge distance");
    std::vector<std::pair<double, double>> pts;
    for (std::size_t k = 0; k < phi.size(); ++k)
        if (phi[k] >= -span && phi[k] <= span) pts.push_back({phi[k], q[k]});
    std::sort(pts.begin(), pts.end());
    std::vector<std::pair<double, double>> m;  // merged
    for (std::size_t k = 0; k < pts.size();) {
        std::size_t j = k;
        double sp = 0, sq = 0;
        while (j < pts.size() && pts[j].first - pts[k].first <= merge) {
            sp += pts[j].first;
            sq += pts[j].second;
            ++j;
        }
        m.push_back({sp / double(j - k), sq / double(j - k)});
        k = j;
    }
    if (m.size() < 3) throw Error("dead_zone: fewer than three distinct phase errors within +-" + num(span));
    DeadZone d;
    d.points = m.size();
    Vec xs;
    for (auto& p : m) xs.push_back(p.first);
    d.grid_step = grid_step_max(xs, -span, span);
    d.min_slope = INFINITY;
    double run_from = NAN;
    d.from = d.to = m.front().first;
    for (std::size_t k = 1; k < m.size(); ++k) {
        const double s = (m[k].second - m[k - 1].second) / (m[k].first - m[k - 1].first) / i_pump;
        d.min_slope = std::min(d.min_slope, s);
        if (s < frac) {
            if (std::isnan(run_from)) run_from = m[k - 1].first;
            if (m[k].first - run_from > d.width) {
                d.width = m[k].first - run_from;
                d.from = run_from;
                d.to = m[k].first;
            }
        } else {
            run_from = NAN;
        }
    }
    return d;
}

double settle_time(const Vec& t, const Vec& y, double t0, double t1, double target, double tol) {
    check_wave(t, y, "settle_time");
    if (!(t0 < t1) || t0 < t.front() || t1 > t.back()) throw Error("settle_time: bad span [" + num(t0) + ", " + num(t1) + "]");
    if (!(target != 0) || !std::isfinite(target) || !(tol > 0)) throw Error("settle_time: needs a non-zero target and tol > 0");
    const double band = tol * std::fabs(target);
    double last_out = t0;
    bool any = false;
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (t[k] < t0 || t[k] > t1) continue;
        if (std::fabs(y[k] - target) > band) {
            any = true;
            last_out = t[k];
            // the sample after it, if inside, is where it re-enters (interpolated)
            if (k + 1 < t.size() && t[k + 1] <= t1 && std::fabs(y[k + 1] - target) <= band) {
                const double edge = y[k + 1] > target ? target + band : target - band;
                if (y[k + 1] != y[k]) last_out = t[k] + (edge - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]);
            }
        }
    }
    return any ? last_out - t0 : 0.0;
}

double turn_on_delay(const Vec& t, const Vec& i, double t_rise, double p0, double p1) {
    check_wave(t, i, "turn_on_delay");
    if (!(t_rise < p0 && p0 < p1) || t_rise < t.front() || p1 > t.back())
        throw Error("turn_on_delay: needs t_rise < p0 < p1 inside the data");
    const double plateau = time_mean(t, i, p0, p1);
    if (!(plateau != 0)) throw Error("turn_on_delay: the plateau current is zero");
    const RunningIntegral q = RunningIntegral::integral(t, i);
    return (plateau * (p0 - t_rise) - q.between(t_rise, p0)) / plateau;
}

std::vector<LockwinSample> lockwin_samples(const Vec& t, const Vec& wide, double vdd, const Vec& ref_edges,
                                           const std::vector<PfdCycle>& cycles, double sample_delay,
                                           double set_at, double clear_at) {
    check_wave(t, wide, "lockwin_samples");
    if (!(vdd > 0)) throw Error("lockwin_samples: vdd must be positive");
    if (!(set_at > clear_at) || !(clear_at >= 0)) throw Error("lockwin_samples: needs set_at > clear_at >= 0");
    if (ref_edges.empty()) throw Error("lockwin_samples: no reference edges");
    for (std::size_t k = 1; k < ref_edges.size(); ++k)
        if (!(ref_edges[k] > ref_edges[k - 1])) throw Error("lockwin_samples: reference edges not increasing");
    std::vector<LockwinSample> out(ref_edges.size());
    std::vector<int> any_set(ref_edges.size(), 0), all_clear(ref_edges.size(), 1), seen(ref_edges.size(), 0);
    for (std::size_t j = 0; j < ref_edges.size(); ++j) {
        out[j].ref_index = j;
        out[j].t = ref_edges[j] + sample_delay;
    }
    for (const PfdCycle& c : cycles) {
        if (std::isnan(c.lead_rise)) continue;
        auto it = std::lower_bound(ref_edges.begin(), ref_edges.end(), c.lead_rise);
        if (it == ref_edges.end()) continue;
        const std::size_t j = static_cast<std::size_t>(it - ref_edges.begin());
        const double m = std::fabs(c.phi);
        seen[j] = 1;
        ++out[j].seen;
        if (m > clear_at) ++out[j].above_clear;
        out[j].phi_max = std::max(out[j].phi_max, m);
        if (m >= set_at) any_set[j] = 1;
        if (m > clear_at) all_clear[j] = 0;
    }
    std::vector<LockwinSample> kept;
    for (std::size_t j = 0; j < out.size(); ++j) {
        if (out[j].t > t.back()) break;
        out[j].set = value_at(t, wide, out[j].t) >= vdd / 2;
        if (seen[j]) out[j].expect = any_set[j] ? 1 : (all_clear[j] ? 0 : -1);
        kept.push_back(out[j]);
    }
    return kept;
}

}  // namespace rannoch::meas
