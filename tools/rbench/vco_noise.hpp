// vco_noise: the oscillator's free-running phase noise at one operating point, by source, on
// transistors at the bench's corner (schematic with wire loads, no mismatch): the ring's impulse
// sensitivity function from small charge kicks in one transient, the device noise from .noise at
// the cycle's bias points (flicker included, .options sparse), and the frequency's sensitivity to
// the currents that the filtered bias header and the V-I mirror (review T5) feed into the ring.
#pragma once

#include <vector>

#include "driver.hpp"
#include "rannoch/isf.hpp"
#include "rannoch/phase_noise.hpp"

namespace rannoch::bench {

struct VcoNoiseResult {
    int band = 0;
    double vctrl_v = 0;
    double f_osc_hz = 0;  // measured in the kick run's unkicked reference
    std::vector<rannoch::model::NoiseSource> sources;  // Entry::Vco each: "vco_ring", "vco_bias_header", "vco_vi_mirror"

    // The measurement's parts (tools/rbench/vco_noise.cpp), for the design-time bench's printout:
    double vr_v = 0;          // the ring supply's mean (V), kick run
    double i_ring_a = 0;      // the ring's supply current (A): header + V-I - bleed, kick run
    double q_max_c = 0;       // C, the ISF's normalisation: i_ring / (8 f_osc), a node's charge a cycle
    double kick_q_c = 0;      // C, each kick's charge
    meas::Isf isf;            // h(theta) = dphi / dq of node a2r, rad/C
    std::vector<meas::KickShift> kicks;
    double gamma_rms = 0;     // rms of the normalised ISF h q_max over the cycle
    double gamma_dc = 0;      // its mean
    double k_i_hz_per_a = 0;  // df / dI of a current into vr (sensitivity run)
    double h_vr = 0;          // rad/C, the supply's ISF taken as its DC value: 2 pi K_I
    double f_sens_hz = 0;     // f in the sensitivity run before its steps
    double sens_curvature = 0;  // (f+ + f-) / 2 / f0 - 1 of the sensitivity run: small when linear
    int cycle_points = 0;     // points of the cycle at which the ring's devices' noise was taken
    double wall_s = 0, core_s = 0;  // the whole measurement's wall time and this process's core time
};

// Settings of measure_vco_noise; the defaults are the model bench's (tools/rbench/vco_noise.cpp
// says why each is what it is).
struct VcoNoiseOptions {
    int kicks = 24;            // charge kicks in the transient (20-50)
    double kick_q = 0.2e-15;   // C a kick
    double tmax = 1e-12;       // largest step of the kick run (>= 200 steps a cycle up to 5 GHz)
    int cycle_points = 32;     // points of the cycle at which the ring's devices' noise is taken
    double i_step = 10e-6;     // A into vr in the sensitivity run (each way)
    std::string kick_node = "a2r";  // the kicked node of the vco: a2r; "vr" in design runs that check
                                    // the supply's ISF (the noise figures then mean nothing)
    std::string tag = "vco_noise";  // run files' prefix in SIGNOFF_DIR
};

// Throws rannoch::meas::Error when a run fails or a measurement can't be made.
VcoNoiseResult measure_vco_noise(const Context& cx, int band, double vctrl_v);
// The same with settings other than the defaults (design runs).
VcoNoiseResult measure_vco_noise(const Context& cx, int band, double vctrl_v, const VcoNoiseOptions& opt);

}  // namespace rannoch::bench
