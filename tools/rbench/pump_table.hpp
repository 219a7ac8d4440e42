// pump_table: the charge pump's currents into vctrl, measured on transistors (spice/cp.sp with the
// bias block, benches/spe_pump.sp), for the loop model's PumpTable and for the static-phase-error
// bench's per-seed up/down currents.
//
// The pump balances up and down with a servo on its dump node, so its currents are read from short
// pulses started at the settled operating point (see the deck's header): the slope of the charge
// against the pulse width, up and dn together (I_up - I_dn) and up alone (I_up), with the edges'
// fixed charge cancelling in the slopes. One ngspice run serves every point.
#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include "driver.hpp"
#include "rannoch/params.hpp"  // the model's PumpTable (model/include, on the path by mk/model.mk)

namespace rannoch::bench {

struct PumpPoint {
    int code = 0;
    double vctrl = 0;   // V
    double i_up = 0;    // A, sourced into vctrl while up is on
    double i_dn = 0;    // A, sunk from vctrl while dn is on (positive)
};

struct PumpRun {
    std::vector<PumpPoint> points;   // in the order asked
    std::vector<double> leak_vctrl;  // V
    std::vector<double> leak_a;      // A, net current into vctrl with cp_en low, up = dn = 0
    double seconds = 0;              // ngspice wall time
};

// Measures every (code, vctrl) point, and the off-state leakage at each voltage of leak_vctrl, in one
// run of benches/spe_pump.sp at the context's corner. seed > 0 applies that seed's mismatch to every
// transistor (the same instance names as the static-phase-error bench's decks: Xcp, Xbias). tag
// names the run's files in SIGNOFF_DIR. Throws on a failed run, a missing plot or a current that is
// not positive.
PumpRun measure_pump(const Context& cx, const std::vector<std::pair<int, double>>& points,
                     const std::vector<double>& leak_vctrl, std::uint64_t seed, const std::string& tag);

// Runs a deck whose .options line holds {{numerics}}: first "method=trap klu" (or, with sparse_first,
// "method=trap sparse"). When ngspice finds no operating point (with KLU it sometimes fails where
// Sparse 1.3 converges, e.g. the PFD's keepers at ff with some seeds' mismatch) it runs once more
// with the other solver (tag + "_sparse" or "_klu"); when
// a transient stops on "Timestep too small" after its operating point and the deck has a {{tmax}}
// field, once more with a 2 ps largest step (tag + "_step2"): the decks take 10 ps, and in CI run 7
// the spe bench's seed-2 closed run at ff stopped at 10 ps (and again at 5 ps) as both of
// the PFD's chains fell together, and ran through at 2 ps (docs/notes/spe-ff-closed-stop.md). It says so on
// stderr; any other failure, or a second one, throws. retried (when given) is set on a retry. The
// result's seconds count both runs when there was a retry (the failed one's wall time added).
RunResult run_with_fallback(const Context& cx, const std::string& deck, Vars vars, const std::string& tag,
                            const RunOptions& opt, bool* retried = nullptr, bool sparse_first = false);

// The control window's grid for the table: n points from 0.2 V to vdd - 0.2 V (n >= 2).
std::vector<double> pump_grid(double vdd, int n = 5);

// The model's pump table at the context's corner: I_up and I_dn for every code 1..15 on the grid,
// and leak_a, the off-state current with the largest magnitude over the grid (signed, positive
// raises vctrl). No mismatch.
model::PumpTable measure_pump_table(const Context& cx, const std::vector<double>& grid);

// The same table with only `codes` measured (the legs 1, 2, 4, 8 are added to them), every other
// code the sum of its legs' measured currents (model::pump_codes_from_legs); measured_codes names
// the measured ones. For the model bench: the codes the logic uses, in a third of the time.
model::PumpTable measure_pump_table(const Context& cx, const std::vector<double>& grid, std::vector<int> codes);

}  // namespace rannoch::bench
