// vco_noise: the oscillator's free-running phase noise at one operating point, by source, on
// transistors at the bench's corner (schematic with wire loads, no mismatch): the ring's impulse
// sensitivity function from small charge kicks in one transient, the device noise from .noise at
// the cycle's bias points (flicker included, .options sparse), and the frequency's sensitivity to
// the currents that the filtered bias header and the V-I mirror (review T5) feed into the ring.
#pragma once

#include <vector>

#include "driver.hpp"
#include "rannoch/phase_noise.hpp"

namespace rannoch::bench {

struct VcoNoiseResult {
    int band = 0;
    double vctrl_v = 0;
    double f_osc_hz = 0;  // measured in the kick run's unkicked reference
    std::vector<rannoch::model::NoiseSource> sources;  // Entry::Vco each: "vco_ring", "vco_bias_header", "vco_vi_mirror"
};

// Throws rannoch::meas::Error when a run fails or a measurement can't be made.
VcoNoiseResult measure_vco_noise(const Context& cx, int band, double vctrl_v);

}  // namespace rannoch::bench
