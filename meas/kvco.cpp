// kvco.cpp: tuning-curve measurements of a banded oscillator (rannoch/kvco.hpp).
#include "rannoch/kvco.hpp"
#include "rannoch/text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace rannoch::meas {

namespace {

void check_window(double v_lo, double v_hi) {
    if (!std::isfinite(v_lo) || !std::isfinite(v_hi) || !(v_lo < v_hi))
        throw Error("tuning window [" + num(v_lo) + ", " + num(v_hi) + "] is not an increasing pair");
}

void check_increasing(const TuningCurve& c, const char* what) {
    for (std::size_t k = 1; k < c.f.size(); ++k)
        if (!(c.f[k] > c.f[k - 1]))
            throw Error(std::string(what) + ": the tuning curve does not increase strictly (f = " + num(c.f[k - 1]) +
                        " then " + num(c.f[k]) + " Hz at v = " + num(c.v[k - 1]) + ", " + num(c.v[k]) + " V)");
}

}  // namespace

void check_curve(const TuningCurve& c) {
    if (c.v.size() != c.f.size())
        throw Error("tuning curve: " + std::to_string(c.v.size()) + " voltages but " + std::to_string(c.f.size()) +
                    " frequencies");
    if (c.v.size() < 2) throw Error("tuning curve: fewer than 2 samples");
    for (std::size_t k = 0; k < c.v.size(); ++k) {
        if (!std::isfinite(c.v[k]) || !std::isfinite(c.f[k])) throw Error("tuning curve: a non-finite sample");
        if (!(c.f[k] > 0)) throw Error("tuning curve: a frequency that is not positive (" + num(c.f[k]) + ")");
        if (k > 0 && !(c.v[k] > c.v[k - 1])) throw Error("tuning curve: voltages not strictly increasing");
    }
}

double curve_at(const TuningCurve& c, double v) {
    check_curve(c);
    if (!std::isfinite(v) || v < c.v.front() || v > c.v.back())
        throw Error("tuning curve: v = " + num(v) + " V outside its samples [" + num(c.v.front()) + ", " +
                    num(c.v.back()) + "]");
    std::size_t k = 1;
    while (k + 1 < c.v.size() && c.v[k] < v) ++k;
    const double w = (v - c.v[k - 1]) / (c.v[k] - c.v[k - 1]);
    return c.f[k - 1] + w * (c.f[k] - c.f[k - 1]);
}

double kvco_central(const TuningCurve& c, double v0, double h) {
    if (!std::isfinite(h) || !(h > 0)) throw Error("kvco_central: the half span must be positive");
    return (curve_at(c, v0 + h) - curve_at(c, v0 - h)) / (2 * h);
}

double kvco_local(const TuningCurve& c, double v) {
    check_curve(c);
    if (!std::isfinite(v) || v < c.v.front() || v > c.v.back())
        throw Error("kvco_local: v = " + num(v) + " V outside the curve");
    std::size_t k = 1;
    while (k + 1 < c.v.size() && c.v[k] <= v) ++k;
    return (c.f[k] - c.f[k - 1]) / (c.v[k] - c.v[k - 1]);
}

double solve_curve(const TuningCurve& c, double f_target) {
    check_curve(c);
    check_increasing(c, "solve_curve");
    if (!std::isfinite(f_target) || f_target < c.f.front() || f_target > c.f.back())
        throw Error("solve_curve: f = " + num(f_target) + " Hz outside the curve's [" + num(c.f.front()) + ", " +
                    num(c.f.back()) + "]");
    std::size_t k = 1;
    while (k + 1 < c.f.size() && c.f[k] < f_target) ++k;
    const double w = (f_target - c.f[k - 1]) / (c.f[k] - c.f[k - 1]);
    return c.v[k - 1] + w * (c.v[k] - c.v[k - 1]);
}

Range tuning_range(const std::vector<TuningCurve>& bands, double v_lo, double v_hi) {
    check_window(v_lo, v_hi);
    if (bands.empty()) throw Error("tuning_range: no band");
    Range r;
    for (std::size_t b = 0; b < bands.size(); ++b) {
        const double lo = curve_at(bands[b], v_lo), hi = curve_at(bands[b], v_hi);
        if (b == 0 || lo < r.f_min) {
            r.f_min = lo;
            r.band_min = b;
        }
        if (b == 0 || hi > r.f_max) {
            r.f_max = hi;
            r.band_max = b;
        }
    }
    return r;
}

Overlaps band_overlaps(const std::vector<TuningCurve>& bands, double v_lo, double v_hi) {
    check_window(v_lo, v_hi);
    if (bands.size() < 2) throw Error("band_overlaps: fewer than two bands");
    std::vector<double> bot, top;
    for (std::size_t b = 0; b < bands.size(); ++b) {
        const double a = curve_at(bands[b], v_lo), z = curve_at(bands[b], v_hi);
        if (a == z) throw Error("band_overlaps: band " + std::to_string(b) + " has no span over the window");
        bot.push_back(std::min(a, z));
        top.push_back(std::max(a, z));
    }
    Overlaps o;
    for (std::size_t k = 0; k + 1 < bands.size(); ++k) {
        const double ov = std::min(top[k], top[k + 1]) - std::max(bot[k], bot[k + 1]);
        const double span = std::max(top[k] - bot[k], top[k + 1] - bot[k + 1]);
        const double pct = 100.0 * ov / span;
        o.pct.push_back(pct);
        if (k == 0 || pct < o.least) {
            o.least = pct;
            o.pair = k;
        }
    }
    return o;
}

BandChoice choose_band(const std::vector<TuningCurve>& bands, double f_target, double v_lo, double v_hi) {
    check_window(v_lo, v_hi);
    if (bands.empty()) throw Error("choose_band: no band");
    if (!std::isfinite(f_target) || !(f_target > 0)) throw Error("choose_band: the target frequency must be positive");
    BandChoice best;
    for (std::size_t b = 0; b < bands.size(); ++b) {
        const TuningCurve& c = bands[b];
        check_curve(c);
        check_increasing(c, ("choose_band, band " + std::to_string(b)).c_str());
        const double f_lo = curve_at(c, v_lo), f_hi = curve_at(c, v_hi);
        if (f_target < f_lo || f_target > f_hi) continue;
        const double v = solve_curve(c, f_target);
        const double margin = std::min(v - v_lo, v_hi - v);
        if (!best.found || margin > best.margin) {
            best.found = true;
            best.band = b;
            best.v = v;
            best.margin = margin;
            best.kvco = kvco_local(c, v);
        }
    }
    return best;
}

CurveTable common_grid(const std::vector<TuningCurve>& bands) {
    if (bands.empty()) throw Error("common_grid: no band");
    const std::size_t n = bands[0].v.size();
    for (const TuningCurve& c : bands) {
        check_curve(c);
        if (c.v.size() != n) throw Error("common_grid: the bands have different numbers of samples");
    }
    CurveTable t;
    t.v.assign(n, 0.0);
    t.v[0] = bands[0].v.front();
    t.v[n - 1] = bands[0].v.back();
    for (const TuningCurve& c : bands) {
        t.v[0] = std::max(t.v[0], c.v.front());
        t.v[n - 1] = std::min(t.v[n - 1], c.v.back());
    }
    for (std::size_t k = 1; k + 1 < n; ++k) {
        double m = 0;
        for (const TuningCurve& c : bands) m += c.v[k];
        t.v[k] = m / static_cast<double>(bands.size());
    }
    for (std::size_t k = 1; k < n; ++k)
        if (!(t.v[k] > t.v[k - 1])) throw Error("common_grid: the grid of control voltages does not increase");
    for (const TuningCurve& c : bands) {
        std::vector<double> row;
        for (double v : t.v) row.push_back(curve_at(c, v));
        t.f.push_back(row);
    }
    return t;
}

std::vector<PeriodSample> phase_periods(const std::vector<std::vector<double>>& trains) {
    std::vector<PeriodSample> out;
    for (const std::vector<double>& e : trains) {
        for (std::size_t k = 0; k < e.size(); ++k) {
            if (!std::isfinite(e[k])) throw Error("phase_periods: a non-finite edge time");
            if (k == 0) continue;
            if (!(e[k] > e[k - 1])) throw Error("phase_periods: an edge train that does not increase");
            out.push_back({0.5 * (e[k] + e[k - 1]), e[k] - e[k - 1]});
        }
    }
    std::sort(out.begin(), out.end(), [](const PeriodSample& x, const PeriodSample& y) { return x.t < y.t; });
    return out;
}

Drift period_drift(const std::vector<PeriodSample>& p, double a, double b, double t0, std::size_t min_n) {
    if (!(a < b) || !std::isfinite(a) || !std::isfinite(b) || !std::isfinite(t0))
        throw Error("period_drift: a bad span");
    if (min_n < 3) throw Error("period_drift: min_n must be 3 or more");
    double n = 0, st = 0, sp = 0, stt = 0, stp = 0;
    for (const PeriodSample& s : p) {
        if (s.t < a || s.t > b) continue;
        if (!std::isfinite(s.period) || !(s.period > 0)) throw Error("period_drift: a bad period");
        const double x = s.t - t0;
        n += 1;
        st += x;
        sp += s.period;
        stt += x * x;
        stp += x * s.period;
    }
    if (n < static_cast<double>(min_n))
        throw Error("period_drift: " + std::to_string(static_cast<long>(n)) + " periods in the span, " +
                    std::to_string(min_n) + " needed");
    const double det = n * stt - st * st;
    if (!(det > 0)) throw Error("period_drift: the periods in the span do not spread in time");
    const double slope = (n * stp - st * sp) / det;
    const double p0 = (sp - slope * st) / n;
    if (!(p0 > 0)) throw Error("period_drift: the fit's period at t0 is not positive");
    Drift d;
    d.f = 1.0 / p0;
    d.rate = -slope / p0;
    d.n = static_cast<std::size_t>(n);
    return d;
}

ExpSettling exp_settling(const std::vector<double>& t, const std::vector<double>& f) {
    if (t.size() != f.size()) throw Error("exp_settling: sizes differ");
    if (t.size() < 20) throw Error("exp_settling: fewer than 20 samples");
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (!std::isfinite(t[k]) || !std::isfinite(f[k]) || !(f[k] > 0)) throw Error("exp_settling: a bad sample");
        if (k > 0 && !(t[k] > t[k - 1])) throw Error("exp_settling: times do not increase");
    }
    ExpSettling r;
    const std::size_t tail = t.size() - t.size() / 10;
    double m = 0;
    for (std::size_t k = tail; k < t.size(); ++k) m += f[k];
    r.f_end = m / static_cast<double>(t.size() - tail);
    const double d0 = std::fabs(f[0] - r.f_end);
    if (std::fabs(f.back() - f[tail]) > 0.05 * d0)
        throw Error("exp_settling: the record still moves in its last tenth by more than 5 % of its step");
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < tail; ++k) {
        const double d = std::fabs(f[k] - r.f_end);
        if (!(d >= 0.2 * d0) || !(d > 0)) break;
        const double y = std::log(d);
        n += 1;
        sx += t[k];
        sy += y;
        sxx += t[k] * t[k];
        sxy += t[k] * y;
    }
    if (n < 5) throw Error("exp_settling: fewer than 5 samples before the record falls to a fifth of its step");
    const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    if (!(slope < 0)) throw Error("exp_settling: the record does not decay towards its end value");
    r.tau = -1.0 / slope;
    return r;
}

}  // namespace rannoch::meas
