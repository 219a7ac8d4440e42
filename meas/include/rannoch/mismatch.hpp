// rannoch/mismatch.hpp: the mismatch generator of the command benches.
//
// ASAP7 has no mismatch models, so a bench gives every flattened transistor instance its own
// threshold offset through BSIM-CMG's instance parameter delvtrand, drawn from a normal
// distribution with sigma = 20 mV / sqrt(nfin * nf * m), with nfin, nf and m as that instance has
// them. The draws come from one seeded generator: each instance's value is a function of the seed
// and the instance's flattened name alone (a counter-based generator keyed by both), so two
// instances of one subcircuit draw apart, and adding a device elsewhere changes no other draw.
// Seed 0 means no mismatch (every offset 0).
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "rannoch/netlist.hpp"

namespace rannoch::meas {

constexpr double kMismatchSigma1 = 0.020;  // V, one fin

struct Offset {
    std::string path;  // ngspice instance name, e.g. "n.xpll.xcp.xl0.nsrc"
    double sigma;      // V
    double delvt;      // V
};

// A standard normal deviate that depends only on (seed, key): two 64-bit hashes of them feed the
// Box-Muller transform.
double seeded_normal(std::uint64_t seed, const std::string& key);

// One offset per device (in the order given). Seed 0 gives delvt = 0 for all.
std::vector<Offset> draw_offsets(const std::vector<FlatDevice>& devices, std::uint64_t seed,
                                 double sigma1 = kMismatchSigma1);

// ngspice control lines that set the offsets: "alter @n.x1.n2[delvtrand]=-0.0123" each, to be
// placed in a .control block before the analysis runs.
std::string alter_lines(const std::vector<Offset>& offsets);

}  // namespace rannoch::meas
