// rannoch/noise.hpp: the loop model's seeded noise sources (all off by default).
//
// Levels are stated, not estimated: the random-jitter row's estimate comes from the impulse
// sensitivity function and .noise, not from these.
//
//   reference jitter   white: each reference rising edge moved by a normal deviate of
//                      ref_jitter_s rms (the falling edge follows it by half a period)
//   oscillator, white FM   L(df) = Lw / df^2 at the oscillator's output; Lw from the level at
//                      1 MHz: Lw = 10^(vco_white_dbc_hz/10) (1 MHz)^2. One-sided frequency-noise
//                      density S_f = 2 Lw (Hz^2/Hz; S_phi = 2 L for small angles, S_f = df^2 S_phi).
//                      Held constant over slots of length dt: the frequency offset of a slot is a
//                      normal deviate with variance S_f / (2 dt), so that the phase (cycles) gained
//                      over a slot has variance (S_f/2) dt, that of white noise of two-sided
//                      density S_f/2.
//   oscillator, flicker FM L(df) = Lf / df^3, Lf = 10^(vco_flicker_dbc_hz/10) (1 MHz)^3;
//                      S_f(f) = h / f with h = 2 Lf, made by a bank of Ornstein-Uhlenbeck processes
//                      with corners f_i spaced by a ratio r = 10^(1/2) from flicker_f_lo to
//                      flicker_f_hi, each of variance sigma^2 = h ln r: their sum has the density
//                      sum_i 4 sigma^2 tau_i / (1 + (2 pi f tau_i)^2), tau_i = 1/(2 pi f_i), which is
//                      h/f inside the band (the sum over a log-spaced bank tends to
//                      sigma^2 / (f ln r)). Each slot updates them exactly:
//                      x <- x e^(-dt/tau) + sigma sqrt(1 - e^(-2 dt/tau)) N(0,1).
//
// One generator (splitmix64 seeding xoshiro256**, Box-Muller normals) serves every source in a
// fixed order, so a seed gives the same run on any host.
#pragma once

#include <cstdint>
#include <limits>
#include <vector>

namespace rannoch::model {

struct NoiseOptions {
    std::uint64_t seed = 1;
    double ref_jitter_s = 0;                                             // rms per rising edge
    double vco_white_dbc_hz = -std::numeric_limits<double>::infinity();  // L at 1 MHz, white FM part
    double vco_flicker_dbc_hz = -std::numeric_limits<double>::infinity();  // L at 1 MHz, flicker FM part
    double flicker_f_lo = 100;   // Hz: the bank's lowest corner
    double flicker_f_hi = 100e6; // Hz: its highest corner
    bool any() const;
};

class Rng {
public:
    explicit Rng(std::uint64_t seed);
    std::uint64_t next();
    double uniform();  // (0, 1)
    double normal();   // N(0, 1)

private:
    std::uint64_t s_[4];
    bool have_spare_ = false;
    double spare_ = 0;
};

// The oscillator's frequency noise (Hz), constant over slots of dt seconds.
class VcoNoise {
public:
    VcoNoise(const NoiseOptions& o, double slot_s);
    bool on() const { return on_; }
    double slot() const { return dt_; }
    // The frequency offset for the next slot (advances the processes by one slot).
    double next_slot(Rng& rng);
    // One-sided density of the flicker bank at f (Hz^2/Hz), from its corners and variances.
    double flicker_density(double f) const;
    double white_density() const { return sw_; }   // S_f of the white part
    double flicker_h() const { return h_; }         // S_f = h / f of the flicker part

private:
    bool on_ = false, started_ = false;
    double dt_ = 0, sw_ = 0, h_ = 0;
    std::vector<double> tau_, sigma_, x_;
};

}  // namespace rannoch::model
