// The loop's linear part (rannoch/linear.hpp): its equations are written out there.
#include "rannoch/linear.hpp"

#include <cmath>
#include <limits>
#include <string>

#include "rannoch/loop.hpp"  // rannoch::meas::unity_gain, bandwidth_3db
#include "rannoch/tables.hpp"

namespace rannoch::model {

using meas::Error;

namespace {
constexpr double kPi = 3.14159265358979323846;
constexpr double kFlo = 1e3;     // Hz: the sweeps' low end, far below any crossover here
constexpr double kKmin = 1.0 / 64, kKmax = 64;  // the gain window's search range

double sweep_hi(const CornerParams& p) { return 10 * p.f_ref_hz; }
}  // namespace

OperatingPoint operating_point(const CornerParams& p, int ratio) {
    if (ratio < 0 || ratio > 3) throw Error("operating_point: ratio must be 0..3");
    OperatingPoint best;
    bool found = false;
    double best_dist = std::numeric_limits<double>::infinity();
    const int n = 2 * (5 + ratio);
    const double target = n * p.f_ref_hz;
    const auto& v = p.vco.vctrl;
    for (int b = 0; b < 16; ++b) {
        const auto& f = p.vco.f_hz[b];
        if (f.size() != v.size() || v.size() < 2) throw Error("operating_point: the oscillator's table is malformed");
        for (std::size_t i = 0; i + 1 < v.size(); ++i) {
            const double f0 = f[i], f1 = f[i + 1];
            if ((f0 - target) * (f1 - target) > 0 || f0 == f1) continue;
            const double vx = v[i] + (target - f0) / (f1 - f0) * (v[i + 1] - v[i]);
            const bool inside = vx >= p.bias.vlo_v && vx <= p.bias.vhi_v;
            // a band inside the window always wins over one outside it; then the nearest to vmid
            const double dist = std::fabs(vx - p.bias.vmid_v) + (inside ? 0.0 : 1e3);
            if (dist < best_dist) {
                best_dist = dist;
                found = true;
                best.band = b;
                best.vctrl_v = vx;
                best.in_window = inside;
            }
            break;  // the first crossing of this band
        }
    }
    if (!found)
        throw Error("operating_point: no band reaches " + std::to_string(target * 1e-9) + " GHz inside the oscillator's table");
    best.ratio = ratio;
    best.n = n;
    best.f_target_hz = target;
    best.kvco_hz_per_v = interp_sample(p.vco.vctrl, p.vco.f_hz[best.band], best.vctrl_v).slope;
    if (!(best.kvco_hz_per_v > 0)) throw Error("operating_point: the oscillator's gain is not positive at the operating point");
    best.icp_code = p.icp_code[ratio];
    const int c = best.icp_code;
    const Sample up = interp_held(p.pump.vctrl, p.pump.i_up[c], best.vctrl_v);
    const Sample dn = interp_held(p.pump.vctrl, p.pump.i_dn[c], best.vctrl_v);
    best.icp_a = 0.5 * (up.value + dn.value);
    if (!(best.icp_a > 0)) throw Error("operating_point: the pump's current is not positive at the operating point");
    return best;
}

std::complex<double> open_loop(const CornerParams& p, const OperatingPoint& op, double f_hz, double k) {
    const std::complex<double> s(0, 2 * kPi * f_hz);
    const double r = p.filter.r_ohm, c1 = p.filter.c1_f, c2 = p.filter.c2_f, ct = c1 + c2;
    const std::complex<double> z = (1.0 + s * r * c1) / (s * ct * (1.0 + s * (r * c1 * c2 / ct)));
    const double t = 1 / p.f_ref_hz;
    return k * op.icp_a * op.kvco_hz_per_v * z * std::exp(-s * (t / 2)) / (static_cast<double>(op.n) * s);
}

std::complex<double> closed_loop(const CornerParams& p, const OperatingPoint& op, double f_hz, double k) {
    const std::complex<double> g = open_loop(p, op, f_hz, k);
    return g / (1.0 + g);
}

LinearFigures linear_figures(const CornerParams& p, const OperatingPoint& op, double k) {
    LinearFigures lf;
    lf.op = op;
    const auto g = [&](double f) { return open_loop(p, op, f, k); };
    const auto h = [&](double f) { return closed_loop(p, op, f, k); };
    const meas::Crossover c = meas::unity_gain(g, kFlo, sweep_hi(p));
    lf.fc_hz = c.f_hz;
    lf.pm_deg = c.pm_deg;
    lf.bw_hz = meas::bandwidth_3db(h, kFlo, sweep_hi(p));
    lf.zero_hz = 1 / (2 * kPi * p.filter.r_ohm * p.filter.c1_f);
    lf.pole_hz = (p.filter.c1_f + p.filter.c2_f) / (2 * kPi * p.filter.r_ohm * p.filter.c1_f * p.filter.c2_f);
    return lf;
}

GainWindow gain_window(const CornerParams& p, const OperatingPoint& op, const Window& w) {
    if (!(w.bw_lo_hz > 0 && w.bw_hi_hz > w.bw_lo_hz)) throw Error("gain_window: needs 0 < bw_lo < bw_hi");
    const auto bw = [&](double k) {
        return meas::bandwidth_3db([&](double f) { return closed_loop(p, op, f, k); }, kFlo, sweep_hi(p));
    };
    const auto pm = [&](double k) {
        return meas::unity_gain([&](double f) { return open_loop(p, op, f, k); }, kFlo, sweep_hi(p)).pm_deg;
    };
    // bisection on log k for f(k) = level, f increasing in k on [a, b]
    const auto solve_up = [](auto f, double level, double a, double b) {
        for (int i = 0; i < 60; ++i) {
            const double m = std::sqrt(a * b);
            if (f(m) < level) a = m; else b = m;
        }
        return std::sqrt(a * b);
    };
    GainWindow gw;
    const auto bw_at = [&](double k) { return bw(k); };
    gw.k_bw_lo = bw_at(kKmin) >= w.bw_lo_hz ? kKmin : bw_at(kKmax) < w.bw_lo_hz ? kKmax : solve_up(bw_at, w.bw_lo_hz, kKmin, kKmax);
    gw.k_bw_hi = bw_at(kKmax) <= w.bw_hi_hz ? kKmax : bw_at(kKmin) > w.bw_hi_hz ? kKmin : solve_up(bw_at, w.bw_hi_hz, kKmin, kKmax);
    // the margin's peak over k (golden section on log k), then each side's fall to pm_min
    double a = std::log(kKmin), b = std::log(kKmax);
    const double gr = (std::sqrt(5.0) - 1) / 2;
    for (int i = 0; i < 80; ++i) {
        const double x1 = b - gr * (b - a), x2 = a + gr * (b - a);
        if (pm(std::exp(x1)) < pm(std::exp(x2))) a = x1; else b = x2;
    }
    const double k_peak = std::exp(0.5 * (a + b));
    if (pm(k_peak) < w.pm_min_deg) {
        gw.k_pm_lo = gw.k_pm_hi = k_peak;  // nowhere: an empty window
    } else {
        if (pm(kKmin) >= w.pm_min_deg) gw.k_pm_lo = 0;
        else gw.k_pm_lo = solve_up(pm, w.pm_min_deg, kKmin, k_peak);
        if (pm(kKmax) >= w.pm_min_deg) gw.k_pm_hi = std::numeric_limits<double>::infinity();
        else gw.k_pm_hi = solve_up([&](double k) { return -pm(k); }, -w.pm_min_deg, k_peak, kKmax);
    }
    gw.lo_x = std::max(gw.k_bw_lo, gw.k_pm_lo);
    gw.hi_x = std::min(gw.k_bw_hi, gw.k_pm_hi);
    return gw;
}

}  // namespace rannoch::model
