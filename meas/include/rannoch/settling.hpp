// rannoch/settling.hpp: figures of a closed-loop run from its per-cycle phase errors and edges, and
// the small fits the loop bench uses for the oscillator's law.
//
// Phase errors are in seconds, one per reference edge, positive when fb lags (as
// rannoch::meas::phase_errors). Every function checks its input and throws rannoch::meas::Error
// rather than return a made-up value.
#pragma once

#include <cstddef>
#include <vector>

#include "rannoch/wave.hpp"

namespace rannoch::meas {

// Largest |v| over the last n values. Needs n >= 1 and at least n values.
double max_abs_last(const Vec& v, std::size_t n);

// The first index from which every |pe| stays within tol: pe.size() when the last value is
// outside it. Needs a non-empty list and tol > 0.
std::size_t settle_index(const Vec& pe, double tol);

// The static error of a run: the mean of the last n phase errors, and how far it still moves: the
// mean of the last n less the mean of the n before them (drift). Needs 2n values.
struct StaticError {
    double mean;   // s
    double drift;  // s, last n mean less the previous n mean
};
StaticError static_error(const Vec& pe, std::size_t n);

// For each reference interval [ref[k], ref[k+1]), the number of fb edges in it (ref.size() - 1
// counts). Needs at least two strictly increasing reference edges and increasing fb edges.
std::vector<int> edges_per_interval(const Vec& ref, const Vec& fb);

// Least-squares slope of y against x. Needs two or more points, equal lengths and x not all equal.
double ls_slope(const Vec& x, const Vec& y);

// Least-squares polynomial of the given order (coefficients c[0] + c[1] x + ...), fitted in x less
// x0 (pass the middle of the data for a well-conditioned fit). Needs more points than order,
// order 0..4, and distinct x values enough for the order.
struct Poly {
    double x0 = 0;
    Vec c;
    double operator()(double x) const;
};
Poly polyfit(const Vec& x, const Vec& y, int order, double x0);

// Largest |p(x) - y| over the points.
double poly_residual(const Poly& p, const Vec& x, const Vec& y);

// The x in [lo, hi] with p(x) = target, for a p monotonic there (bisection to 1e-9 of the span).
// Throws when p(lo) - target and p(hi) - target have the same sign.
double poly_solve(const Poly& p, double target, double lo, double hi);

}  // namespace rannoch::meas
