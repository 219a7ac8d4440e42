// The unit tests' non-uniform time grid, shared by the test files that build synthetic waveforms.
#pragma once

#include "rannoch/meas.hpp"

namespace unit_grid {

// Non-uniform time grid from 0 to t_end: steps alternate between 0.6 and 1.4 times dt, so that a
// measurement that assumes a uniform step is caught.
inline rannoch::meas::Vec grid(double t_end, double dt) {
    rannoch::meas::Vec t;
    double x = 0;
    for (int k = 0; x <= t_end; ++k) {
        t.push_back(x);
        x += (k % 2 ? 1.4 : 0.6) * dt;
    }
    return t;
}

}  // namespace unit_grid
