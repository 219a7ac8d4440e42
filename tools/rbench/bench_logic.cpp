// logic: the logic's self-checking bench (rows logic_bench and logic_reset; docs/logic.md).
//
//   reset_unknowns   unknown output bits of rannoch_ctrl in Icarus after reset, after its release
//                    with en low, and with en high (tests/cases/logic/reset_tb.sv, built by
//                    mk/logic.mk into build/logic/reset_tb.vvp)
//   case_NAME        0 when the case passed, 1 when it missed; a miss's reason goes to stderr
//   failures         the number of missed cases
//
// The cases close the logic's loops around the loop model (the model's event engine with the
// Verilated rannoch_ctrl, rannoch/vctrl.hpp) at the typical corner's parameters. A case that
// cannot run is a miss with its reason, never a pass.
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "driver.hpp"
#include "rannoch/logic.hpp"

namespace {

using rannoch::bench::Context;
using rannoch::meas::Error;

// Runs `vvp -n VVP` with its output in OUT; returns the output. Throws when vvp cannot run or
// exits non-zero.
std::string run_vvp(const std::string& vvp, const std::string& out) {
    std::ifstream probe(vvp);
    if (!probe) throw Error("reset test: " + vvp + " is missing (make builds it: mk/logic.mk)");
    const std::string cmd = "vvp -n '" + vvp + "' > '" + out + "' 2>&1";
    const int rc = std::system(cmd.c_str());
    std::ifstream in(out);
    std::ostringstream ss;
    ss << in.rdbuf();
    if (rc == -1 || !WIFEXITED(rc) || WEXITSTATUS(rc) != 0)
        throw Error("reset test: '" + cmd + "' failed (status " + std::to_string(rc) + "); output:\n" + ss.str());
    return ss.str();
}

struct Case {
    std::string name;
    std::string about;
    std::function<std::string()> run;  // "" = pass, else the reason of the miss
};

std::vector<Case> closed_loop_cases() {
    const std::string no_model = "not run: the loop model (librannoch_model) is not built on this branch";
    auto pending = [no_model] { return no_model; };
    return {
        {"cold_start_tt", "cold start at the typical corner's parameters, every ratio", pending},
        {"cold_start_ss", "cold start at the slow corner's parameters", pending},
        {"cold_start_ff", "cold start at the fast corner's parameters", pending},
        {"ratio_changes", "every change between the four ratios relocks", pending},
        {"cal_fail", "calibration that can't succeed: cal_fail, no lock claimed", pending},
        {"ref_lost", "reference stopped 1 us and restarted: lock regained, no glitch on oe (R5)", pending},
        {"fb_jitter", "fb jittered +-50 ps around the count's read edge, 10^4 cycles: no false loss (R3)", pending},
        {"start_phase", "starting phase swept over a full reference period (C3)", pending},
        {"vwin_offset", "vwin thresholds shifted inwards by their worst offset (C4)", pending},
        {"trim_chop", "duty trim in both chop phases with a detector offset (R8)", pending},
        {"wrong_band", "a deliberately wrong first band: ACQUIRE steps to the right one (R2)", pending},
        {"phase_jump", "a reference phase jump of T/4 drops lock and regains it", pending},
        {"freq_step", "a frequency step past the band drops lock and regains it", pending},
        {"register_icp", "a pump code written for one ratio, followed through a ratio change", pending},
    };
}

void bench_logic(Context& cx) {
    const std::string dir = cx.dir();
    // ---- reset test in Icarus
    const std::string text = run_vvp(cx.root() + "/build/logic/reset_tb.vvp", dir + "/reset_tb.out");
    const auto unknowns =
        rannoch::meas::count_unknowns(text, {"reset", "released", "enabled"}, rannoch::meas::ctrl_output_ports());
    for (const auto& [phase, n] : unknowns.by_phase)
        std::fprintf(stderr, "rbench logic: reset test, phase %s: %d unknown output bits\n", phase.c_str(), n);
    cx.figure("reset_unknowns", unknowns.total);

    // ---- closed-loop cases
    int failures = 0;
    for (const Case& c : closed_loop_cases()) {
        std::string why;
        try {
            why = c.run();
        } catch (const std::exception& e) {
            why = std::string("error: ") + e.what();
        }
        if (!why.empty()) {
            ++failures;
            std::fprintf(stderr, "rbench logic: MISS %s (%s): %s\n", c.name.c_str(), c.about.c_str(), why.c_str());
        } else {
            std::fprintf(stderr, "rbench logic: pass %s (%s)\n", c.name.c_str(), c.about.c_str());
        }
        cx.figure("case_" + c.name, why.empty() ? 0 : 1);
    }
    cx.figure("failures", failures);
}

}  // namespace

RBENCH_REGISTER("logic", "the logic's reset test in Icarus and its self-checking bench around the loop model", bench_logic);
