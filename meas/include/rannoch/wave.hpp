// rannoch/wave.hpp: measurements on sampled waveforms (time t, value y), such as the columns of a
// transient plot. Time steps may be non-uniform. Every function checks its input (same lengths,
// time non-decreasing, all values finite, enough points or edges) and throws rannoch::meas::Error
// rather than return a made-up value.
#pragma once

#include <cstddef>
#include <limits>
#include <vector>

#include "rannoch/raw.hpp"

namespace rannoch::meas {

using Vec = std::vector<double>;

enum class Slope { Rising, Falling };

struct EdgeOptions {
    double threshold = 0.0;   // crossing level, e.g. vdd/2
    double hysteresis = 0.0;  // full band width (>= 0): an edge counts only once the signal has
                              // gone from below threshold - h/2 to above threshold + h/2 (or back);
                              // glitches inside the band are ignored
    double t_start = -std::numeric_limits<double>::infinity();  // edges earlier are dropped
    double t_stop = std::numeric_limits<double>::infinity();    // edges later are dropped
};

struct Edges {
    Vec rising;   // times of rising crossings, increasing
    Vec falling;  // times of falling crossings, increasing
};

// Threshold crossings, each time found by linear interpolation between the two samples around
// the crossing. With hysteresis, the reported time is the last crossing of the threshold itself
// before the signal left the band. The state before the first sample outside the band is unknown,
// so a waveform that starts high reports no rising edge at its start.
Edges find_edges(const Vec& t, const Vec& y, const EdgeOptions& opt);
Vec edge_times(const Vec& t, const Vec& y, Slope slope, const EdgeOptions& opt);
Vec edge_times(const Vec& t, const Vec& y, Slope slope, double threshold, double hysteresis = 0.0,
               double t_start = -std::numeric_limits<double>::infinity());

// Edges within [t0, t1].
Vec window(const Vec& edges, double t0, double t1);

struct Periods {
    Vec each;     // each[k] = edges[k+1] - edges[k]
    double mean;  // (last - first) / (n - 1)
    double min;
    double max;
};
// Needs at least 2 strictly increasing edges (of one slope).
Periods periods(const Vec& edges);

struct Duty {
    Vec each;     // per cycle: (falling - rising) / (next rising - rising), one per complete cycle
    double mean;  // total high time / total time over the complete cycles
};
// Complete cycles run from one rising edge to the next; each must hold exactly one falling edge
// (use hysteresis to suppress glitches), else Error. Needs at least one complete cycle.
Duty duty_cycle(const Vec& rising, const Vec& falling);
Duty duty_cycle(const Edges& edges);

// Phase error in seconds, one per reference edge: error = t_fb - t_ref to the nearest feedback
// edge. POSITIVE WHEN FEEDBACK LAGS (its edge comes after the reference edge), negative when it
// leads. On a tie the later feedback edge is taken (positive error). Pass the reference edges of
// the span of interest (see window()): an edge far outside the feedback edges pairs with the
// first or last of them. Throws if either list is empty.
Vec phase_errors(const Vec& ref, const Vec& fb);

// The value with the largest magnitude, keeping its sign (worst of [-3, 2] is -3). On equal
// magnitudes the first is kept. Throws on an empty list or a non-finite value.
double worst(const Vec& v);

struct Stats {
    std::size_t n;
    double mean;
    double stddev;  // population standard deviation (divides by n)
    double min;
    double max;
};
Stats stats(const Vec& v);  // throws on empty or non-finite

// Linear interpolation of y at time tx; throws outside [t.front(), t.back()]. Each call checks the
// whole waveform (O(n)): fine for a few look-ups, not for one per sample of a long run.
double value_at(const Vec& t, const Vec& y, double tx);

// The slope dy/dt at the first crossing of `level` in the given direction at or after t0: the slope
// of the segment between the two samples around it; `when`, if given, receives the crossing's time
// (linear between them). Throws when the waveform is malformed or has no such crossing.
double crossing_slope(const Vec& t, const Vec& y, Slope slope, double level, double t0, double* when = nullptr);

// The abscissa of the first crossing of `level` by y(x), either direction, linear between samples
// (a sweep's switching point). Throws when the sizes differ, there are fewer than two points, or y
// never crosses.
double first_crossing(const Vec& x, const Vec& y, double level);

// Time-weighted mean of y over [t0, t1]: trapezoidal integral over the (non-uniform) samples,
// with the values at t0 and t1 interpolated, divided by (t1 - t0). Needs t0 < t1 inside the data.
double time_mean(const Vec& t, const Vec& y, double t0, double t1);

// Mean power delivered by a supply over [t0, t1]: time-weighted mean of -v * i, where i is the
// ngspice branch current of the supply source (i(vdd) is negative while the source delivers
// power, so the result is positive). The product is formed at each sample, then integrated as in
// time_mean.
double mean_power(const Vec& t, const Vec& v, const Vec& i, double t0, double t1);
double mean_power(const Vec& t, double v, const Vec& i, double t0, double t1);

// Sideband spur of a clock, in dBc, from its edge times (one slope). The edge times are fitted by
// least squares to t_k = a + T k + c sin(2 pi f_mod t_k) + d cos(2 pi f_mod t_k); the timing
// deviation amplitude A = sqrt(c^2 + d^2) gives the phase deviation beta = 2 pi A / T, and each
// sideband at f_mod lies at 20 log10(beta / 2) dBc (narrow-band phase modulation). Needs at least
// two modulation periods inside the edges and f_mod below half the clock frequency.
double pm_spur_dbc(const Vec& edges, double f_mod);

}  // namespace rannoch::meas
