// Loop measurements (rannoch/loop.hpp in meas/include).
#include "rannoch/loop.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace rannoch::meas {

namespace {

constexpr double kPi = 3.14159265358979323846;

void check_range(double f_lo, double f_hi, int ppd, const char* what) {
    if (!(f_lo > 0) || !(f_hi > f_lo) || !std::isfinite(f_hi) || ppd < 4)
        throw Error(std::string(what) + ": needs 0 < f_lo < f_hi, finite, and at least 4 points a decade");
}

std::vector<double> log_grid(double f_lo, double f_hi, int ppd) {
    const int n = std::max(2, static_cast<int>(std::ceil(std::log10(f_hi / f_lo) * ppd)) + 1);
    std::vector<double> f(n);
    for (int i = 0; i < n; ++i) f[i] = f_lo * std::pow(f_hi / f_lo, static_cast<double>(i) / (n - 1));
    return f;
}

std::complex<double> sample(const Transfer& g, double f, const char* what) {
    const std::complex<double> v = g(f);
    if (!std::isfinite(v.real()) || !std::isfinite(v.imag()))
        throw Error(std::string(what) + ": non-finite transfer at " + std::to_string(f) + " Hz");
    if (std::abs(v) == 0) throw Error(std::string(what) + ": zero transfer at " + std::to_string(f) + " Hz");
    return v;
}

// Bisection on log f for |g(f)| - level changing sign between a and b.
double refine(const Transfer& g, double a, double b, double level, const char* what) {
    const double sa = std::abs(sample(g, a, what)) - level;
    for (int i = 0; i < 200 && b / a - 1 > 1e-9; ++i) {
        const double m = std::sqrt(a * b);
        const double sm = std::abs(sample(g, m, what)) - level;
        if ((sm > 0) == (sa > 0)) a = m; else b = m;
    }
    return std::sqrt(a * b);
}

void check_trace(const std::vector<double>& t, const std::vector<double>& y, const char* what) {
    if (t.size() != y.size()) throw Error(std::string(what) + ": time and value lengths differ");
    if (t.size() < 2) throw Error(std::string(what) + ": needs at least 2 samples");
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (!std::isfinite(t[i]) || !std::isfinite(y[i])) throw Error(std::string(what) + ": non-finite sample");
        if (i && !(t[i] > t[i - 1])) throw Error(std::string(what) + ": times not increasing");
    }
}

double lerp_at(const std::vector<double>& t, const std::vector<double>& y, double x) {
    std::size_t i = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), x) - t.begin());
    if (i == 0) return y.front();
    if (i >= t.size()) return y.back();
    const double a = (x - t[i - 1]) / (t[i] - t[i - 1]);
    return y[i - 1] + a * (y[i] - y[i - 1]);
}

}  // namespace

Crossover unity_gain(const Transfer& g, double f_lo, double f_hi, int ppd) {
    const char* what = "unity_gain";
    check_range(f_lo, f_hi, ppd, what);
    const std::vector<double> f = log_grid(f_lo, f_hi, ppd);
    std::vector<double> mag(f.size()), ph(f.size());
    for (std::size_t i = 0; i < f.size(); ++i) {
        const std::complex<double> v = sample(g, f[i], what);
        mag[i] = std::abs(v);
        double p = std::arg(v) * 180 / kPi;  // (-180, 180]
        if (i == 0) {
            if (p > 0) p -= 360;  // (-360, 0] at f_lo
        } else {
            while (p - ph[i - 1] > 180) p -= 360;
            while (p - ph[i - 1] <= -180) p += 360;
        }
        ph[i] = p;
    }
    int crossings = 0;
    std::size_t at = 0;
    for (std::size_t i = 1; i < f.size(); ++i)
        if ((mag[i - 1] >= 1) != (mag[i] >= 1)) {
            ++crossings;
            at = i;
        }
    if (crossings == 0) throw Error("unity_gain: |G| does not cross 1 between f_lo and f_hi");
    if (crossings > 1) throw Error("unity_gain: |G| crosses 1 " + std::to_string(crossings) + " times (ambiguous crossover)");
    Crossover c;
    c.f_hz = refine(g, f[at - 1], f[at], 1.0, what);
    // the phase at the crossover, unwrapped against the grid point below it
    double p = std::arg(sample(g, c.f_hz, what)) * 180 / kPi;
    while (p - ph[at - 1] > 180) p -= 360;
    while (p - ph[at - 1] <= -180) p += 360;
    c.pm_deg = 180 + p;
    return c;
}

double bandwidth_3db(const Transfer& h, double f_lo, double f_hi, int ppd) {
    const char* what = "bandwidth_3db";
    check_range(f_lo, f_hi, ppd, what);
    const std::vector<double> f = log_grid(f_lo, f_hi, ppd);
    const double level = std::abs(sample(h, f_lo, what)) / std::sqrt(2.0);
    std::vector<double> mag(f.size());
    for (std::size_t i = 0; i < f.size(); ++i) mag[i] = std::abs(sample(h, f[i], what));
    if (mag.back() >= level) throw Error("bandwidth_3db: |H| is still above -3 dB at f_hi");
    std::size_t at = 0;  // the last fall through the level
    for (std::size_t i = 1; i < f.size(); ++i)
        if (mag[i - 1] >= level && mag[i] < level) at = i;
    if (at == 0) throw Error("bandwidth_3db: |H| never falls through -3 dB");
    return refine(h, f[at - 1], f[at], level, what);
}

SettleTime settle_time(const std::vector<double>& t, const std::vector<double>& flag, const std::vector<double>& pe,
                       double t0, double tol, std::size_t min_tail) {
    const char* what = "settle_time";
    check_trace(t, pe, what);
    if (flag.size() != t.size()) throw Error("settle_time: flag and time lengths differ");
    for (double x : flag)
        if (x != 0 && x != 1) throw Error("settle_time: a flag sample is neither 0 nor 1");
    if (!(tol > 0) || !std::isfinite(tol) || !std::isfinite(t0)) throw Error("settle_time: bad tolerance or start");
    const std::size_t first = static_cast<std::size_t>(std::lower_bound(t.begin(), t.end(), t0) - t.begin());
    if (first >= t.size()) throw Error("settle_time: no sample after the start");
    const std::size_t n = t.size();
    if (flag[n - 1] != 1) throw Error("settle_time: the flag is low at the last sample (no lock)");
    if (std::fabs(pe[n - 1]) > tol) throw Error("settle_time: the phase error is outside the tolerance at the last sample");
    std::size_t kf = n - 1, ks = n - 1;
    while (kf > first && flag[kf - 1] == 1) --kf;
    while (ks > first && std::fabs(pe[ks - 1]) <= tol) --ks;
    const std::size_t later = std::max(kf, ks);
    if (n - 1 - later < min_tail)
        throw Error("settle_time: only " + std::to_string(n - 1 - later) + " samples after lock and settling (needs " +
                    std::to_string(min_tail) + ")");
    SettleTime r;
    r.t_flag = t[kf];
    r.t_settle = t[ks];
    r.time = std::max(r.t_flag, r.t_settle) - t0;
    return r;
}

double step_mismatch_pct(const std::vector<double>& ta, const std::vector<double>& pa, const std::vector<double>& tb,
                         const std::vector<double>& pb, double step) {
    check_trace(ta, pa, "step_mismatch_pct (first trace)");
    check_trace(tb, pb, "step_mismatch_pct (second trace)");
    if (!std::isfinite(step) || step == 0) throw Error("step_mismatch_pct: the step must be finite and non-zero");
    const double lo = std::max(ta.front(), tb.front()), hi = std::min(ta.back(), tb.back());
    double gap = 0;
    auto one_way = [&](const std::vector<double>& t, const std::vector<double>& p, const std::vector<double>& to,
                       const std::vector<double>& po) {
        std::size_t used = 0;
        for (std::size_t i = 0; i < t.size(); ++i) {
            if (t[i] < lo || t[i] > hi) continue;
            gap = std::max(gap, std::fabs(p[i] - lerp_at(to, po, t[i])));
            ++used;
        }
        if (used < 2) throw Error("step_mismatch_pct: fewer than 2 samples of a trace in the common span");
    };
    one_way(ta, pa, tb, pb);
    one_way(tb, pb, ta, pa);
    return 100 * gap / std::fabs(step);
}

Latest latest(const std::vector<double>& v) {
    if (v.empty()) throw Error("latest: empty list");
    Latest r;
    for (std::size_t i = 0; i < v.size(); ++i) {
        if (!std::isfinite(v[i])) throw Error("latest: non-finite value");
        if (i == 0 || v[i] > r.value) {
            r.value = v[i];
            r.index = i;
        }
    }
    return r;
}

}  // namespace rannoch::meas
