// rannoch/spe.hpp: measurements of the static-phase-error bench and the pump table: charge per
// window from a current, straight-line fits and their zero, the hold of a phase error after
// settling, the up/down current ratio, and the reference spur from the control voltage's ripple.
// Every function checks its input and throws rannoch::meas::Error rather than return a made-up
// value (empty or short input, unequal lengths, non-finite values, times not increasing, a window
// outside the data).
#pragma once

#include <cstddef>

#include "rannoch/pfd.hpp"
#include "rannoch/wave.hpp"

namespace rannoch::meas {

// Charge of a current i(t) in each window [bounds[k], bounds[k+1]] (trapezoidal integral over the
// non-uniform samples, the values at the bounds interpolated): bounds.size() - 1 charges. Bounds
// must increase strictly and lie inside [t.front(), t.back()].
Vec window_charges(const Vec& t, const Vec& i, const Vec& bounds);

// Each bound moved to the nearest sample time of t (the earlier one on a tie). A current that the
// trapezoidal rule has integrated rings from step to step after a fast event (each sample pair's
// mean is right, each sample is not), so its trapezoidal integral is exact between sample times
// and wrong by up to half a step's ringing at an interpolated bound: window_charges over snapped
// bounds has no such error. t must increase strictly; an empty t or bounds, a non-finite bound or
// one outside [t.front(), t.back()] throws.
Vec snap_to_samples(const Vec& t, const Vec& bounds);

// Least-squares straight line y = intercept + slope * x through at least two points whose x are
// not all equal.
struct LineFit {
    double intercept;
    double slope;
};
LineFit line_fit(const Vec& x, const Vec& y);

// The x at which the fitted line crosses zero. expected_sign (+1 or -1) is the sign the slope must
// have (a pump's net charge rises with the phase error when fb lags); a slope of the other sign or
// zero throws, as does a zero farther from the data than the span of x (an extrapolation).
double zero_crossing(const Vec& x, const Vec& y, int expected_sign);

// A phase error's hold after settling: the mean, the span (max - min) and the fitted drift per
// cycle of a list of per-cycle values (at least three).
struct Hold {
    double mean;
    double span;
    double drift_per_cycle;
};
Hold hold_stats(const Vec& per_cycle);

// Up and down pump currents (both given positive, as magnitudes): ratio = i_up / i_dn and
// mismatch_pct = 100 (i_up - i_dn) / ((i_up + i_dn) / 2). Non-positive or non-finite input throws.
struct UpDn {
    double ratio;
    double mismatch_pct;
};
UpDn up_dn(double i_up, double i_dn);

// Peak amplitude of the component of y(t) at frequency f over [t0, t1], which must hold a whole
// number (>= 1) of periods of f within 1 % of a period: a = 2/(t1-t0) * |integral y e^{-j2 pi f t}|,
// trapezoidal over the samples, the values at t0 and t1 interpolated.
double tone_amplitude(const Vec& t, const Vec& y, double f, double t0, double t1);

// Reference spur of an oscillator of gain kvco (Hz/V) whose control voltage carries a ripple of
// peak amplitude a (V) at f_ref: narrow-band FM of index beta = kvco a / f_ref, each sideband at
// 20 log10(beta / 2) dBc. Zero ripple throws (no finite dBc); negative or non-finite input throws.
double ripple_spur_dbc(double ripple_amp_v, double kvco_hz_per_v, double f_ref);

// Up's pulse width minus dn's, once per reference edge: for each edge r, the one pulse of up and the
// one of dn that rise inside [r - before, r + after] (pulses as meas::pulses gives them, each
// already closed by its fall). In lock both PFD outputs pulse once a cycle, so w_up - w_dn is the
// width difference that the pump turns into zero net charge: zero for an ideal pump, and the
// pump's share of the static phase error otherwise. A window with no pulse or more than one of
// either output throws, as do an empty edge list, edges not increasing, a non-positive window, or
// a pulse that does not fall after it rises.
Vec width_differences(const Vec& ref_edges, const std::vector<Pulse>& up, const std::vector<Pulse>& dn,
                      double before, double after);

}  // namespace rannoch::meas
