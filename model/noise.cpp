// Seeded noise sources of the loop model (rannoch/noise.hpp).
#include "rannoch/noise.hpp"

#include <cmath>

#include "rannoch/raw.hpp"

namespace rannoch::model {

using meas::Error;

namespace {
constexpr double kPi = 3.14159265358979323846;

std::uint64_t splitmix64(std::uint64_t& x) {
    std::uint64_t z = (x += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

std::uint64_t rotl(std::uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }
}  // namespace

bool NoiseOptions::any() const {
    return ref_jitter_s > 0 || std::isfinite(vco_white_dbc_hz) || std::isfinite(vco_flicker_dbc_hz);
}

Rng::Rng(std::uint64_t seed) {
    std::uint64_t x = seed;
    for (auto& s : s_) s = splitmix64(x);
}

std::uint64_t Rng::next() {  // xoshiro256**
    const std::uint64_t r = rotl(s_[1] * 5, 7) * 9;
    const std::uint64_t t = s_[1] << 17;
    s_[2] ^= s_[0];
    s_[3] ^= s_[1];
    s_[1] ^= s_[2];
    s_[0] ^= s_[3];
    s_[2] ^= t;
    s_[3] = rotl(s_[3], 45);
    return r;
}

double Rng::uniform() { return (static_cast<double>(next() >> 11) + 0.5) * (1.0 / 9007199254740992.0); }

double Rng::normal() {
    if (have_spare_) {
        have_spare_ = false;
        return spare_;
    }
    const double u1 = uniform(), u2 = uniform();
    const double r = std::sqrt(-2 * std::log(u1));
    spare_ = r * std::sin(2 * kPi * u2);
    have_spare_ = true;
    return r * std::cos(2 * kPi * u2);
}

VcoNoise::VcoNoise(const NoiseOptions& o, double slot_s) : dt_(slot_s) {
    if (!(slot_s > 0)) throw Error("vco noise: slot length must be positive");
    if (std::isnan(o.vco_white_dbc_hz) || std::isnan(o.vco_flicker_dbc_hz) || o.vco_white_dbc_hz == HUGE_VAL ||
        o.vco_flicker_dbc_hz == HUGE_VAL)
        throw Error("vco noise: levels must be finite dBc/Hz or -infinity (off)");
    if (std::isfinite(o.vco_white_dbc_hz)) sw_ = 2 * std::pow(10.0, o.vco_white_dbc_hz / 10) * 1e12;
    if (std::isfinite(o.vco_flicker_dbc_hz)) {
        if (!(o.flicker_f_lo > 0 && o.flicker_f_hi > o.flicker_f_lo))
            throw Error("vco noise: flicker band must satisfy 0 < f_lo < f_hi");
        h_ = 2 * std::pow(10.0, o.vco_flicker_dbc_hz / 10) * 1e18;
        const double r = std::sqrt(10.0);
        const double var = h_ * std::log(r);
        for (double f = o.flicker_f_lo; f <= o.flicker_f_hi * 1.0001; f *= r) {
            tau_.push_back(1 / (2 * kPi * f));
            sigma_.push_back(std::sqrt(var));
            x_.push_back(0);
        }
    }
    on_ = sw_ > 0 || h_ > 0;
}

double VcoNoise::next_slot(Rng& rng) {
    double df = 0;
    if (!started_) {  // the bank starts from its stationary distribution
        for (std::size_t i = 0; i < x_.size(); ++i) x_[i] = sigma_[i] * rng.normal();
        started_ = true;
    }
    if (sw_ > 0) df += std::sqrt(sw_ / (2 * dt_)) * rng.normal();
    for (std::size_t i = 0; i < x_.size(); ++i) {
        const double a = std::exp(-dt_ / tau_[i]);
        x_[i] = x_[i] * a + sigma_[i] * std::sqrt(1 - a * a) * rng.normal();
        df += x_[i];
    }
    return df;
}

double VcoNoise::flicker_density(double f) const {
    double s = 0;
    for (std::size_t i = 0; i < tau_.size(); ++i) {
        const double w = 2 * kPi * f * tau_[i];
        s += 4 * sigma_[i] * sigma_[i] * tau_[i] / (1 + w * w);
    }
    return s;
}

}  // namespace rannoch::model
