// Measurements of the static-phase-error bench and the pump table (rannoch/spe.hpp).
#include "rannoch/spe.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace rannoch::meas {

namespace {

void check_finite(const Vec& v, const char* what) {
    for (double x : v)
        if (!std::isfinite(x)) throw Error(std::string(what) + ": a value is not finite");
}

void check_wave(const Vec& t, const Vec& y, const char* what) {
    if (t.size() != y.size()) throw Error(std::string(what) + ": time and value lengths differ");
    if (t.size() < 2) throw Error(std::string(what) + ": fewer than two samples");
    check_finite(t, what);
    check_finite(y, what);
    for (std::size_t k = 1; k < t.size(); ++k)
        if (t[k] < t[k - 1]) throw Error(std::string(what) + ": time decreases");
}

// Linear interpolation of y at tx, with the index of the first sample at or after tx.
double interp(const Vec& t, const Vec& y, double tx, std::size_t& after) {
    after = static_cast<std::size_t>(std::lower_bound(t.begin(), t.end(), tx) - t.begin());
    if (after == 0) return y[0];
    if (after >= t.size()) return y.back();
    const double t0 = t[after - 1], t1 = t[after];
    if (t1 == t0) return y[after];
    return y[after - 1] + (y[after] - y[after - 1]) * (tx - t0) / (t1 - t0);
}

// Trapezoidal integral of f(t, y) over [a, b] inside the data (sorted t).
template <class F>
double integral(const Vec& t, const Vec& y, double a, double b, F f) {
    std::size_t ia = 0, ib = 0;
    const double ya = interp(t, y, a, ia);
    const double yb = interp(t, y, b, ib);
    double sum = 0, tp = a;
    auto fp = f(a, ya);
    for (std::size_t k = ia; k < ib; ++k) {
        if (t[k] <= a) continue;
        const auto fk = f(t[k], y[k]);
        sum += 0.5 * (fp + fk) * (t[k] - tp);
        tp = t[k];
        fp = fk;
    }
    const auto fb = f(b, yb);
    sum += 0.5 * (fp + fb) * (b - tp);
    return sum;
}

}  // namespace

Vec window_charges(const Vec& t, const Vec& i, const Vec& bounds) {
    check_wave(t, i, "window_charges");
    if (bounds.size() < 2) throw Error("window_charges: fewer than two bounds");
    check_finite(bounds, "window_charges");
    for (std::size_t k = 1; k < bounds.size(); ++k)
        if (!(bounds[k] > bounds[k - 1])) throw Error("window_charges: bounds do not increase");
    if (bounds.front() < t.front() || bounds.back() > t.back())
        throw Error("window_charges: a window lies outside the data");
    Vec q;
    for (std::size_t k = 0; k + 1 < bounds.size(); ++k)
        q.push_back(integral(t, i, bounds[k], bounds[k + 1], [](double, double v) { return v; }));
    return q;
}

LineFit line_fit(const Vec& x, const Vec& y) {
    if (x.size() != y.size()) throw Error("line_fit: x and y lengths differ");
    if (x.size() < 2) throw Error("line_fit: fewer than two points");
    check_finite(x, "line_fit");
    check_finite(y, "line_fit");
    const double n = static_cast<double>(x.size());
    double mx = 0, my = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        mx += x[k];
        my += y[k];
    }
    mx /= n;
    my /= n;
    double sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        sxx += (x[k] - mx) * (x[k] - mx);
        sxy += (x[k] - mx) * (y[k] - my);
    }
    if (!(sxx > 0)) throw Error("line_fit: every x is the same");
    const double b = sxy / sxx;
    return LineFit{my - b * mx, b};
}

double zero_crossing(const Vec& x, const Vec& y, int expected_sign) {
    if (expected_sign != 1 && expected_sign != -1) throw Error("zero_crossing: expected_sign must be +1 or -1");
    const LineFit f = line_fit(x, y);
    if (!(f.slope * expected_sign > 0))
        throw Error("zero_crossing: the slope " + std::to_string(f.slope) + " has the wrong sign or is zero");
    const double x0 = -f.intercept / f.slope;
    const auto [lo, hi] = std::minmax_element(x.begin(), x.end());
    const double span = *hi - *lo;
    if (x0 < *lo - span || x0 > *hi + span)
        throw Error("zero_crossing: the zero " + std::to_string(x0) + " lies farther from the data than its span");
    return x0;
}

Hold hold_stats(const Vec& per_cycle) {
    if (per_cycle.size() < 3) throw Error("hold_stats: fewer than three cycles");
    check_finite(per_cycle, "hold_stats");
    Vec k;
    for (std::size_t i = 0; i < per_cycle.size(); ++i) k.push_back(static_cast<double>(i));
    const LineFit f = line_fit(k, per_cycle);
    const auto [lo, hi] = std::minmax_element(per_cycle.begin(), per_cycle.end());
    double mean = 0;
    for (double v : per_cycle) mean += v;
    mean /= static_cast<double>(per_cycle.size());
    return Hold{mean, *hi - *lo, f.slope};
}

UpDn up_dn(double i_up, double i_dn) {
    if (!std::isfinite(i_up) || !std::isfinite(i_dn)) throw Error("up_dn: a current is not finite");
    if (!(i_up > 0) || !(i_dn > 0)) throw Error("up_dn: both currents must be positive magnitudes");
    return UpDn{i_up / i_dn, 100.0 * (i_up - i_dn) / (0.5 * (i_up + i_dn))};
}

double tone_amplitude(const Vec& t, const Vec& y, double f, double t0, double t1) {
    check_wave(t, y, "tone_amplitude");
    if (!(f > 0) || !std::isfinite(f)) throw Error("tone_amplitude: the frequency must be positive");
    if (!(t1 > t0)) throw Error("tone_amplitude: the window is empty");
    if (t0 < t.front() || t1 > t.back()) throw Error("tone_amplitude: the window lies outside the data");
    const double cycles = (t1 - t0) * f;
    const double whole = std::round(cycles);
    if (whole < 1 || std::fabs(cycles - whole) > 0.01)
        throw Error("tone_amplitude: the window holds " + std::to_string(cycles) + " periods, not a whole number");
    const double w = 2 * M_PI * f;
    const double c = integral(t, y, t0, t1, [w](double x, double v) { return v * std::cos(w * x); });
    const double s = integral(t, y, t0, t1, [w](double x, double v) { return v * std::sin(w * x); });
    return 2.0 / (t1 - t0) * std::hypot(c, s);
}

double ripple_spur_dbc(double ripple_amp_v, double kvco_hz_per_v, double f_ref) {
    if (!std::isfinite(ripple_amp_v) || !std::isfinite(kvco_hz_per_v) || !std::isfinite(f_ref))
        throw Error("ripple_spur_dbc: an input is not finite");
    if (!(ripple_amp_v > 0)) throw Error("ripple_spur_dbc: the ripple must be positive");
    if (!(kvco_hz_per_v > 0)) throw Error("ripple_spur_dbc: the oscillator's gain must be positive");
    if (!(f_ref > 0)) throw Error("ripple_spur_dbc: the reference frequency must be positive");
    const double beta = kvco_hz_per_v * ripple_amp_v / f_ref;
    return 20.0 * std::log10(beta / 2.0);
}

namespace {

// The width of the one pulse of p that rises inside [a, b]; throws on none or more than one.
double one_width(const std::vector<Pulse>& p, double a, double b, const char* name) {
    int n = 0;
    double w = 0;
    for (const Pulse& x : p) {
        if (!std::isfinite(x.rise) || !std::isfinite(x.fall) || !(x.fall > x.rise))
            throw Error(std::string("width_differences: a pulse of ") + name + " does not fall after it rises");
        if (x.rise < a || x.rise > b) continue;
        ++n;
        w = x.fall - x.rise;
    }
    if (n != 1)
        throw Error(std::string("width_differences: ") + std::to_string(n) + " pulses of " + name +
                    " rise in a reference edge's window, expected one");
    return w;
}

}  // namespace

Vec width_differences(const Vec& ref_edges, const std::vector<Pulse>& up, const std::vector<Pulse>& dn,
                      double before, double after) {
    if (ref_edges.empty()) throw Error("width_differences: no reference edge");
    if (!(before >= 0) || !(after > 0) || !std::isfinite(before) || !std::isfinite(after))
        throw Error("width_differences: the window must be finite and not empty");
    for (std::size_t k = 0; k < ref_edges.size(); ++k) {
        if (!std::isfinite(ref_edges[k])) throw Error("width_differences: a reference edge is not finite");
        if (k > 0 && !(ref_edges[k] > ref_edges[k - 1])) throw Error("width_differences: reference edges not increasing");
    }
    Vec out;
    for (double r : ref_edges)
        out.push_back(one_width(up, r - before, r + after, "up") - one_width(dn, r - before, r + after, "dn"));
    return out;
}

Vec snap_to_samples(const Vec& t, const Vec& bounds) {
    if (t.empty()) throw Error("snap_to_samples: no samples");
    if (bounds.empty()) throw Error("snap_to_samples: no bounds");
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (!std::isfinite(t[k])) throw Error("snap_to_samples: a sample time is not finite");
        if (k > 0 && !(t[k] > t[k - 1])) throw Error("snap_to_samples: sample times not increasing");
    }
    Vec out;
    out.reserve(bounds.size());
    for (double b : bounds) {
        if (!std::isfinite(b)) throw Error("snap_to_samples: a bound is not finite");
        if (b < t.front() || b > t.back()) throw Error("snap_to_samples: a bound lies outside the data");
        auto it = std::lower_bound(t.begin(), t.end(), b);  // first sample >= b
        if (it != t.begin() && (it == t.end() || (b - *(it - 1)) <= (*it - b))) --it;
        out.push_back(*it);
    }
    return out;
}

}  // namespace rannoch::meas
