// Phase noise from the impulse sensitivity function and device noise (rannoch/isf.hpp).
#include "rannoch/isf.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace rannoch::meas {

namespace {

constexpr double kTwoPi = 6.283185307179586;
constexpr int kCycleGrid = 4096;  // points of the cycle on which the means of products are taken

std::string num(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.6g", x);
    return b;
}

double wrap(double theta) {
    double x = std::fmod(theta, kTwoPi);
    if (x < 0) x += kTwoPi;
    return x;
}

// Periodic linear interpolation of samples y at increasing phases th (in [0, 2 pi)).
double periodic_at(const std::vector<double>& th, const std::vector<double>& y, double theta) {
    const double x = wrap(theta);
    const std::size_t n = th.size();
    auto it = std::upper_bound(th.begin(), th.end(), x);
    std::size_t j = static_cast<std::size_t>(it - th.begin());  // th[j-1] <= x < th[j]
    double x0, x1, y0, y1;
    if (j == 0 || j == n) {  // the wrap segment: th[n-1] .. th[0] + 2 pi
        x0 = th[n - 1];
        y0 = y[n - 1];
        x1 = th[0] + kTwoPi;
        y1 = y[0];
        const double xx = j == 0 ? x + kTwoPi : x;
        return y0 + (y1 - y0) * (xx - x0) / (x1 - x0);
    }
    x0 = th[j - 1];
    x1 = th[j];
    y0 = y[j - 1];
    y1 = y[j];
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

void check_phases(const std::vector<double>& th, const char* what) {
    if (th.size() < 8) throw Error(std::string(what) + ": fewer than 8 points of the cycle");
    for (std::size_t i = 0; i < th.size(); ++i) {
        if (!std::isfinite(th[i]) || th[i] < 0 || th[i] >= kTwoPi)
            throw Error(std::string(what) + ": a phase outside [0, 2 pi): " + num(th[i]));
        if (i > 0 && !(th[i] > th[i - 1])) throw Error(std::string(what) + ": phases not strictly increasing");
    }
}

// log-log interpolation of a positive density on an increasing grid (no extrapolation)
double loglog_at(const std::vector<double>& f, const std::vector<double>& s, double x) {
    if (!(x >= f.front() && x <= f.back())) throw Error("density read at " + num(x) + " Hz, outside the grid");
    auto it = std::lower_bound(f.begin(), f.end(), x);
    std::size_t j = static_cast<std::size_t>(it - f.begin());
    if (f[j] == x) return s[j];
    const double a = std::log(x / f[j - 1]) / std::log(f[j] / f[j - 1]);
    return std::exp(std::log(s[j - 1]) + a * (std::log(s[j]) - std::log(s[j - 1])));
}

void check_density(const std::vector<double>& f, const std::vector<double>& s, const char* what) {
    if (f.size() < 2 || f.size() != s.size()) throw Error(std::string(what) + ": grid and density sizes differ or < 2");
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!(f[i] > 0) || !std::isfinite(f[i]) || (i > 0 && !(f[i] > f[i - 1])))
            throw Error(std::string(what) + ": offsets not positive and increasing");
        if (!(s[i] > 0) || !std::isfinite(s[i])) throw Error(std::string(what) + ": density not positive at " + num(f[i]) + " Hz");
    }
}

}  // namespace

std::vector<KickShift> kick_shifts(const std::vector<std::vector<double>>& trains, std::size_t ref_train,
                                   const std::vector<double>& t_kick, double settle, double t_begin, double t_end) {
    if (trains.empty() || ref_train >= trains.size()) throw Error("kick shifts: no trains, or the reference train is missing");
    if (t_kick.empty()) throw Error("kick shifts: no kicks");
    if (!(settle > 0)) throw Error("kick shifts: settle must be > 0");
    for (std::size_t k = 0; k < t_kick.size(); ++k) {
        if (!std::isfinite(t_kick[k]) || (k > 0 && !(t_kick[k] > t_kick[k - 1] + settle)))
            throw Error("kick shifts: kick times must increase by more than the settling time");
    }
    if (!(t_begin < t_kick.front()) || !(t_end > t_kick.back() + settle)) throw Error("kick shifts: the record does not hold the kicks' windows");
    // every train unbroken: one edge a period
    std::vector<double> d;
    for (const auto& e : trains) {
        if (e.size() < 2) throw Error("kick shifts: a train with fewer than 2 edges");
        for (std::size_t i = 1; i < e.size(); ++i) {
            if (!std::isfinite(e[i]) || !(e[i] > e[i - 1])) throw Error("kick shifts: a train's edges do not increase");
            d.push_back(e[i] - e[i - 1]);
        }
    }
    std::nth_element(d.begin(), d.begin() + d.size() / 2, d.end());
    const double t_med = d[d.size() / 2];
    for (const auto& e : trains)
        for (std::size_t i = 1; i < e.size(); ++i)
            if (std::fabs(e[i] - e[i - 1] - t_med) > 0.25 * t_med)
                throw Error("kick shifts: a train is broken at " + num(e[i - 1]) + " s (gap " + num(e[i] - e[i - 1]) +
                            " s against a period of " + num(t_med) + " s)");

    std::vector<KickShift> out;
    for (std::size_t k = 0; k < t_kick.size(); ++k) {
        const double b0 = k == 0 ? t_begin : t_kick[k - 1] + settle, b1 = t_kick[k];
        const double a0 = t_kick[k] + settle, a1 = k + 1 < t_kick.size() ? t_kick[k + 1] : t_end;
        // groups: (train, window) -> index mean, time mean, and the sums of the shared-slope fit
        const std::size_t nt = trains.size();
        std::vector<double> nb(nt), eb(nt), na(nt), ea(nt);
        double sxx = 0, sxy = 0;
        std::size_t used = 0;
        for (std::size_t j = 0; j < nt; ++j) {
            for (int w = 0; w < 2; ++w) {
                const double lo = w == 0 ? b0 : a0, hi = w == 0 ? b1 : a1;
                const auto& e = trains[j];
                std::size_t i0 = static_cast<std::size_t>(std::lower_bound(e.begin(), e.end(), lo) - e.begin());
                std::size_t i1 = static_cast<std::size_t>(std::lower_bound(e.begin(), e.end(), hi) - e.begin());
                if (i1 < i0 + 1)
                    throw Error("kick shifts: kick " + std::to_string(k) + " at " + num(t_kick[k]) + " s: train " +
                                std::to_string(j) + " has no edge in its window " + num(lo) + " .. " + num(hi) + " s");
                double mn = 0, me = 0;
                for (std::size_t i = i0; i < i1; ++i) {
                    mn += static_cast<double>(i);
                    me += e[i];
                }
                mn /= static_cast<double>(i1 - i0);
                me /= static_cast<double>(i1 - i0);
                for (std::size_t i = i0; i < i1; ++i) {
                    sxx += (static_cast<double>(i) - mn) * (static_cast<double>(i) - mn);
                    sxy += (static_cast<double>(i) - mn) * (e[i] - me);
                }
                used += i1 - i0;
                (w == 0 ? nb : na)[j] = mn;
                (w == 0 ? eb : ea)[j] = me;
            }
        }
        if (!(sxx > 0))
            throw Error("kick shifts: kick " + std::to_string(k) + " at " + num(t_kick[k]) +
                        " s: no train has two edges in a window, so the period can't be fitted");
        const double period = sxy / sxx;
        double shift = 0;
        for (std::size_t j = 0; j < nt; ++j) shift += (ea[j] - period * na[j]) - (eb[j] - period * nb[j]);
        shift /= static_cast<double>(nt);
        KickShift r;
        r.t_kick = t_kick[k];
        r.period = period;
        r.dphi = -kTwoPi * shift / period;
        const double a_ref = eb[ref_train] - period * nb[ref_train];
        const double x = (t_kick[k] - a_ref) / period;
        r.theta = kTwoPi * (x - std::floor(x));
        if (r.theta >= kTwoPi) r.theta = 0;
        r.edges = used;
        out.push_back(r);
    }
    return out;
}

double fit_period(const std::vector<std::vector<double>>& trains, double t0, double t1) {
    double sxx = 0, sxy = 0;
    for (const auto& e : trains) {
        for (std::size_t i = 1; i < e.size(); ++i)
            if (!std::isfinite(e[i]) || !(e[i] > e[i - 1])) throw Error("period fit: a train's edges do not increase");
        const std::size_t i0 = static_cast<std::size_t>(std::lower_bound(e.begin(), e.end(), t0) - e.begin());
        const std::size_t i1 = static_cast<std::size_t>(std::lower_bound(e.begin(), e.end(), t1) - e.begin());
        if (i1 < i0 + 2) continue;
        double mn = 0, me = 0;
        for (std::size_t i = i0; i < i1; ++i) {
            mn += static_cast<double>(i);
            me += e[i];
        }
        mn /= static_cast<double>(i1 - i0);
        me /= static_cast<double>(i1 - i0);
        for (std::size_t i = i0; i < i1; ++i) {
            sxx += (static_cast<double>(i) - mn) * (static_cast<double>(i) - mn);
            sxy += (static_cast<double>(i) - mn) * (e[i] - me);
        }
    }
    if (!(sxx > 0)) throw Error("period fit: no train has two edges in " + num(t0) + " .. " + num(t1) + " s");
    return sxy / sxx;
}

Isf isf_from_kicks(const std::vector<KickShift>& k, double q) {
    if (!(std::fabs(q) > 0) || !std::isfinite(q)) throw Error("isf: the kick charge must be nonzero");
    if (k.size() < 8) throw Error("isf: fewer than 8 kicks");
    std::vector<KickShift> s = k;
    std::sort(s.begin(), s.end(), [](const KickShift& a, const KickShift& b) { return a.theta < b.theta; });
    Isf isf;
    for (const KickShift& x : s) {
        if (!std::isfinite(x.dphi)) throw Error("isf: a kick's phase shift is not finite");
        isf.theta.push_back(x.theta);
        isf.h.push_back(x.dphi / q);
    }
    check_phases(isf.theta, "isf");
    double gap = isf.theta.front() + kTwoPi - isf.theta.back();
    for (std::size_t i = 1; i < isf.theta.size(); ++i) gap = std::max(gap, isf.theta[i] - isf.theta[i - 1]);
    if (gap > kTwoPi / 8)
        throw Error("isf: the kicks leave a gap of " + num(gap / kTwoPi) + " of the cycle (at most 1/8 allowed)");
    return isf;
}

double isf_at(const Isf& isf, double theta) {
    if (isf.theta.size() != isf.h.size()) throw Error("isf: sizes differ");
    check_phases(isf.theta, "isf");
    return periodic_at(isf.theta, isf.h, theta);
}

double cycle_mean(const Isf& isf) {
    if (isf.theta.size() != isf.h.size()) throw Error("isf: sizes differ");
    check_phases(isf.theta, "isf");
    const std::size_t n = isf.theta.size();
    double s = 0;
    for (std::size_t i = 0; i < n; ++i) {
        const double x0 = isf.theta[i], x1 = i + 1 < n ? isf.theta[i + 1] : isf.theta[0] + kTwoPi;
        s += 0.5 * (isf.h[i] + isf.h[(i + 1) % n]) * (x1 - x0);
    }
    return s / kTwoPi;
}

double cycle_rms(const Isf& isf) {
    if (isf.theta.size() != isf.h.size()) throw Error("isf: sizes differ");
    check_phases(isf.theta, "isf");
    const std::size_t n = isf.theta.size();
    double s = 0;
    for (std::size_t i = 0; i < n; ++i) {
        const double x0 = isf.theta[i], x1 = i + 1 < n ? isf.theta[i + 1] : isf.theta[0] + kTwoPi;
        const double a = isf.h[i], b = isf.h[(i + 1) % n];
        s += (a * a + a * b + b * b) / 3 * (x1 - x0);  // integral of the squared line over the segment
    }
    return std::sqrt(s / kTwoPi);
}

std::vector<double> ring_s_phi(const Isf& isf, const std::vector<CycleNoise>& gens, const std::vector<double>& f_hz,
                               double nodes) {
    if (isf.theta.size() != isf.h.size()) throw Error("ring noise: the isf's sizes differ");
    check_phases(isf.theta, "ring noise: isf");
    if (gens.empty()) throw Error("ring noise: no noise generators");
    if (!(nodes > 0)) throw Error("ring noise: node count must be > 0");
    for (std::size_t i = 0; i < f_hz.size(); ++i)
        if (!(f_hz[i] > 0) || !std::isfinite(f_hz[i])) throw Error("ring noise: offsets must be > 0");
    std::vector<double> hg(kCycleGrid);
    for (int m = 0; m < kCycleGrid; ++m) hg[m] = periodic_at(isf.theta, isf.h, kTwoPi * (m + 0.5) / kCycleGrid);
    std::vector<double> out(f_hz.size(), 0.0);
    for (const CycleNoise& g : gens) {
        check_phases(g.theta, "ring noise: generator");
        if (g.s_white.size() != g.theta.size() || g.s_flicker.size() != g.theta.size())
            throw Error("ring noise: a generator's densities don't match its points of the cycle");
        for (std::size_t k = 0; k < g.theta.size(); ++k) {
            if (g.s_white[k].size() != f_hz.size() || g.s_flicker[k].size() != f_hz.size())
                throw Error("ring noise: a generator's density doesn't match the offsets");
            for (std::size_t i = 0; i < f_hz.size(); ++i)
                if (!(g.s_white[k][i] >= 0) || !(g.s_flicker[k][i] >= 0))
                    throw Error("ring noise: a negative or non-finite density");
        }
        if (!std::isfinite(g.h_return)) throw Error("ring noise: a generator's return ISF is not finite");
        std::vector<double> w(g.theta.size()), a(g.theta.size());
        for (std::size_t i = 0; i < f_hz.size(); ++i) {
            for (std::size_t k = 0; k < g.theta.size(); ++k) {
                w[k] = g.s_white[k][i];
                a[k] = std::sqrt(g.s_flicker[k][i]);
            }
            double m_white = 0, m_flicker = 0;
            for (int m = 0; m < kCycleGrid; ++m) {
                const double th = kTwoPi * (m + 0.5) / kCycleGrid;
                const double h = hg[m] - g.h_return;
                m_white += h * h * periodic_at(g.theta, w, th);
                m_flicker += h * periodic_at(g.theta, a, th);
            }
            m_white /= kCycleGrid;
            m_flicker /= kCycleGrid;
            const double wf = kTwoPi * f_hz[i];
            out[i] += nodes * (m_white + m_flicker * m_flicker) / (wf * wf);
        }
    }
    return out;
}

std::vector<double> current_s_phi(double k_i_hz_per_a, const std::vector<double>& s_i, const std::vector<double>& f_hz) {
    if (s_i.size() != f_hz.size() || f_hz.empty()) throw Error("current noise: sizes differ or empty");
    if (!std::isfinite(k_i_hz_per_a)) throw Error("current noise: sensitivity not finite");
    std::vector<double> out(f_hz.size());
    for (std::size_t i = 0; i < f_hz.size(); ++i) {
        if (!(f_hz[i] > 0) || !(s_i[i] >= 0) || !std::isfinite(s_i[i])) throw Error("current noise: bad offset or density");
        out[i] = k_i_hz_per_a * k_i_hz_per_a * s_i[i] / (f_hz[i] * f_hz[i]);
    }
    return out;
}

double integrated_jitter_s(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double f1, double f2,
                           double f0) {
    check_density(f_hz, s_phi, "jitter");
    if (!(f0 > 0)) throw Error("jitter: carrier must be > 0");
    if (!(f1 > 0) || !(f2 > f1)) throw Error("jitter: band must have 0 < f1 < f2");
    std::vector<double> f = {f1}, s = {loglog_at(f_hz, s_phi, f1)};
    for (std::size_t i = 0; i < f_hz.size(); ++i)
        if (f_hz[i] > f1 && f_hz[i] < f2) {
            f.push_back(f_hz[i]);
            s.push_back(s_phi[i]);
        }
    f.push_back(f2);
    s.push_back(loglog_at(f_hz, s_phi, f2));
    double var = 0;
    for (std::size_t i = 1; i < f.size(); ++i) {
        const double r = f[i] / f[i - 1];
        const double n = -std::log(s[i] / s[i - 1]) / std::log(r);  // S = s0 (f / f0)^-n
        if (std::fabs(n - 1) < 1e-9) var += s[i - 1] * f[i - 1] * std::log(r);
        else var += s[i - 1] * f[i - 1] / (1 - n) * (std::pow(r, 1 - n) - 1);
    }
    return std::sqrt(var) / (kTwoPi * f0);
}

double l_dbc(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double f) {
    check_density(f_hz, s_phi, "L(f)");
    return 10 * std::log10(loglog_at(f_hz, s_phi, f) / 2);
}

}  // namespace rannoch::meas
