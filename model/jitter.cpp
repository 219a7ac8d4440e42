// The random-jitter estimate (rannoch/jitter.hpp): its equations are written out there.
#include "rannoch/jitter.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <string>

#include "rannoch/raw.hpp"  // rannoch::meas::Error

namespace rannoch::model {

using meas::Error;

namespace {
constexpr double kPi = 3.14159265358979323846;

std::string num(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.6g", x);
    return b;
}

void check_table(const std::vector<double>& f, const std::vector<double>& s, const std::string& what) {
    if (f.empty() || s.empty()) throw Error(what + ": empty table");
    if (f.size() != s.size()) throw Error(what + ": " + std::to_string(f.size()) + " offsets and " + std::to_string(s.size()) + " values");
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!std::isfinite(f[i]) || !(f[i] > 0)) throw Error(what + ": offset " + num(f[i]) + " is not finite and > 0");
        if (!std::isfinite(s[i]) || !(s[i] > 0)) throw Error(what + ": density " + num(s[i]) + " at " + num(f[i]) + " Hz is not finite and > 0");
        if (i > 0 && !(f[i] > f[i - 1])) throw Error(what + ": offsets do not increase at " + num(f[i]) + " Hz");
    }
}

double sinc2(double x) {
    if (x == 0) return 1;
    const double v = std::sin(x) / x;
    return v * v;
}
}  // namespace

double noise_transfer(const CornerParams& p, const OperatingPoint& op, NoiseSource::Entry entry, double f_hz) {
    if (!(f_hz > 0)) throw Error("noise_transfer: offset must be > 0");
    const std::complex<double> g = open_loop(p, op, f_hz);
    switch (entry) {
        case NoiseSource::Entry::Vco: return std::norm(1.0 / (1.0 + g));
        case NoiseSource::Entry::Reference: return std::norm(static_cast<double>(op.n) * g / (1.0 + g));
    }
    throw Error("noise_transfer: unknown entry");
}

void check_source(const NoiseSource& s, double f_lo_hz, double f_hi_hz) {
    const std::string what = "noise source '" + s.name + "'";
    if (s.name.empty()) throw Error("noise source: no name");
    check_table(s.f_hz, s.s_phi, what);
    if (s.f_hz.front() > f_lo_hz * (1 + 1e-12) || s.f_hz.back() < f_hi_hz * (1 - 1e-12))
        throw Error(what + ": its table covers " + num(s.f_hz.front()) + " to " + num(s.f_hz.back()) + " Hz, not " +
                    num(f_lo_hz) + " to " + num(f_hi_hz) + " Hz");
}

double loglog_interp(const std::vector<double>& f, const std::vector<double>& s, double f_hz) {
    if (f.size() < 1 || f.size() != s.size()) throw Error("loglog_interp: bad table");
    const double lo = f.front(), hi = f.back();
    // the ends within a relative 1e-12 read as the ends (grids made by pow land a rounding away)
    if (f_hz < lo * (1 - 1e-12) || f_hz > hi * (1 + 1e-12))
        throw Error("loglog_interp: " + num(f_hz) + " Hz is outside the table's " + num(lo) + " to " + num(hi) + " Hz");
    if (f.size() == 1 || f_hz <= lo) return s.front();
    if (f_hz >= hi) return s.back();
    const std::size_t j = static_cast<std::size_t>(std::upper_bound(f.begin(), f.end(), f_hz) - f.begin());  // f[j-1] <= f_hz < f[j]
    const double x = std::log(f_hz / f[j - 1]) / std::log(f[j] / f[j - 1]);
    return s[j - 1] * std::pow(s[j] / s[j - 1], x);
}

double source_density(const NoiseSource& s, double f_hz) {
    check_table(s.f_hz, s.s_phi, "noise source '" + s.name + "'");
    return loglog_interp(s.f_hz, s.s_phi, f_hz);
}

double integrate_power_law(const std::vector<double>& f, const std::vector<double>& s) {
    if (f.size() < 2) throw Error("integrate_power_law: fewer than two points");
    check_table(f, s, "integrate_power_law");
    double sum = 0;
    for (std::size_t i = 0; i + 1 < f.size(); ++i) {
        const double r = f[i + 1] / f[i];
        const double lr = std::log(r);
        const double k = std::log(s[i + 1] / s[i]) / lr;
        const double e = k + 1;
        // (r^e - 1) / e, continuous through e = 0 (ln r); expm1 keeps it exact near there
        const double factor = std::fabs(e * lr) < 1e-12 ? lr : std::expm1(e * lr) / e;
        sum += s[i] * f[i] * factor;
    }
    return sum;
}

std::vector<double> band_grid(const JitterBand& band) {
    if (!(band.f_lo_hz > 0 && band.f_hi_hz > band.f_lo_hz)) throw Error("band_grid: needs 0 < f_lo < f_hi");
    if (band.points_per_decade < 1) throw Error("band_grid: needs at least one point a decade");
    const double decades = std::log10(band.f_hi_hz / band.f_lo_hz);
    const int n = std::max(1, static_cast<int>(std::ceil(decades * band.points_per_decade - 1e-9)));
    std::vector<double> g;
    for (int i = 0; i <= n; ++i) g.push_back(band.f_lo_hz * std::pow(band.f_hi_hz / band.f_lo_hz, static_cast<double>(i) / n));
    g.front() = band.f_lo_hz;
    g.back() = band.f_hi_hz;
    return g;
}

double ssb_dbc_hz(double s_phi) {
    if (!std::isfinite(s_phi) || !(s_phi > 0)) throw Error("ssb_dbc_hz: S_phi must be finite and > 0");
    return 10 * std::log10(s_phi / 2);
}

double jitter_s(double var_rad2, double f_out_hz) {
    if (!std::isfinite(var_rad2) || var_rad2 < 0) throw Error("jitter_s: variance must be finite and >= 0");
    if (!(f_out_hz > 0)) throw Error("jitter_s: output frequency must be > 0");
    return std::sqrt(var_rad2) / (2 * kPi * f_out_hz);
}

JitterEstimate random_jitter(const CornerParams& p, const OperatingPoint& op, const std::vector<NoiseSource>& sources,
                             const JitterBand& band) {
    if (sources.empty()) throw Error("random_jitter: no noise source");
    if (op.n < 1 || !(p.f_ref_hz > 0)) throw Error("random_jitter: the operating point has no ratio or reference");
    std::set<std::string> names;
    for (const NoiseSource& s : sources) {
        check_source(s, band.f_lo_hz, band.f_hi_hz);
        if (!names.insert(s.name).second) throw Error("random_jitter: two sources named '" + s.name + "'");
    }
    JitterEstimate e;
    e.band = band;
    e.f_out_hz = op.n * p.f_ref_hz;
    e.f_hz = band_grid(band);
    std::vector<double> tv, tr;  // the two transfers on the grid
    for (double f : e.f_hz) {
        tv.push_back(noise_transfer(p, op, NoiseSource::Entry::Vco, f));
        tr.push_back(noise_transfer(p, op, NoiseSource::Entry::Reference, f));
    }
    e.s_total.assign(e.f_hz.size(), 0.0);
    for (const NoiseSource& s : sources) {
        SourceJitter sj;
        sj.name = s.name;
        sj.entry = s.entry;
        const std::vector<double>& t = s.entry == NoiseSource::Entry::Vco ? tv : tr;
        for (std::size_t i = 0; i < e.f_hz.size(); ++i) {
            sj.s_out.push_back(t[i] * loglog_interp(s.f_hz, s.s_phi, e.f_hz[i]));
            e.s_total[i] += sj.s_out.back();
        }
        sj.var_rad2 = integrate_power_law(e.f_hz, sj.s_out);
        sj.rj_s = jitter_s(sj.var_rad2, e.f_out_hz);
        e.var_rad2 += sj.var_rad2;
        e.sources.push_back(std::move(sj));
    }
    e.rj_s = jitter_s(e.var_rad2, e.f_out_hz);
    return e;
}

// ---- conversions -------------------------------------------------------------------------

double timing_to_reference_phase(double s_t, double f_ref_hz) {
    if (!std::isfinite(s_t) || s_t < 0 || !(f_ref_hz > 0)) throw Error("timing_to_reference_phase: bad input");
    const double w = 2 * kPi * f_ref_hz;
    return w * w * s_t;
}

double sampled_edge_timing(const std::vector<double>& f, const std::vector<double>& s_v, double slope_v_per_s,
                           double f_s_hz, double f_hz) {
    check_table(f, s_v, "sampled_edge_timing");
    if (!std::isfinite(slope_v_per_s) || slope_v_per_s == 0) throw Error("sampled_edge_timing: slope must be finite and not 0");
    if (!(f_s_hz > 0) || !(f_hz > 0) || f_hz > f_s_hz / 2 * (1 + 1e-12)) throw Error("sampled_edge_timing: needs 0 < f <= f_s / 2");
    double sum = loglog_interp(f, s_v, f_hz);  // k = 0 (throws outside the table)
    const double top = f.back();
    for (int k = 1; k * f_s_hz - f_hz <= top; ++k) {
        sum += loglog_interp(f, s_v, k * f_s_hz - f_hz);
        if (k * f_s_hz + f_hz <= top) sum += loglog_interp(f, s_v, k * f_s_hz + f_hz);
    }
    return sum / (slope_v_per_s * slope_v_per_s);
}

double gated_current_density(const std::vector<double>& f, const std::vector<double>& s_i, double duty, double f_s_hz,
                             double f_hz) {
    check_table(f, s_i, "gated_current_density");
    if (!(duty > 0 && duty < 1)) throw Error("gated_current_density: duty must lie in (0, 1)");
    if (!(f_s_hz > 0) || !(f_hz > 0) || f_hz > f_s_hz / 2 * (1 + 1e-12)) throw Error("gated_current_density: needs 0 < f <= f_s / 2");
    const double d2 = duty * duty;
    double sum = d2 * loglog_interp(f, s_i, f_hz), used = d2;
    const double top = f.back();
    for (int k = 1; k * f_s_hz - f_hz <= top; ++k) {
        const double w = d2 * sinc2(kPi * k * duty);
        sum += w * loglog_interp(f, s_i, k * f_s_hz - f_hz);
        used += w;
        if (k * f_s_hz + f_hz <= top) {
            sum += w * loglog_interp(f, s_i, k * f_s_hz + f_hz);
            used += w;
        }
    }
    return sum + std::max(0.0, duty - used) * s_i.back();
}

double pump_to_reference_phase(double s_i, double icp_a) {
    if (!std::isfinite(s_i) || s_i < 0 || !(icp_a > 0)) throw Error("pump_to_reference_phase: bad input");
    const double kpd = icp_a / (2 * kPi);
    return s_i / (kpd * kpd);
}

double vctrl_to_vco_phase(double s_v, double kvco_hz_per_v, double f_hz) {
    if (!std::isfinite(s_v) || s_v < 0 || !(kvco_hz_per_v > 0) || !(f_hz > 0)) throw Error("vctrl_to_vco_phase: bad input");
    const double k = kvco_hz_per_v / f_hz;
    return s_v * k * k;
}

double filter_resistor_transfer(const Filter& flt, double f_hz) {
    if (!(flt.r_ohm > 0 && flt.c1_f > 0 && flt.c2_f > 0) || !(f_hz > 0)) throw Error("filter_resistor_transfer: bad input");
    const double ct = flt.c1_f + flt.c2_f;
    const double a = flt.c1_f / ct;
    const double wt = 2 * kPi * f_hz * flt.r_ohm * flt.c1_f * flt.c2_f / ct;
    return a * a / (1 + wt * wt);
}

}  // namespace rannoch::model
