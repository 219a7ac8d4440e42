// rannoch/loop.hpp (meas): measurements of a phase-locked loop, from its transfer functions and
// from its per-cycle traces. Every function checks its input and throws rannoch::meas::Error
// rather than return a made-up value.
//
//   unity_gain         the open loop's crossover and phase margin
//   bandwidth_3db      a closed loop's -3 dB bandwidth
//   settle_time        lock and relock time from a lock flag and a phase-error trace
//   step_mismatch_pct  the largest gap between two phase-error responses to one phase step
//   latest             the worst (largest) of several times, with its index
#pragma once

#include <complex>
#include <cstddef>
#include <functional>
#include <vector>

#include "rannoch/raw.hpp"

namespace rannoch::meas {

using Transfer = std::function<std::complex<double>(double f_hz)>;

struct Crossover {
    double f_hz = 0;     // where |G| = 1
    double pm_deg = 0;   // 180 deg + arg G there, the phase unwrapped from f_lo
};

// The open loop G's unity-gain crossover inside (f_lo, f_hi) and its phase margin. G is sampled on
// a logarithmic grid of points_per_decade, its phase taken in (-360, 0] deg at f_lo and unwrapped
// along the grid (steps of less than 180 deg between neighbours); the crossing of |G| = 1 is
// refined by bisection on log f to 1e-9 relative. Throws when |G| does not cross 1 exactly once
// on the grid (none, or several), on a non-finite or zero sample, or on a bad range.
Crossover unity_gain(const Transfer& g, double f_lo, double f_hi, int points_per_decade = 200);

// The -3 dB bandwidth of a low-pass closed loop H: the highest frequency in (f_lo, f_hi) where |H|
// falls through |H(f_lo)| / sqrt(2), the reference taken at f_lo (choose f_lo well below the
// bandwidth). Found on a logarithmic grid, refined by bisection to 1e-9 relative. Throws when |H|
// never falls below the level, is still above it at f_hi, or on a bad sample or range.
double bandwidth_3db(const Transfer& h, double f_lo, double f_hi, int points_per_decade = 200);

// Lock (or relock) time from per-cycle samples: t (increasing), flag (each 0 or 1), phase error pe
// (s), all of one length; t0 the start (reset release or ratio change). Samples before t0 are
// ignored. t_flag is the time of the first sample of the flag's last run of ones, t_settle that of
// the first sample of pe's last run inside [-tol, tol]; the result is max(t_flag, t_settle) - t0.
// "For good" needs the trace to go on: throws when the flag is 0 at the last sample, when |pe| is
// above tol at the last sample, when fewer than min_tail samples follow the later of the two, or on
// bad input (lengths, order, a flag other than 0/1, non-finite values, tol <= 0, no sample after t0).
struct SettleTime {
    double t_flag = 0;    // s, absolute
    double t_settle = 0;  // s, absolute
    double time = 0;      // s, from t0 to the later
};
SettleTime settle_time(const std::vector<double>& t, const std::vector<double>& flag, const std::vector<double>& pe,
                       double t0, double tol, std::size_t min_tail);

// The largest gap between two phase-error responses to the same reference phase step, as a
// percentage of the step: each sample of one trace inside the span both traces cover is compared
// with the other trace interpolated linearly at its time, both ways; the result is
// 100 max |pe_a - pe_b| / |step|. Times must increase, values be finite; each trace needs at least
// 2 samples and at least 2 of its samples in the common span; step must be finite and non-zero.
double step_mismatch_pct(const std::vector<double>& ta, const std::vector<double>& pa, const std::vector<double>& tb,
                         const std::vector<double>& pb, double step);

// The largest of a list of times (e.g. lock time over starting phases), and its index; on equal
// values the first. Throws on an empty list or a non-finite value.
struct Latest {
    double value = 0;
    std::size_t index = 0;
};
Latest latest(const std::vector<double>& v);

}  // namespace rannoch::meas
