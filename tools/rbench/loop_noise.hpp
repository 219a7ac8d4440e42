// loop_noise: the loop's own noise sources for the random-jitter estimate (rannoch/jitter.hpp), on
// transistors at the bench's corner (schematic with wire loads, no mismatch), from .noise at the
// bias points of the lock (every deck `.options sparse`: KLU breaks .noise in this ngspice). Each
// returns a rannoch::model::NoiseSource on a log grid (20 points a decade) over the band, its
// conversion written in rannoch/jitter.hpp:
//
//   pump      benches/noise_pump.sp: the pump's output current noise with up and dn both on at the
//             lock's vctrl and the N = 16 pump code (S_i, A^2/Hz, 1 kHz to 1 THz), gated by the
//             fraction of the reference period that the sources conduct at lock, d = the PFD's
//             on-time at zero phase error (its reset pulse, from the parameters' PFD transfer) / T,
//             then referred to rad of the reference by Kpd = Icp / (2 pi). Entry::Reference. The
//             PFD's own noise (its set paths' and its reset path's timing) is not in it.
//   filter_r  benches/noise_filter.sp: vctrl's noise with the pump off, R's 4kTR through the filter
//             (and the off preset switches' noise), to the free-running oscillator's phase through
//             K_hz / f. Entry::Vco (the loop high-passes it).
//   refbuf    benches/noise_edge.sp: each stage on refbuf's path to ref's rising edge frozen at its
//             switching point (its input held, noiselessly, where its output sits at vdd / 2; the
//             other inputs at their levels of that edge), its output's noise (1 kHz to 1 THz) over
//             its slope at that crossing in the same deck's transient, sampled once a reference
//             period; the stages summed as independent sources. Entry::Reference.
//   dividers  the same on div2's and fbdiv's stages from the oscillator's falling edge to fb's
//             rising edge at N = 16 (the fb edge is sampled once a reference period too).
//
// Each part runs its own deck (the edge deck twice: its transient and sweeps, then its noise
// points) and throws rannoch::meas::Error on a failed run or measurement.
#pragma once

#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/linear.hpp"
#include "rannoch/params.hpp"
#include "rannoch/phase_noise.hpp"

namespace rannoch::bench {

// One frozen stage of an edge's path (benches/noise_edge.sp's holds, named by their suffix).
struct EdgeStage {
    std::string name;    // short, for messages
    std::string out;     // the stage's output node (as the deck's top level names it)
    std::string out_hold;  // its hold, opened while the stage is frozen
    bool rising = true;  // the output's edge on the path
    std::string sweep;   // the hold swept to put the output at vdd / 2
    std::vector<std::pair<std::string, double>> fixed;  // holds moved from their start: (suffix, fraction of vdd)
};

// The stages of ref's rising edge (refbuf) and of fb's rising edge (div2, fbdiv), in path order.
const std::vector<EdgeStage>& refbuf_stages();
const std::vector<EdgeStage>& divider_stages();

struct StageNoise {
    std::string name;
    double threshold_v = 0;  // the swept hold's level
    double v_out_v = 0;      // the output at the frozen point
    double slope_v_per_s = 0;
    std::vector<double> f_hz, s_v;  // the output's voltage noise, V^2/Hz
    double sigma_s = 0;             // per edge: sqrt(int S_v df over the sweep) / |slope|
};

struct PumpNoise {
    model::NoiseSource source;      // "pump"
    double on_s = 0;                // the sources' conduction time a period at lock
    double noise_1mhz = 0;          // sqrt(S_i) at 1 MHz, A/sqrt(Hz)
    double vbn_v = 0;               // the sinks' gate as held
    double net_a = 0;               // current into the held vctrl with both sides on (vbn held)
    double seconds = 0;             // ngspice wall time
};
struct FilterNoise {
    model::NoiseSource source;      // "filter_r"
    double check = 0;               // S_v at vctrl at 100 kHz over 4kTR |vctrl / v_n|^2 (about 1)
    double seconds = 0;
};
struct EdgeNoise {
    model::NoiseSource refbuf, dividers;  // "refbuf", "dividers"
    std::vector<StageNoise> refbuf_stages, divider_stages;
    double seconds = 0;
};

PumpNoise measure_pump_noise(const Context& cx, const model::CornerParams& p, const model::OperatingPoint& op);
FilterNoise measure_filter_noise(const Context& cx, const model::CornerParams& p, const model::OperatingPoint& op);
EdgeNoise measure_edge_noise(const Context& cx, const model::CornerParams& p);

// The sources' table grid: 20 points a decade over the row's band (10 kHz to 150 MHz).
std::vector<double> source_grid();

}  // namespace rannoch::bench
