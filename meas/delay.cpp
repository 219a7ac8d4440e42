// Delays between edge lists, transition and settling times; see rannoch/delay.hpp.
#include "rannoch/delay.hpp"
#include "rannoch/text.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace rannoch::meas {

namespace {

void check_edges(const Vec& e, const char* what, const char* which) {
    for (std::size_t k = 0; k < e.size(); ++k) {
        if (!std::isfinite(e[k]))
            throw Error(std::string(what) + ": non-finite " + which + " edge at index " + std::to_string(k));
        if (k > 0 && !(e[k] > e[k - 1]))
            throw Error(std::string(what) + ": " + which + " edges not increasing at index " + std::to_string(k));
    }
}

void check_wave(const Vec& t, const Vec& y, const char* what) {
    if (t.size() != y.size())
        throw Error(std::string(what) + ": time has " + std::to_string(t.size()) + " points, signal " +
                    std::to_string(y.size()));
    if (t.size() < 2) throw Error(std::string(what) + ": fewer than 2 points");
    for (std::size_t k = 0; k < t.size(); ++k) {
        if (!std::isfinite(t[k]) || !std::isfinite(y[k]))
            throw Error(std::string(what) + ": non-finite value at index " + std::to_string(k));
        if (k > 0 && t[k] < t[k - 1]) throw Error(std::string(what) + ": time decreases at index " + std::to_string(k));
    }
}

double cross(double t0, double y0, double t1, double y1, double level) {
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0);
}

}  // namespace

EdgePairs pair_edges(const Vec& cause, const Vec& effect, double max_delay) {
    if (!(max_delay > 0) || !std::isfinite(max_delay)) throw Error("pair_edges: max_delay must be > 0");
    if (cause.empty()) throw Error("pair_edges: no cause edges");
    if (effect.empty()) throw Error("pair_edges: no effect edges");
    check_edges(cause, "pair_edges", "cause");
    check_edges(effect, "pair_edges", "effect");
    EdgePairs out;
    std::size_t last_used = cause.size();
    for (std::size_t k = 0; k < effect.size(); ++k) {
        const double e = effect[k];
        auto it = std::upper_bound(cause.begin(), cause.end(), e);  // first cause after e
        if (it == cause.begin())
            throw Error("pair_edges: effect edge " + std::to_string(k) + " at " + num(e) + " s has no cause edge before it");
        const std::size_t i = static_cast<std::size_t>(it - cause.begin()) - 1;
        const double d = e - cause[i];
        if (d > max_delay)
            throw Error("pair_edges: effect edge " + std::to_string(k) + " at " + num(e) + " s is " + num(d) +
                        " s after the latest cause edge, more than " + num(max_delay) + " s");
        if (i == last_used)
            throw Error("pair_edges: effect edges " + std::to_string(k - 1) + " and " + std::to_string(k) +
                        " share the cause edge at " + num(cause[i]) + " s");
        last_used = i;
        out.cause.push_back(cause[i]);
        out.effect.push_back(e);
        out.delay.push_back(d);
    }
    return out;
}

Vec edge_delays(const Vec& cause, const Vec& effect, double max_delay) {
    return pair_edges(cause, effect, max_delay).delay;
}

Vec chain_delays(const std::vector<Vec>& stages, const Vec& max_delay) {
    if (stages.size() < 2) throw Error("chain_delays: needs at least two edge lists");
    if (max_delay.size() != stages.size() - 1)
        throw Error("chain_delays: " + std::to_string(stages.size() - 1) + " links but " +
                    std::to_string(max_delay.size()) + " max_delay values");
    // walk back from the last list: each link maps the current edges to their causes
    Vec at = stages.back();
    Vec total(at.size(), 0.0);
    for (std::size_t s = stages.size() - 1; s > 0; --s) {
        const EdgePairs p = pair_edges(stages[s - 1], at, max_delay[s - 1]);
        for (std::size_t k = 0; k < total.size(); ++k) total[k] += p.delay[k];
        at = p.cause;
    }
    return total;
}

Vec transition_times(const Vec& t, const Vec& y, Slope slope, double lo, double hi) {
    check_wave(t, y, "transition_times");
    if (!std::isfinite(lo) || !std::isfinite(hi) || !(lo < hi)) throw Error("transition_times: needs lo < hi");
    const double near = slope == Slope::Rising ? lo : hi;
    const double far = slope == Slope::Rising ? hi : lo;
    Vec out;
    double t_near = NAN;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const double a = y[k - 1], b = y[k];
        if (slope == Slope::Rising) {
            if (a < near && b >= near) t_near = cross(t[k - 1], a, t[k], b, near);
            if (a < far && b >= far) {
                if (std::isfinite(t_near)) out.push_back(cross(t[k - 1], a, t[k], b, far) - t_near);
                t_near = NAN;
            }
        } else {
            if (a > near && b <= near) t_near = cross(t[k - 1], a, t[k], b, near);
            if (a > far && b <= far) {
                if (std::isfinite(t_near)) out.push_back(cross(t[k - 1], a, t[k], b, far) - t_near);
                t_near = NAN;
            }
        }
    }
    if (out.empty()) throw Error("transition_times: no complete transition between " + num(lo) + " and " + num(hi));
    return out;
}

double settle_time(const Vec& t, const Vec& y, double t0, double final_value, double tol) {
    check_wave(t, y, "settle_time");
    if (!std::isfinite(final_value)) throw Error("settle_time: final value not finite");
    if (!(tol > 0) || !std::isfinite(tol)) throw Error("settle_time: tol must be > 0");
    if (!(t0 >= t.front() && t0 <= t.back()))
        throw Error("settle_time: t0 = " + num(t0) + " s lies outside the waveform [" + num(t.front()) + ", " +
                    num(t.back()) + "]");
    auto out = [&](double v) { return std::fabs(v - final_value) > tol; };
    if (out(y.back()))
        throw Error("settle_time: not settled by the end (last value " + num(y.back()) + ", final " + num(final_value) +
                    " +- " + num(tol) + ")");
    // the last sample outside the band; y enters the band for good between it and the next one
    std::size_t j = t.size() - 1;
    while (j > 0 && !out(y[j - 1])) --j;
    if (j == 0) return 0.0;  // inside the band over the whole waveform
    const double level = final_value + (y[j - 1] > final_value ? tol : -tol);
    const double ts = cross(t[j - 1], y[j - 1], t[j], y[j], level);
    return std::max(0.0, ts - t0);
}

}  // namespace rannoch::meas
