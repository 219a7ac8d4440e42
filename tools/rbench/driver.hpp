// rbench driver: the shared part of the command benches (see main.cpp for use).
//
// A bench is a function `void NAME(rannoch::bench::Context&)` registered under a name with
// RBENCH_REGISTER in its own file tools/rbench/bench_NAME.cpp (the Makefile picks up every
// tools/rbench/bench_*.cpp). A bench renders its deck templates from benches/, runs ngspice
// through Context::run, measures from the raw file with the rannoch::meas library and prints its
// figures with Context::figure. It throws (rannoch::meas::Error or std::exception) on any failure;
// main() turns that into a message on stderr and a non-zero exit.
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "rannoch/meas.hpp"

namespace rannoch::bench {

using Vars = std::map<std::string, std::string>;  // {{key}} -> text, for deck templates

class Context;
using BenchFn = void (*)(Context&);

struct BenchEntry {
    std::string name;
    std::string about;  // one line, printed by `rbench --list`
    BenchFn fn;
};

// The registry: every bench file adds itself with RBENCH_REGISTER at static initialisation.
std::vector<BenchEntry>& registry();
const BenchEntry* find_bench(const std::string& name);

struct Registrar {
    Registrar(const char* name, const char* about, BenchFn fn);
};

#define RBENCH_CAT2(a, b) a##b
#define RBENCH_CAT(a, b) RBENCH_CAT2(a, b)
// RBENCH_REGISTER("loop", "closed loop at the corner", bench_loop);
#define RBENCH_REGISTER(name, about, fn) \
    static ::rannoch::bench::Registrar RBENCH_CAT(rbench_registrar_, __LINE__)(name, about, fn)

struct RunOptions {
    std::string raw_name;   // raw file written in SIGNOFF_DIR; default "<deck>.raw"
    bool pass_r = true;     // pass `-r raw_name` to ngspice; false when the deck writes it itself
    bool read_raw = true;   // read (and so check) the raw file after the run
    std::string header;     // when set: the header file that $SIGNOFF_HEADER names in this run, in
                            // place of the environment's (the drift bench's runs at a temperature
                            // and supply other than the corner's: rannoch/drift.hpp, condition_header)
};

struct RunResult {
    std::string deck;      // rendered deck, in SIGNOFF_DIR
    std::string log;       // ngspice's stdout and stderr
    std::string raw;       // raw file path ("" when not read)
    meas::RawFile data;    // the raw file's plots (when read)
    double seconds = 0;    // ngspice wall time
};

class Context {
public:
    explicit Context(std::string bench_name);

    const std::string& bench() const { return bench_; }

    // Environment. Required values throw a clear Error naming the variable when missing or empty.
    static std::string env(const std::string& name);
    static std::string env_or(const std::string& name, const std::string& fallback);
    static double env_number(const std::string& name);

    std::string dir() const { return env("SIGNOFF_DIR"); }
    std::string header() const { return env("SIGNOFF_HEADER"); }
    std::string netlist() const { return env("SIGNOFF_NETLIST"); }
    std::string corner() const { return env("SIGNOFF_CORNER"); }
    double vdd() const { return env_number("SIGNOFF_VDD"); }
    double temp() const { return env_number("SIGNOFF_TEMP"); }
    double rfac() const { return env_number("SIGNOFF_RFAC"); }
    double cfac() const { return env_number("SIGNOFF_CFAC"); }
    double cwl() const { return env_number("SIGNOFF_CWL"); }
    double cwx() const { return env_number("SIGNOFF_CWX"); }
    std::string seed() const { return env_or("SIGNOFF_SEED", ""); }  // "" when none

    // Project root: $RANNOCH_ROOT if set, else the folder two levels above the rbench binary
    // (build/bin/rbench) when it holds benches/, else the current folder (signoff starts commands
    // in the project's root).
    const std::string& root() const { return root_; }

    // Writes SIGNOFF_DIR/.spiceinit: `set num_threads=1`, `set norefvalue` (no progress lines in the
    // log) and `osdi` of the kit's BSIM-CMG model, the path taken from PDK_ROOT.
    void write_spiceinit() const;

    // Renders benches/<name>.sp into SIGNOFF_DIR/<out_name> (default <name>.run.sp) and returns its
    // path. Replaces $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $ROOT and every {{key}} of vars.
    // A {{key}} left without a value, or a value no {{key}} uses, is an Error. header, when not
    // empty, is the file that $SIGNOFF_HEADER names in place of the environment's.
    std::string render(const std::string& name, const Vars& vars = {}, const std::string& out_name = "",
                       const std::string& header = "") const;

    // Renders benches/<name>.sp (out name <tag or name>.run.sp), writes .spiceinit, and runs
    // `ngspice -b DECK -r RAW` in SIGNOFF_DIR with its output in <tag or name>.log. Throws when
    // ngspice exits non-zero, the log shows an error or abort (see log_error), or the raw file is
    // missing, short or garbled. Safe to call from several threads at once with distinct names or
    // tags (each run has its own deck, log and raw file; .spiceinit is replaced atomically): see
    // run_parallel below.
    RunResult run(const std::string& name, const Vars& vars = {}, const std::string& tag = "",
                  const RunOptions& opt = {}) const;

    // Mismatch (rannoch/mismatch.hpp): the ngspice `alter` lines that give every transistor under
    // the deck's top level (its .include files followed, the kit's model files skipped) its own
    // delvtrand for this seed; "" for seed 0. Place them in the deck's .control block before the
    // analysis. The deck may still hold {{key}} fields (render it first with them empty, or pass
    // the template's rendered copy). n_devices, when given, receives the transistor count.
    std::string mismatch_alters(const std::string& deck_path, std::uint64_t seed,
                                std::size_t* n_devices = nullptr) const;

    // How many ngspice processes a bench may run at once (run_parallel): $RANNOCH_JOBS when set (a
    // whole number >= 1), else default_jobs(affinity_cores()). Each process is one thread
    // (.spiceinit sets num_threads=1).
    static int jobs();

    // Prints "name = value" (%.6g) on stdout; a non-finite value is an Error.
    void figure(const std::string& name, double value) const;

private:
    std::string bench_;
    std::string root_;
};

// The first line of an ngspice log that makes its results worthless ("" when none): aborts,
// "Timestep too small", "simulation(s) aborted", "doAnalyses", lines starting with Error/Fatal or
// holding "error:", unknown commands, ignored lines, undefined parameters, missing input files,
// wrong subcircuit parameter counts.
std::string log_error(const std::string& log_text);

// Starts `args` (args[0] looked up on PATH) in `folder` with stdin from /dev/null and stdout and
// stderr into log_path, waits for it, and returns its wait status. Throws when it can't fork;
// exit status 127 means the program could not be started, 126 that the folder or the log could
// not be opened.
int run_process(const std::string& folder, std::vector<std::string> args, const std::string& log_path);

// Runs the tasks on at most `jobs` threads at once and waits for all of them. Each task is
// typically one Context::run and its measurement, writing its result into its own slot. When tasks
// throw, every task still runs to its end, and the first failure (in the tasks' order) is
// rethrown: a failed run is never dropped.
void run_parallel(const std::vector<std::function<void()>>& tasks, int jobs);

// The processor time of this process and of every child it has waited for (its ngspice runs,
// through run_process), user + sys, in seconds: a bench's core-seconds, which on a machine of few
// cores set its wall time more than its runs side by side do.
double core_seconds();

// The cores this process may run on (its CPU affinity, as `nproc` counts them; signoff schedules
// as many benches at once).
int affinity_cores();

// A bench's ngspice processes when RANNOCH_JOBS is unset: half the cores, at least 1 and at most 3.
// signoff runs a bench on each core, so a bench that ran three processes on a two-core machine put
// six on two cores, where the benches took 1.4-1.9 times the core-seconds that they took on six or
// eight cores (runs/ci-times.txt, CI runs 6 to 8).
int default_jobs(int cores);

// RANNOCH_JOBS = 1 while it lives, then as it was (set or not): a bench's runs inside a pool of its
// own (the model bench's parts, the jitter stage's) run one after another, so that the pool's
// processes are all there are. Made and ended only while this process runs no other thread: the
// environment is not safe to change beside readers.
class OneJobInside {
public:
    OneJobInside();
    ~OneJobInside();
    OneJobInside(const OneJobInside&) = delete;
    OneJobInside& operator=(const OneJobInside&) = delete;

private:
    bool had_ = false;
    std::string old_;
};

// Replaces every occurrence of `from` in text.
std::string replace_all(std::string text, const std::string& from, const std::string& to);

// Deck template rendering without the environment (used by Context::render, and by tests):
// `fixed` maps literal tokens ("$ROOT") to text, vars fills {{key}}.
std::string render_text(const std::string& text, const Vars& fixed, const Vars& vars, const std::string& what);

}  // namespace rannoch::bench
