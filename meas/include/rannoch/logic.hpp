// rannoch/logic.hpp: measurements of the logic's bench (tools/rbench/bench_logic.cpp).
//   count_unknowns  the unknown output bits that the Icarus reset test printed
//   lock_timing     lock time from the lock flag and the phase error
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "rannoch/wave.hpp"

namespace rannoch::meas {

struct PortWidth {
    std::string name;
    int width;
};

// rannoch_ctrl's outputs, as docs/logic.md lists them: rdata 8, lock, ready, cal_fail, aen, band 4,
// icp 4, trim 6, div_sel 2, preset, cp_en, byp, oe, chop, dclk.
const std::vector<PortWidth>& ctrl_output_ports();

struct UnknownCount {
    std::vector<std::pair<std::string, int>> by_phase;  // unknown bits per phase, in phase order
    int total = 0;
};

// Reads the reset test's output (tests/cases/logic/reset_tb.sv): lines "PHASE PORT BITS", then a
// line "done"; other lines (a simulator's own notes) are allowed only if they do not start with a
// phase's name. BITS are the characters 0 1 x z (either case), one per bit, most significant first.
// Counts the x and z bits. Throws Error on: a missing "done", a phase or port missing, a port
// printed twice in a phase, an unknown port, a width that differs, a character other than 0 1 x z,
// or a line of a phase with the wrong number of fields.
UnknownCount count_unknowns(const std::string& text, const std::vector<std::string>& phases,
                            const std::vector<PortWidth>& ports);

// One change of a flag: at time t it becomes `high`.
struct FlagEvent {
    double t;
    bool high;
};

struct LockTiming {
    double flag_s;    // the flag's last rise (it stays high to the end), from t0
    double settle_s;  // the first phase-error sample after the last one outside +-tol, from t0
    double lock_s;    // the later of the two (the specification's lock time)
};

// Lock time of a run that starts at t0 (reset release, or a ratio change): the later of the lock
// flag rising for good and the phase error entering +-tol for good. `flag` holds the flag's changes
// in time order (it is low before the first); t_pe and pe are the phase error at each reference
// edge (any sign convention: the magnitude is used). Throws Error when the flag ends low or never
// rises after t0, when the last sample is outside +-tol (not settled), on empty or unequal inputs,
// times out of order or before t0, or a non-finite value.
LockTiming lock_timing(double t0, const std::vector<FlagEvent>& flag, const Vec& t_pe, const Vec& pe, double tol);

}  // namespace rannoch::meas
