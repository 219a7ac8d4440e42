// rannoch/duty_trim.hpp: measurements of the duty-cycle trim (the dcc bench).
//
//   crossing_duty    the crossing duty of a clock over the complete cycles inside a time window
//   flip_threshold   the duty at which a detector flips, from the duties of the two codes around
//                    its flip
//   detector_offset  the detector's offset and its chop-cancelled centre, from its two thresholds
//   trim_midpoint    the trim code at the midpoint of the two flip codes (as the logic computes it)
//   worst_duty       the duty farthest from 50 %, of several seeds
//
// Duties are in percent. Every function checks its input and throws rannoch::meas::Error rather
// than return a made-up value.
#pragma once

#include <cstddef>
#include <vector>

#include "rannoch/wave.hpp"

namespace rannoch::meas {

struct WindowDuty {
    double pct = 0;         // total high time / total time of the complete cycles, in percent
    double period = 0;      // mean period of those cycles (s)
    std::size_t cycles = 0; // complete cycles: rising edge to rising edge, both inside the window
};

// The crossing duty of y at `threshold` (e.g. vdd/2), over the complete cycles whose two rising
// crossings lie inside [t0, t1]; each must hold exactly one falling crossing. `hysteresis` as in
// find_edges. Needs at least one complete cycle; a cycle more than 25 % away from the median
// period (a glitch through the threshold, or a missed edge) is an Error.
WindowDuty crossing_duty(const Vec& t, const Vec& y, double threshold, double hysteresis, double t0, double t1);

// A monotone detector that said "below" (dec = 0) at a code of duty `duty_below` and "above"
// (dec = 1) at the next code, of duty `duty_above`, flips between the two: the midpoint is
// returned. duty_above must be above duty_below (the trim is monotone), else Error.
double flip_threshold(double duty_below, double duty_above);

struct DetectorOffset {
    double offset = 0;  // (theta0 - theta1) / 2: the chop-0 threshold lies this far above the centre
    double centre = 0;  // (theta0 + theta1) / 2: the threshold that chopping leaves
};
// From the thresholds found in chop phase 0 and chop phase 1 (percent of duty).
DetectorOffset detector_offset(double theta0, double theta1);

// (flip0 + flip1 + 1) / 2, as rtl/rannoch_trim.sv computes it; codes 0..63, else Error.
int trim_midpoint(int flip0, int flip1);

// The duty farthest from 50 % (its value, not its distance); the first on a tie. Error when empty
// or not finite.
double worst_duty(const std::vector<double>& duties_pct);

}  // namespace rannoch::meas
