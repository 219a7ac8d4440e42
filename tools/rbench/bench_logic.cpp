// logic: the logic's self-checking bench (rows logic_bench and logic_reset; docs/logic.md).
//
//   reset_unknowns   unknown output bits of rannoch_ctrl in Icarus after reset, after its release
//                    with en low, and with en high (tests/cases/logic/reset_tb.sv, built by
//                    mk/logic.mk into build/logic/reset_tb.vvp)
//   case_NAME        0 when the case passed, 1 when it missed, at the typical corner's parameters
//   case_NAME_ss, case_NAME_ff   the same case at the slow and fast corners' parameters
//   case_cold_start_tt, _ss, _ff the cold start at each corner's parameters (run once each)
//   failures         the number of missed cases over all three corners' parameters (a miss's
//                    reason goes to stderr)
//   wall_s           the bench's wall time
//
// The cases (logic_cases.cpp) close the logic's loops around the loop model (logic_model.cpp:
// the model's event engine with the Verilated rannoch_ctrl, rannoch/vctrl.hpp) at each corner's
// parameters, tests/cases/params-{tt,ss,ff}.txt (the model bench's files, copied). The row is
// judged at one corner; the three parameter files are its inputs. A missing or unreadable file
// makes every case that needs it a miss with the reason, as does any case that cannot run: never
// a pass or a skip.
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

    // ---- parameters: every corner's file is an input; one that is missing or unreadable makes
    // every case that would run at it a miss (a check that can't run fails)
    static const char* const kCorners[] = {"tt", "ss", "ff"};
    lb::CornerParams params[3];
    std::string params_error[3];
    for (int i = 0; i < 3; ++i) {
        try {
            std::string origin;
            params[i] = lb::load_corner_params(cx.root(), kCorners[i], &origin);
            std::fprintf(stderr, "rbench logic: %s parameters from %s\n", kCorners[i], origin.c_str());
        } catch (const std::exception& e) {
            params_error[i] = std::string(kCorners[i]) + " parameters: " + e.what();
            std::fprintf(stderr, "rbench logic: %s\n", params_error[i].c_str());
        }
    }

    // ---- cases: each at each corner's parameters (env.tt names the parameters a case closes its
    // loop around); the cold starts name their own corner and run once
    int failures = 0;
    for (int i = 0; i < 3; ++i) {
        lb::CaseEnv env;
        env.make = lb::model_loop_factory();
        env.log = [](const std::string& line) { std::fprintf(stderr, "rbench logic:   %s\n", line.c_str()); };
        env.tt = params_error[i].empty() ? &params[i] : nullptr;
        env.ss = params_error[1].empty() ? &params[1] : nullptr;
        env.ff = params_error[2].empty() ? &params[2] : nullptr;
        const std::string corner = kCorners[i];
        for (const lb::Case& c : lb::logic_cases()) {
            const bool cold = c.name.rfind("cold_start_", 0) == 0;
            if (cold && i != 0) continue;
            const int needs = !cold ? i : c.name == "cold_start_ss" ? 1 : c.name == "cold_start_ff" ? 2 : 0;
            const std::string name = cold || i == 0 ? c.name : c.name + "_" + corner;
            const auto t0 = std::chrono::steady_clock::now();
            std::string why;
            if (!params_error[needs].empty()) why = params_error[needs];
            else {
                try {
                    why = c.run(env);
                } catch (const std::exception& e) {
                    why = e.what();
                }
            }
            const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
            if (!why.empty()) {
                ++failures;
                std::fprintf(stderr, "rbench logic: MISS %s (%s; %s parameters), %.2f s: %s\n", name.c_str(), c.about.c_str(),
                             kCorners[needs], s, why.c_str());
            } else {
                std::fprintf(stderr, "rbench logic: pass %s (%s; %s parameters), %.2f s\n", name.c_str(), c.about.c_str(),
                             kCorners[needs], s);
            }
            cx.figure("case_" + name, why.empty() ? 0 : 1);
        }
    }
    cx.figure("failures", failures);
    cx.figure("wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count());
}

}  // namespace

RBENCH_REGISTER("logic", "the logic's reset test in Icarus and its self-checking bench around the loop model", bench_logic);
