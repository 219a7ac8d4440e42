// rannoch/phase_noise.hpp: one noise source's phase-noise density, as the random-jitter estimate
// takes it in (the estimate itself: the model's noise transfer and its integral).
//
// Convention: s_phi is the one-sided phase-noise density S_phi(f) in rad^2/Hz at the offsets f_hz
// (ascending, > 0). For small angles S_phi = 2 L(f), L the single-sideband density in 1/Hz (dBc/Hz
// as 10 log10 L). Where the source enters says which phase it is:
//   Entry::Vco        the free-running oscillator's output phase at its operating frequency (the
//                     loop high-passes it: |1 / (1 + G)|^2)
//   Entry::Reference  a phase at the PFD's input, in rad of the reference period (the loop
//                     low-passes it to the output: |N G / (1 + G)|^2)
// Every source is an estimate from simulated sensitivities and .noise, never a noiseless run's jitter.
#pragma once

#include <string>
#include <vector>

namespace rannoch::model {

struct NoiseSource {
    enum class Entry { Vco, Reference };
    std::string name;  // short, as printed: "vco_ring", "vco_bias_header", "vco_vi_mirror", "pump", ...
    Entry entry = Entry::Vco;
    std::vector<double> f_hz;   // offsets, ascending, > 0
    std::vector<double> s_phi;  // one-sided rad^2/Hz at f_hz
};

}  // namespace rannoch::model
