// rannoch/kvco.hpp (meas): measurements of a banded oscillator's tuning curves: frequency and gain
// (Kvco) along a band's curve, the output range over all bands, the overlap of adjacent bands, and
// the band and control voltage that the band search would pick for a target frequency. Every
// function checks its input and throws rannoch::meas::Error rather than return a made-up value.
//
// A tuning curve is one band's frequency f (Hz) sampled at increasing control voltages v (V); it
// is read by linear interpolation between its samples and never extrapolated.
//
//   curve_at       f at a control voltage
//   kvco_central   the gain over a span centred on a voltage (central difference of two readings)
//   kvco_local     the gain of the segment holding a voltage
//   solve_curve    the control voltage at which a monotonic curve reaches a frequency
//   tuning_range   the slowest band's f at the window's slow end, the fastest band's at its fast end
//   band_overlaps  each adjacent pair's overlap as a share of the larger band's span, and the least
//   choose_band    among the bands that reach a frequency inside a window, the one nearest its centre
//   common_grid    every band's curve read on one grid of control voltages (a table for the model)
//   phase_periods  every full period of several edge trains (the phases of a ring), at its middle
//   period_drift   a straight-line fit of those periods over a span: f and its relative drift rate
//   exp_settling   a first-order settling fitted to a frequency's record: its end value and tau
#pragma once

#include <cstddef>
#include <vector>

#include "rannoch/raw.hpp"

namespace rannoch::meas {

struct TuningCurve {
    std::vector<double> v;  // V, strictly increasing, at least 2 samples
    std::vector<double> f;  // Hz, finite and positive, one per sample
};

// Throws when a curve is malformed (sizes, order, fewer than 2 samples, non-finite or f <= 0).
void check_curve(const TuningCurve& c);

// f at v by linear interpolation; throws when v lies outside [v.front(), v.back()].
double curve_at(const TuningCurve& c, double v);

// (f(v0 + h) - f(v0 - h)) / (2 h), both read with curve_at; h > 0.
double kvco_central(const TuningCurve& c, double v0, double h);

// The slope of the segment that holds v (the segment to the right at an inner sample, the last
// segment at the last sample); throws outside the curve.
double kvco_local(const TuningCurve& c, double v);

// The v at which the curve reaches f_target, by inverse linear interpolation. The curve must
// increase strictly over its samples; throws when it does not, or when f_target lies outside
// [f.front(), f.back()].
double solve_curve(const TuningCurve& c, double f_target);

struct Range {
    double f_min = 0;   // Hz: the least over all bands of f(v_lo)
    double f_max = 0;   // Hz: the greatest over all bands of f(v_hi)
    std::size_t band_min = 0, band_max = 0;  // the bands that give them (first on a tie)
};
// Over every band: the lowest frequency at the window's slow end v_lo and the highest at its fast
// end v_hi (v_lo < v_hi, both inside every curve). Throws on an empty list or a bad curve.
Range tuning_range(const std::vector<TuningCurve>& bands, double v_lo, double v_hi);

struct Overlaps {
    std::vector<double> pct;  // pct[k]: bands k and k+1: 100 * overlap / the larger span
    double least = 0;         // the least of pct (negative: a gap)
    std::size_t pair = 0;     // k of the least (first on a tie)
};
// Each band covers [min, max] of f(v_lo), f(v_hi); two adjacent bands overlap by
// min(top_a, top_b) - max(bottom_a, bottom_b), negative when they leave a gap. Needs at least two
// bands; throws on a band with no span (f(v_lo) = f(v_hi)) or a bad curve.
Overlaps band_overlaps(const std::vector<TuningCurve>& bands, double v_lo, double v_hi);

struct BandChoice {
    bool found = false;
    std::size_t band = 0;
    double v = 0;        // V, where the band reaches the frequency
    double margin = 0;   // V, min(v - v_lo, v_hi - v): the distance to the nearer end of the window
    double kvco = 0;     // Hz/V, kvco_local there
};
// Among the bands whose curve reaches f_target at some v in [v_lo, v_hi], the one whose v lies
// nearest the window's centre (the largest margin; the lower band index on a tie), as the band
// search's nearest-centre rule picks. found = false when no band reaches it inside the window.
// Every curve must increase strictly; throws otherwise, or on a window outside a curve.
BandChoice choose_band(const std::vector<TuningCurve>& bands, double f_target, double v_lo, double v_hi);

struct CurveTable {
    std::vector<double> v;               // V, increasing
    std::vector<std::vector<double>> f;  // Hz, f[band][k] at v[k]
};
// Bands sampled at the same number of levels (the k-th sample of every band taken at one level):
// the grid's first point is the highest first sample over the bands, its last the lowest last
// sample, each inner point the mean over the bands of that level's sample; every band is read
// there with curve_at, so nothing is extrapolated. Throws when the bands' sample counts differ,
// the grid does not increase, or a curve is bad.
CurveTable common_grid(const std::vector<TuningCurve>& bands);

struct PeriodSample {
    double t = 0;       // s, the middle of the period
    double period = 0;  // s
};
// Every full period of each train (consecutive edges of one train), sorted by t. Each train must
// increase strictly; throws on a non-finite time.
std::vector<PeriodSample> phase_periods(const std::vector<std::vector<double>>& trains);

struct Drift {
    double f = 0;        // Hz, the fit read at t0
    double rate = 0;     // 1/s, d ln f / dt
    std::size_t n = 0;   // periods in the span
};
// A straight-line least-squares fit of the periods whose middle lies in [a, b] against time, read
// at t0: f = 1 / period(t0), rate = -(d period / dt) / period(t0). Throws when fewer than min_n
// periods lie in the span (min_n >= 3) or a >= b.
Drift period_drift(const std::vector<PeriodSample>& p, double a, double b, double t0, std::size_t min_n);

struct ExpSettling {
    double f_end = 0;  // Hz, the mean over the record's last tenth
    double tau = 0;    // s
};
// A first-order settling f(t) = f_end + (f(0) - f_end) exp(-t / tau) fitted to a record (t from
// the step, increasing, f > 0): f_end is the mean of the last tenth of the samples, tau the slope
// of a straight-line fit of ln |f - f_end| over the samples from the first until |f - f_end| falls
// below a fifth of its first value. Throws on fewer than 20 samples, a record that still moves in
// its last tenth by more than 5 % of its step (not settled), fewer than 5 in the fit, a fit that
// does not decay, or bad input.
ExpSettling exp_settling(const std::vector<double>& t, const std::vector<double>& f);

}  // namespace rannoch::meas
