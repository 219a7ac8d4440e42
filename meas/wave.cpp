// Measurements on sampled waveforms; see rannoch/wave.hpp for each definition.
#include "rannoch/wave.hpp"
#include "rannoch/text.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace rannoch::meas {

namespace {

void check_finite(const Vec& v, const char* what) {
    for (std::size_t k = 0; k < v.size(); ++k)
        if (!std::isfinite(v[k])) throw Error(std::string(what) + ": non-finite value at index " + std::to_string(k));
}

void check_wave(const Vec& t, const Vec& y, const char* what) {
    if (t.size() != y.size())
        throw Error(std::string(what) + ": time has " + std::to_string(t.size()) + " points, signal " +
                    std::to_string(y.size()));
    if (t.size() < 2) throw Error(std::string(what) + ": fewer than 2 points");
    check_finite(t, what);
    check_finite(y, what);
    for (std::size_t k = 1; k < t.size(); ++k)
        if (t[k] < t[k - 1]) throw Error(std::string(what) + ": time decreases at index " + std::to_string(k));
}

void check_increasing(const Vec& e, std::size_t min_count, const char* what) {
    if (e.size() < min_count)
        throw Error(std::string(what) + ": needs at least " + std::to_string(min_count) + " edges, got " +
                    std::to_string(e.size()));
    check_finite(e, what);
    for (std::size_t k = 1; k < e.size(); ++k)
        if (!(e[k] > e[k - 1])) throw Error(std::string(what) + ": edge times not increasing at index " + std::to_string(k));
}

double cross_time(double t0, double y0, double t1, double y1, double level) {
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0);
}

}  // namespace

Edges find_edges(const Vec& t, const Vec& y, const EdgeOptions& opt) {
    check_wave(t, y, "find_edges");
    if (!std::isfinite(opt.threshold)) throw Error("find_edges: threshold not finite");
    if (!(opt.hysteresis >= 0.0) || !std::isfinite(opt.hysteresis)) throw Error("find_edges: hysteresis must be >= 0");
    if (std::isnan(opt.t_start) || std::isnan(opt.t_stop) || opt.t_start > opt.t_stop)
        throw Error("find_edges: bad window [" + num(opt.t_start) + ", " + num(opt.t_stop) + "]");

    const double th = opt.threshold;
    const double lo = th - opt.hysteresis / 2, hi = th + opt.hysteresis / 2;
    const bool band = opt.hysteresis > 0.0;
    auto level = [&](double v) {  // -1 inside the band (keep state), 0 low, 1 high
        if (band) return v <= lo ? 0 : (v >= hi ? 1 : -1);
        return v < th ? 0 : 1;
    };

    Edges out;
    int state = level(y[0]);  // -1: unknown until the signal leaves the band
    double last_up = NAN, last_down = NAN;
    auto keep = [&](double te) { return te >= opt.t_start && te <= opt.t_stop; };
    for (std::size_t k = 1; k < t.size(); ++k) {
        if (y[k - 1] < th && y[k] >= th) last_up = cross_time(t[k - 1], y[k - 1], t[k], y[k], th);
        if (y[k - 1] >= th && y[k] < th) last_down = cross_time(t[k - 1], y[k - 1], t[k], y[k], th);
        int now = level(y[k]);
        if (now < 0) continue;
        if (state == 0 && now == 1 && keep(last_up)) out.rising.push_back(last_up);
        if (state == 1 && now == 0 && keep(last_down)) out.falling.push_back(last_down);
        state = now;
    }
    return out;
}

Vec edge_times(const Vec& t, const Vec& y, Slope slope, const EdgeOptions& opt) {
    Edges e = find_edges(t, y, opt);
    return slope == Slope::Rising ? e.rising : e.falling;
}

Vec edge_times(const Vec& t, const Vec& y, Slope slope, double threshold, double hysteresis, double t_start) {
    EdgeOptions opt;
    opt.threshold = threshold;
    opt.hysteresis = hysteresis;
    opt.t_start = t_start;
    return edge_times(t, y, slope, opt);
}

Vec window(const Vec& edges, double t0, double t1) {
    Vec out;
    for (double e : edges)
        if (e >= t0 && e <= t1) out.push_back(e);
    return out;
}

Periods periods(const Vec& edges) {
    check_increasing(edges, 2, "periods");
    Periods p;
    for (std::size_t k = 1; k < edges.size(); ++k) p.each.push_back(edges[k] - edges[k - 1]);
    p.mean = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
    p.min = *std::min_element(p.each.begin(), p.each.end());
    p.max = *std::max_element(p.each.begin(), p.each.end());
    return p;
}

Duty duty_cycle(const Vec& rising, const Vec& falling) {
    check_increasing(rising, 2, "duty_cycle (rising)");
    check_increasing(falling, 1, "duty_cycle (falling)");
    Duty d;
    double high = 0, total = 0;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        auto a = std::upper_bound(falling.begin(), falling.end(), rising[k]);
        auto b = std::lower_bound(falling.begin(), falling.end(), rising[k + 1]);
        if (b - a != 1)
            throw Error("duty_cycle: " + std::to_string(b - a) + " falling edges between the rising edges at " +
                        num(rising[k]) + " and " + num(rising[k + 1]) + " (expected 1; add hysteresis?)");
        double h = *a - rising[k], per = rising[k + 1] - rising[k];
        d.each.push_back(h / per);
        high += h;
        total += per;
    }
    d.mean = high / total;
    return d;
}

Duty duty_cycle(const Edges& edges) { return duty_cycle(edges.rising, edges.falling); }

Vec phase_errors(const Vec& ref, const Vec& fb) {
    if (ref.empty()) throw Error("phase_errors: no reference edges");
    if (fb.empty()) throw Error("phase_errors: no feedback edges");
    check_finite(ref, "phase_errors (ref)");
    check_finite(fb, "phase_errors (fb)");
    for (std::size_t k = 1; k < fb.size(); ++k)
        if (fb[k] < fb[k - 1]) throw Error("phase_errors: feedback edges not sorted");
    Vec out;
    out.reserve(ref.size());
    for (double r : ref) {
        auto it = std::lower_bound(fb.begin(), fb.end(), r);  // first fb >= r
        double best;
        if (it == fb.end())
            best = fb.back();
        else if (it == fb.begin())
            best = *it;
        else
            best = (*it - r) <= (r - *(it - 1)) ? *it : *(it - 1);  // tie: the later edge
        out.push_back(best - r);
    }
    return out;
}

double worst(const Vec& v) {
    if (v.empty()) throw Error("worst: empty list");
    check_finite(v, "worst");
    double w = v[0];
    for (double x : v)
        if (std::fabs(x) > std::fabs(w)) w = x;
    return w;
}

Stats stats(const Vec& v) {
    if (v.empty()) throw Error("stats: empty list");
    check_finite(v, "stats");
    Stats s;
    s.n = v.size();
    double sum = 0;
    for (double x : v) sum += x;
    s.mean = sum / static_cast<double>(s.n);
    double ss = 0;
    for (double x : v) ss += (x - s.mean) * (x - s.mean);
    s.stddev = std::sqrt(ss / static_cast<double>(s.n));
    s.min = *std::min_element(v.begin(), v.end());
    s.max = *std::max_element(v.begin(), v.end());
    return s;
}

double value_at(const Vec& t, const Vec& y, double tx) {
    check_wave(t, y, "value_at");
    if (!(tx >= t.front() && tx <= t.back()))
        throw Error("value_at: time " + num(tx) + " outside the data [" + num(t.front()) + ", " + num(t.back()) + "]");
    auto it = std::upper_bound(t.begin(), t.end(), tx);  // first sample after tx
    if (it == t.end()) return y.back();
    std::size_t k = static_cast<std::size_t>(it - t.begin());  // k >= 1 since tx >= t[0]
    return y[k - 1] + (y[k] - y[k - 1]) * (tx - t[k - 1]) / (t[k] - t[k - 1]);
}

double crossing_slope(const Vec& t, const Vec& y, Slope slope, double level, double t0, double* when) {
    check_wave(t, y, "crossing_slope");
    const bool rising = slope == Slope::Rising;
    for (std::size_t k = 0; k + 1 < t.size(); ++k) {
        if (t[k] < t0) continue;
        const bool cross = rising ? (y[k] < level && y[k + 1] >= level) : (y[k] > level && y[k + 1] <= level);
        if (!cross) continue;
        const double dt = t[k + 1] - t[k];
        if (!(dt > 0)) throw Error("crossing_slope: a repeated time point at the crossing");
        if (when) *when = t[k] + dt * (level - y[k]) / (y[k + 1] - y[k]);
        return (y[k + 1] - y[k]) / dt;
    }
    throw Error(std::string("crossing_slope: no ") + (rising ? "rising" : "falling") + " crossing of " + num(level) +
                " at or after " + num(t0));
}

double first_crossing(const Vec& x, const Vec& y, double level) {
    if (x.size() != y.size() || x.size() < 2) throw Error("first_crossing: needs two or more points, as many x as y");
    for (std::size_t k = 0; k + 1 < x.size(); ++k) {
        const double a = y[k] - level, b = y[k + 1] - level;
        if (!std::isfinite(a) || !std::isfinite(b)) throw Error("first_crossing: a value is not finite");
        if (a == 0) return x[k];
        if ((a < 0) != (b < 0)) return x[k] + (x[k + 1] - x[k]) * a / (a - b);
    }
    throw Error("first_crossing: no crossing of " + num(level));
}

double time_mean(const Vec& t, const Vec& y, double t0, double t1) {
    check_wave(t, y, "time_mean");
    if (!(t0 < t1)) throw Error("time_mean: window [" + num(t0) + ", " + num(t1) + "] is empty");
    if (t0 < t.front() || t1 > t.back())
        throw Error("time_mean: window [" + num(t0) + ", " + num(t1) + "] outside the data [" + num(t.front()) +
                    ", " + num(t.back()) + "]");
    double prev_t = t0, prev_y = value_at(t, y, t0), area = 0;
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (t[k] <= t0) continue;
        if (t[k] >= t1) break;
        area += 0.5 * (y[k] + prev_y) * (t[k] - prev_t);
        prev_t = t[k];
        prev_y = y[k];
    }
    area += 0.5 * (value_at(t, y, t1) + prev_y) * (t1 - prev_t);
    return area / (t1 - t0);
}

double mean_power(const Vec& t, const Vec& v, const Vec& i, double t0, double t1) {
    check_wave(t, v, "mean_power (voltage)");
    check_wave(t, i, "mean_power (current)");
    Vec p(t.size());
    for (std::size_t k = 0; k < t.size(); ++k) p[k] = -v[k] * i[k];
    return time_mean(t, p, t0, t1);
}

double mean_power(const Vec& t, double v, const Vec& i, double t0, double t1) {
    if (!std::isfinite(v)) throw Error("mean_power: supply voltage not finite");
    return mean_power(t, Vec(t.size(), v), i, t0, t1);
}

double pm_spur_dbc(const Vec& edges, double f_mod) {
    check_increasing(edges, 8, "pm_spur_dbc");
    if (!(f_mod > 0) || !std::isfinite(f_mod)) throw Error("pm_spur_dbc: f_mod must be > 0");
    const std::size_t n = edges.size();
    const double T0 = (edges.back() - edges.front()) / static_cast<double>(n - 1);
    if (f_mod >= 0.5 / T0)
        throw Error("pm_spur_dbc: f_mod " + num(f_mod) + " not below half the clock frequency " + num(0.5 / T0));
    if ((edges.back() - edges.front()) * f_mod < 2.0)
        throw Error("pm_spur_dbc: edges span fewer than 2 periods of f_mod");

    // Least squares in units of T0: y_k = (t_k - t_0)/T0 = a + b k + c sin(w k) + d cos(w k).
    const double w = 2 * M_PI * f_mod * T0;
    double A[4][5] = {};
    for (std::size_t k = 0; k < n; ++k) {
        const double kk = static_cast<double>(k);
        const double row[4] = {1.0, kk - 0.5 * static_cast<double>(n - 1), std::sin(w * kk), std::cos(w * kk)};
        const double yk = (edges[k] - edges[0]) / T0;
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j) A[i][j] += row[i] * row[j];
            A[i][4] += row[i] * yk;
        }
    }
    for (int c = 0; c < 4; ++c) {  // Gaussian elimination with partial pivoting
        int piv = c;
        for (int r = c + 1; r < 4; ++r)
            if (std::fabs(A[r][c]) > std::fabs(A[piv][c])) piv = r;
        if (std::fabs(A[piv][c]) < 1e-12) throw Error("pm_spur_dbc: singular fit (f_mod aliases with the clock?)");
        for (int j = 0; j < 5; ++j) std::swap(A[c][j], A[piv][j]);
        for (int r = 0; r < 4; ++r) {
            if (r == c) continue;
            const double f = A[r][c] / A[c][c];
            for (int j = c; j < 5; ++j) A[r][j] -= f * A[c][j];
        }
    }
    const double b = A[1][4] / A[1][1], c = A[2][4] / A[2][2], d = A[3][4] / A[3][3];
    const double beta = 2 * M_PI * std::sqrt(c * c + d * d) / b;  // amplitude over period, in radians
    if (!(beta > 0)) throw Error("pm_spur_dbc: no modulation found at " + num(f_mod) + " Hz (zero amplitude)");
    return 20 * std::log10(beta / 2);
}

}  // namespace rannoch::meas
