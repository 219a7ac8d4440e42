/*
 * rbench: the command benches of rannoch-clock, one binary (build/bin/rbench).
 *
 *   rbench BENCH     run one bench: prints its figures as "name = value" on stdout, messages on
 *                    stderr; exit 0 on success, 1 when a simulation or a measurement fails,
 *                    2 on a usage error
 *   rbench --list    the registered benches
 *   rbench dev DECK CORNER RUNDIR CELL... [-- name=value ...]
 *                    the design-time runner (tools/rbench/dev.cpp): one plain deck outside signoff,
 *                    with the header and netlist that signoff hands a command bench at CORNER;
 *                    fails on an ngspice error, a failed measurement or a deck's own fail count
 *
 * signoff runs it as a command bench from the project's root, with SIGNOFF_DIR (the run folder),
 * SIGNOFF_HEADER (models, .temp, .param vdd and the corner's params), SIGNOFF_NETLIST (the cells),
 * SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _RFAC, _CFAC, _CWL, _CWX and _SEED set, and PDK_ROOT.
 * A bench reads only the variables it needs and fails naming any that is missing.
 *
 * By hand, from the project's root after `make` (a header like the one signoff writes; the
 * netlist is the cells a bench needs, concatenated; selftest needs none):
 *
 *   export SIGNOFF_DIR=$PWD/build/rbench-tt SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_TEMP=25 \
 *          SIGNOFF_RFAC=1.0 SIGNOFF_CFAC=1.0 SIGNOFF_CWL=0.15e-15 SIGNOFF_CWX=1.0e-15
 *   mkdir -p $SIGNOFF_DIR
 *   printf '.include %s\n.temp 25\n.param vdd=0.7\n.param rfac=1.0\n.param cfac=1.0\n.param cwl=0.15e-15\n.param cwx=1.0e-15\n' \
 *       $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm > $SIGNOFF_DIR/header.spice
 *   cat spice/vco.sp spice/div2.sp > $SIGNOFF_DIR/cells.spice
 *   SIGNOFF_HEADER=$SIGNOFF_DIR/header.spice SIGNOFF_NETLIST=$SIGNOFF_DIR/cells.spice build/bin/rbench selftest
 *
 * (`rbench dev` writes the same header.spice and cells.spice for a corner into its run folder.)
 * The project root is $RANNOCH_ROOT if set, else found from the binary's place (build/bin/..).
 *
 * Adding a bench: write tools/rbench/bench_NAME.cpp with a function `void f(rannoch::bench::Context&)`
 * and register it at the end of that file:
 *     RBENCH_REGISTER("NAME", "one line on what it measures", f);
 * The Makefile builds every tools/rbench/bench_*.cpp into rbench; nothing here needs editing.
 * The closed-loop bench `loop` belongs in tools/rbench/bench_loop.cpp, registered the same way.
 */
#include <chrono>
#include <cstdio>
#include <exception>
#include <string>

#include "driver.hpp"

namespace rannoch::bench {
int dev_main(int argc, char** argv);  // tools/rbench/dev.cpp
}

int main(int argc, char** argv) {
    using namespace rannoch::bench;
    if (argc >= 2 && std::string(argv[1]) == "dev") return dev_main(argc - 2, argv + 2);
    auto usage = [] {
        std::fprintf(stderr, "usage: rbench BENCH | --list | dev DECK CORNER RUNDIR CELL... [-- name=value ...]\nbenches:");
        for (const BenchEntry& e : registry()) std::fprintf(stderr, " %s", e.name.c_str());
        std::fprintf(stderr, "\n");
    };
    if (argc != 2) {
        usage();
        return 2;
    }
    const std::string arg = argv[1];
    if (arg == "--list") {
        for (const BenchEntry& e : registry()) std::printf("%-12s %s\n", e.name.c_str(), e.about.c_str());
        return 0;
    }
    if (arg == "-h" || arg == "--help") {
        usage();
        return 0;
    }
    const BenchEntry* bench = find_bench(arg);
    if (!bench) {
        std::fprintf(stderr, "rbench: no bench named '%s'\n", arg.c_str());
        usage();
        return 2;
    }
    try {
        Context cx(bench->name);
        const auto t0 = std::chrono::steady_clock::now();
        bench->fn(cx);
        // the bench's own wall time and its core-seconds (user + sys of rbench and every ngspice
        // run it waited for): what the bench costs a machine of few cores (runs/ci-times.txt)
        cx.figure("rbench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count());
        cx.figure("rbench_core_s", core_seconds());
    } catch (const std::exception& e) {
        std::fflush(stdout);
        std::fprintf(stderr, "rbench %s: FAILED: %s\n", bench->name.c_str(), e.what());
        return 1;
    }
    return 0;
}
