// rannoch/delay.hpp: delays between edge lists, transition times and settling times, for the block
// measurements that feed the loop model (tools/rbench/blocks_meas.cpp): a divider's or a buffer's
// delay from the edge that causes an output edge, the 10-90 % edge of a clock, and the time that a
// bias output takes to come within a tolerance of its final value. Every function checks its input
// and throws rannoch::meas::Error rather than return a made-up value.
#pragma once

#include <cstddef>

#include "rannoch/wave.hpp"

namespace rannoch::meas {

// Each effect edge paired with the edge that caused it: the latest cause edge at or before it.
// Throws when an effect edge has no cause edge before it, when a pair is more than max_delay apart
// (the cause is then not the edge that made it: a missing or extra edge), or when two effect edges
// share one cause (a double edge). Both lists must be strictly increasing; max_delay > 0.
struct EdgePairs {
    Vec cause;   // one per effect edge
    Vec effect;  // the effect edges, as given
    Vec delay;   // effect - cause, each in [0, max_delay]
};
EdgePairs pair_edges(const Vec& cause, const Vec& effect, double max_delay);

// The delays of pair_edges (effect - cause, one per effect edge).
Vec edge_delays(const Vec& cause, const Vec& effect, double max_delay);

// The delay through a chain of stages: stages[0] are the input's edges, stages[k] the edges that
// stage k makes from stages[k-1] (each link paired as in pair_edges with max_delay[k-1]). For every
// edge of the last list, the time back to the input edge that started it (the sum of the links'
// delays), one per edge of the last list. Needs at least two lists and one max_delay per link.
Vec chain_delays(const std::vector<Vec>& stages, const Vec& max_delay);

// 10-90 % (or any lo-hi) transition times of one slope: for each crossing of the far level (hi for
// Rising, lo for Falling) the time back to the latest crossing of the near level before it. Needs
// lo < hi; an incomplete first transition (no near crossing before it) is dropped. Throws when no
// complete transition is found.
Vec transition_times(const Vec& t, const Vec& y, Slope slope, double lo, double hi);

// Settling time: from t0, the time after which y stays within tol of final until the end of the
// waveform: the last instant (linearly interpolated) at which |y - final| was above tol, less t0;
// 0 when y is inside the band from t0 on. Throws when the last sample lies outside the band (not
// settled by the end), when t0 lies outside the waveform, or when tol <= 0.
double settle_time(const Vec& t, const Vec& y, double t0, double final_value, double tol);

}  // namespace rannoch::meas
