// Measurements of the duty-cycle trim (rannoch/duty_trim.hpp).
#include "rannoch/duty_trim.hpp"
#include "rannoch/text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace rannoch::meas {

WindowDuty crossing_duty(const Vec& t, const Vec& y, double threshold, double hysteresis, double t0, double t1) {
    if (!(t1 > t0)) throw Error("crossing_duty: the window [" + num(t0) + ", " + num(t1) + "] is empty");
    EdgeOptions opt;
    opt.threshold = threshold;
    opt.hysteresis = hysteresis;
    const Edges e = find_edges(t, y, opt);  // checks the waveform
    const Vec rise = window(e.rising, t0, t1);
    if (rise.size() < 2)
        throw Error("crossing_duty: fewer than two rising crossings in [" + num(t0) + ", " + num(t1) + "]");
    const Vec fall = window(e.falling, rise.front(), rise.back());
    const Duty d = duty_cycle(rise, fall);  // each cycle must hold exactly one falling crossing
    // a glitch through the threshold splits a cycle in two; a missed edge joins two: either gives
    // a cycle far from the others
    Vec per;
    for (std::size_t k = 1; k < rise.size(); ++k) per.push_back(rise[k] - rise[k - 1]);
    Vec sorted = per;
    std::sort(sorted.begin(), sorted.end());
    const double median = sorted[sorted.size() / 2];
    for (double p : per)
        if (std::fabs(p / median - 1) > 0.25)
            throw Error("crossing_duty: a cycle of " + num(p * 1e12) + " ps among cycles of " + num(median * 1e12) +
                        " ps (a glitch or a missed edge)");
    WindowDuty w;
    w.pct = 100.0 * d.mean;
    w.cycles = d.each.size();
    w.period = (rise.back() - rise.front()) / static_cast<double>(w.cycles);
    return w;
}

double flip_threshold(double duty_below, double duty_above) {
    if (!std::isfinite(duty_below) || !std::isfinite(duty_above))
        throw Error("flip_threshold: a duty is not finite");
    if (!(duty_above > duty_below))
        throw Error("flip_threshold: the duty above the flip (" + num(duty_above) + " %) is not above the duty below it (" +
                    num(duty_below) + " %): the trim is not monotone there");
    return 0.5 * (duty_below + duty_above);
}

DetectorOffset detector_offset(double theta0, double theta1) {
    if (!std::isfinite(theta0) || !std::isfinite(theta1)) throw Error("detector_offset: a threshold is not finite");
    DetectorOffset d;
    d.offset = 0.5 * (theta0 - theta1);
    d.centre = 0.5 * (theta0 + theta1);
    return d;
}

int trim_midpoint(int flip0, int flip1) {
    if (flip0 < 0 || flip0 > 63 || flip1 < 0 || flip1 > 63)
        throw Error("trim_midpoint: flip codes " + std::to_string(flip0) + ", " + std::to_string(flip1) +
                    " outside 0..63");
    return (flip0 + flip1 + 1) / 2;
}

double worst_duty(const std::vector<double>& duties_pct) {
    if (duties_pct.empty()) throw Error("worst_duty: no duty given");
    Vec err;
    for (double d : duties_pct) {
        if (!std::isfinite(d)) throw Error("worst_duty: a duty is not finite");
        err.push_back(d - 50.0);
    }
    return 50.0 + worst(err);
}

}  // namespace rannoch::meas
