// logic: the logic's self-checking bench (rows logic_bench and logic_reset; docs/logic.md).
//
//   reset_unknowns   unknown output bits of rannoch_ctrl in Icarus after reset, after its release
//                    with en low, and with en high (tests/cases/logic/reset_tb.sv, built by
//                    mk/logic.mk into build/logic/reset_tb.vvp)
//   case_NAME        0 when the case passed, 1 when it missed; a miss's reason goes to stderr
//   failures         the number of missed cases
//   skipped          cases not run because their input does not exist (the slow and fast
//                    corners' parameter files, which the model bench writes): each is printed on
//                    stderr as SKIPPED with its reason, and has no case_ figure
//   wall_s           the bench's wall time
//
// The cases (logic_cases.cpp) close the logic's loops around the loop model (logic_model.cpp:
// the model's event engine with the Verilated rannoch_ctrl, rannoch/vctrl.hpp) at the typical
// corner's parameters, and at the slow and fast corners' for the cold start. A case that cannot
// run is a miss with its reason, never a pass.
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

#include "driver.hpp"
#include "logic_loop.hpp"
#include "rannoch/logic.hpp"

namespace {

using rannoch::bench::Context;
using rannoch::meas::Error;
namespace lb = rannoch::logicbench;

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

void bench_logic(Context& cx) {
    const auto t_start = std::chrono::steady_clock::now();
    // ---- reset test in Icarus
    std::filesystem::create_directories(cx.dir());
    const std::string text = run_vvp(cx.root() + "/build/logic/reset_tb.vvp", cx.dir() + "/reset_tb.out");
    const auto unknowns =
        rannoch::meas::count_unknowns(text, {"reset", "released", "enabled"}, rannoch::meas::ctrl_output_ports());
    for (const auto& [phase, n] : unknowns.by_phase)
        std::fprintf(stderr, "rbench logic: reset test, phase %s: %d unknown output bits\n", phase.c_str(), n);
    cx.figure("reset_unknowns", unknowns.total);

    // ---- parameters: tt required; ss and ff when the model bench has written them
    lb::CaseEnv env;
    env.make = lb::model_loop_factory();
    env.log = [](const std::string& line) { std::fprintf(stderr, "rbench logic:   %s\n", line.c_str()); };
    lb::CornerParams tt, ss, ff;
    std::string params_error;
    try {
        std::string origin;
        tt = lb::load_corner_params(cx.root(), "tt", &origin);
        env.tt = &tt;
        std::fprintf(stderr, "rbench logic: tt parameters from %s\n", origin.c_str());
        try {
            ss = lb::load_corner_params(cx.root(), "ss", &origin);
            env.ss = &ss;
            std::fprintf(stderr, "rbench logic: ss parameters from %s\n", origin.c_str());
        } catch (const Error& e) {
            std::fprintf(stderr, "rbench logic: ss parameters: %s\n", e.what());
        }
        try {
            ff = lb::load_corner_params(cx.root(), "ff", &origin);
            env.ff = &ff;
            std::fprintf(stderr, "rbench logic: ff parameters from %s\n", origin.c_str());
        } catch (const Error& e) {
            std::fprintf(stderr, "rbench logic: ff parameters: %s\n", e.what());
        }
    } catch (const Error& e) {
        params_error = e.what();
    }

    // ---- cases
    int failures = 0, skipped = 0;
    for (const lb::Case& c : lb::logic_cases()) {
        const auto t0 = std::chrono::steady_clock::now();
        std::string why;
        if (!params_error.empty()) why = params_error;
        else {
            try {
                why = c.run(env);
            } catch (const lb::Skip& e) {
                ++skipped;
                std::fprintf(stderr, "rbench logic: SKIPPED %s (%s): %s\n", c.name.c_str(), c.about.c_str(), e.what());
                continue;
            } catch (const std::exception& e) {
                why = e.what();
            }
        }
        const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        if (!why.empty()) {
            ++failures;
            std::fprintf(stderr, "rbench logic: MISS %s (%s), %.2f s: %s\n", c.name.c_str(), c.about.c_str(), s,
                         why.c_str());
        } else {
            std::fprintf(stderr, "rbench logic: pass %s (%s), %.2f s\n", c.name.c_str(), c.about.c_str(), s);
        }
        cx.figure("case_" + c.name, why.empty() ? 0 : 1);
    }
    cx.figure("failures", failures);
    cx.figure("skipped", skipped);
    cx.figure("wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count());
}

}  // namespace

RBENCH_REGISTER("logic", "the logic's reset test in Icarus and its self-checking bench around the loop model", bench_logic);
