// Unit tests of the design-time runner `rbench dev` (tools/rbench/dev.cpp), without ngspice: the
// built binary (build/bin/rbench, run from the project's root) is started with a stand-in
// `ngspice` on PATH that prints a given log and exits with a given code, and a stand-in kit folder
// as PDK_ROOT. They check the header and netlist it writes for a corner and a moved corner, and
// that it fails on each kind of failure in the log: an ngspice error, a failed measurement, an
// empty measure window, a deck's own fail count, a non-zero exit; and on bad arguments.
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "unit.hpp"

namespace fs = std::filesystem;

namespace {

std::string slurp(const fs::path& p) {
    std::ifstream in(p);
    std::ostringstream s;
    s << in.rdbuf();
    return s.str();
}

void spit(const fs::path& p, const std::string& text) {
    fs::create_directories(p.parent_path());
    std::ofstream out(p);
    out << text;
}

struct Dev {
    int code = -1;
    std::string out, err;
};

// Sets up the stand-ins once (in this run's temp folder) and runs `rbench dev ARGS` with the
// stand-in ngspice printing `log` and exiting with `rc`.
Dev run_dev(const std::string& args, const std::string& log, int rc = 0) {
    const fs::path base = unit::tmp() / "dev";
    const fs::path bin = base / "bin", kit = base / "kit";
    if (!fs::exists(bin / "ngspice")) {
        spit(bin / "ngspice", "#!/bin/sh\ncat \"$FAKE_LOG\"\nexit \"$FAKE_RC\"\n");
        fs::permissions(bin / "ngspice", fs::perms::owner_all);
        for (const char* p : {"TT", "SS", "FF"}) spit(kit / "asap7/models/ngspice" / (std::string("7nm_") + p + ".pm"), "* stand-in\n");
        spit(kit / "asap7/models/osdi/bsimcmg.osdi", "");
        spit(base / "deck.sp", "* deck\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.param w={{w}}\n.end\n");
        spit(base / "plain.sp", "* deck\n.include $SIGNOFF_HEADER\n.end\n");
        spit(base / "seeded.sp", "* deck\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n"
                                 "Xd ck ck2 vdd 0 div2\n.control\n{{alters}}\ntran 1p 1n\n.endc\n.end\n");
    }
    spit(base / "log.txt", log);
    if (!fs::exists("build/bin/rbench")) throw unit::Failure{"build/bin/rbench is missing (run from the root after make)"};
    const std::string cmd = "PATH='" + bin.string() + "':\"$PATH\" PDK_ROOT='" + kit.string() + "' FAKE_LOG='" +
                            (base / "log.txt").string() + "' FAKE_RC=" + std::to_string(rc) +
                            " build/bin/rbench dev " + args + " >'" + (base / "out.txt").string() + "' 2>'" +
                            (base / "err.txt").string() + "'";
    const int st = std::system(cmd.c_str());
    Dev d;
    d.code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
    d.out = slurp(base / "out.txt");
    d.err = slurp(base / "err.txt");
    return d;
}

std::string deck() { return (unit::tmp() / "dev" / "deck.sp").string(); }
std::string plain() { return (unit::tmp() / "dev" / "plain.sp").string(); }
std::string rundir() { return (unit::tmp() / "dev" / "run").string(); }

const char* kGood = "Circuit: * deck\nWarning: gmin stepping failed\nNote: source stepping succeeded\n"
                    "x_ps = 12.5\ntgood               =   1.50000e-09\nStack = 0 bytes.\ndiv_fail = 0\n";

}  // namespace

UNIT_CASE(dev_writes_corner_header_and_cells) {
    Dev d = run_dev(deck() + " tt " + rundir() + " div2 fbdiv -- w=3", kGood);
    CHECK(d.code == 0);
    CHECK(d.out.find("x_ps = 12.5\n") != std::string::npos);
    CHECK(d.out.find("tgood = 1.50000e-09\n") != std::string::npos);
    CHECK(d.out.find("Stack") == std::string::npos);  // ngspice's statistics are no figures
    const std::string h = slurp(fs::path(rundir()) / "header.spice");
    CHECK(h.find("7nm_TT.pm") != std::string::npos);
    CHECK(h.find(".temp 25\n") != std::string::npos);
    CHECK(h.find(".param vdd=0.70\n") != std::string::npos);
    CHECK(h.find(".param rfac=1.0\n") != std::string::npos);
    CHECK(h.find(".param cwx=1.0e-15\n") != std::string::npos);
    const std::string c = slurp(fs::path(rundir()) / "cells.spice");
    CHECK(c.find(".subckt div2 ") != std::string::npos);
    CHECK(c.find(".subckt fbdiv ") != std::string::npos);
    const std::string r = slurp(fs::path(rundir()) / "deck.run.sp");
    CHECK(r.find(".include " + rundir() + "/header.spice") != std::string::npos);
    CHECK(r.find(".param w=3") != std::string::npos);
    CHECK(slurp(fs::path(rundir()) / ".spiceinit").find("set num_threads=1") != std::string::npos);
}

UNIT_CASE(dev_moves_the_corner) {
    // ss at -40 C with the spreads of ff: the slow process keeps its own model file and supply
    Dev d = run_dev(plain() + " ss " + rundir() + " -- temp=-40 rfac=0.85", kGood);
    CHECK(d.code == 0);
    const std::string h = slurp(fs::path(rundir()) / "header.spice");
    CHECK(h.find("7nm_SS.pm") != std::string::npos);
    CHECK(h.find(".temp -40\n") != std::string::npos);
    CHECK(h.find(".temp 125") == std::string::npos);
    CHECK(h.find(".param vdd=0.665\n") != std::string::npos);
    CHECK(h.find(".param rfac=0.85\n") != std::string::npos);
    CHECK(h.find(".param cfac=1.10\n") != std::string::npos);
    CHECK(run_dev(plain() + " ff " + rundir() + " -- vdd=abc", kGood).code == 1);
}

UNIT_CASE(dev_fails_on_log_errors) {
    // each line below, added to a good log, must fail the run
    const char* bad[] = {
        "Error: measure  tr1  when(WHEN) : out of interval\n",
        " meas tran t3 when v(a)=0.5 rise=5 failed!\n",
        "t4                  =  0.000000e+00 from=  3.000000e-08 to=  2.000000e-08\n",
        "div_fail = 2\n",
        "fail = 1\n",
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: time = 1.2e-09\n",
        "Error: unknown subckt: x1 a b div3\n",
        "Undefined parameter [foo]\n",
    };
    for (const char* line : bad) {
        Dev d = run_dev(plain() + " tt " + rundir(), std::string(kGood) + line);
        if (d.code != 1) throw unit::Failure{std::string("no failure on: ") + line};
        CHECK(d.err.find("FAILED") != std::string::npos);
    }
    // a figure merely named like a fail count but 0 passes; ngspice's exit code counts alone too
    CHECK(run_dev(plain() + " tt " + rundir(), std::string(kGood) + "vwin_fail = 0\n").code == 0);
    CHECK(run_dev(plain() + " tt " + rundir(), kGood, 1).code == 1);
}

UNIT_CASE(dev_fails_on_bad_arguments) {
    CHECK(run_dev(plain() + " tt", kGood).code == 2);                     // no run folder
    CHECK(run_dev(plain() + " nokit " + rundir(), kGood).code == 1);      // no such corner
    CHECK(run_dev(plain() + " tt " + rundir() + " div9", kGood).code == 1);  // no such cell
    CHECK(run_dev(deck() + " tt " + rundir(), kGood).code == 1);          // {{w}} left without a value
    CHECK(run_dev(plain() + " tt " + rundir() + " -- w=3", kGood).code == 1);  // a value no field uses
    CHECK(run_dev(plain() + " tt " + rundir() + " -- w", kGood).code == 1);    // not name=value
    CHECK(run_dev("/nonexistent/deck.sp tt " + rundir(), kGood).code == 1);
    CHECK(run_dev("bench:nosuch tt " + rundir(), kGood).code == 1);              // no such bench
    CHECK(run_dev("bench:selftest tt " + rundir() + " -- w=3", kGood).code == 1);  // a bench takes no fields
}

UNIT_CASE(dev_fills_mismatch_for_a_seed) {
    const std::string seeded = (unit::tmp() / "dev" / "seeded.sp").string();
    const fs::path out = fs::path(rundir()) / "seeded.run.sp";
    CHECK(run_dev(seeded + " tt " + rundir() + " div2 -- seed=3", kGood).code == 0);
    const std::string a = slurp(out);
    CHECK(a.find("delvtrand") != std::string::npos);
    CHECK(a.find("{{alters}}") == std::string::npos);
    // another seed draws other offsets; seed 0 none
    CHECK(run_dev(seeded + " tt " + rundir() + " div2 -- seed=4", kGood).code == 0);
    CHECK(slurp(out) != a);
    CHECK(run_dev(seeded + " tt " + rundir() + " div2 -- seed=0", kGood).code == 0);
    CHECK(slurp(out).find("delvtrand") == std::string::npos);
    // no seed: {{alters}} has no value; a bad seed; a seed for a deck without {{alters}}
    CHECK(run_dev(seeded + " tt " + rundir() + " div2", kGood).code == 1);
    CHECK(run_dev(seeded + " tt " + rundir() + " div2 -- seed=x", kGood).code == 1);
    CHECK(run_dev(plain() + " tt " + rundir() + " -- seed=1", kGood).code == 1);
}

UNIT_CASE(dev_runs_a_bench_at_the_corner) {
    // selftest through the stand-in ngspice: no raw file, so the bench fails, after the runner
    // has written the corner's header (moved to 125 C) and named its run folder
    Dev d = run_dev("bench:selftest ff " + rundir() + " -- temp=125", kGood);
    CHECK(d.code == 1);
    CHECK(d.err.find("raw file") != std::string::npos);
    const std::string h = slurp(fs::path(rundir()) / "header.spice");
    CHECK(h.find(".temp 125\n") != std::string::npos);
    CHECK(h.find("7nm_FF.pm") != std::string::npos);
    CHECK(fs::exists(fs::path(rundir()) / "selftest.run.sp"));
}
