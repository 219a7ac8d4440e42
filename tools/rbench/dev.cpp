// rbench dev: the design-time runner for one plain deck, outside signoff.
//
//   rbench dev DECK CORNER RUNDIR CELL... [-- name=value ...]
//   rbench dev bench:NAME CORNER RUNDIR CELL... [-- name=value ...]
//
// Writes into RUNDIR what signoff hands a command bench at CORNER: header.spice (the corner's
// model file, .temp, .param vdd and the corner's params from signoff/rannoch.limits.toml),
// cells.spice (spice/CELL.sp of each named cell, in order) and .spiceinit (one thread, the kit's
// BSIM-CMG OSDI); renders DECK into RUNDIR/NAME.run.sp ($SIGNOFF_HEADER, $SIGNOFF_NETLIST,
// $SIGNOFF_DIR and $ROOT replaced) and runs `ngspice -b` there, its output in RUNDIR/NAME.log (with
// `-r NAME.raw` when the deck has no .control block, as the bench driver runs its templates).
//
// After `--`: vdd=, temp=, process= or a name among the corner's params (rfac, cfac, cwl, cwx)
// move the corner (a crossing such as `ss -- temp=-40`); any other name=value fills the deck's
// {{name}} field (benches/blocks_*.sp templates). A {{field}} left without a value, or a value that
// no field uses, is an error. seed=N fills the deck's {{alters}} with the mismatch lines of seed N
// (Context::mismatch_alters: every flattened transistor's delvtrand; none for seed 0), which the deck
// places in its .control block before the analysis.
//
// It fails (exit 1, the reason on stderr) when ngspice exits non-zero, when the log shows any error
// that the bench driver's log_error finds (aborts, "timestep too small", unknown commands,
// undefined parameters, ...), when a measurement failed ("out of interval", "failed", a measure
// that found no value), and when a printed figure named `fail` or ending in `_fail` is not 0 (the
// decks' own pass/fail count). Figures ("name = number" lines of the log) go to stdout; the
// ngspice wall time to stderr. Exit 2 on a usage error.
//
// With bench:NAME in place of DECK it runs the registered command bench NAME (rbench --list) in this
// process, with SIGNOFF_DIR = RUNDIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER, _PROCESS,
// _VDD, _TEMP and _<PARAM> set as signoff sets them, so a bench runs at a corner or a crossing
// without signoff; it fails as the bench does. Only corner moves are allowed after `--` then.
#include <sys/stat.h>
#include <sys/wait.h>
#include <fcntl.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/text.hpp"

namespace rannoch::bench {

namespace {

using meas::Error;
using meas::read_file;
using meas::trim;
using meas::write_file;

struct Corner {
    std::string name, process;
    std::string vdd, temp;                            // as written
    std::vector<std::pair<std::string, std::string>> params;  // in the file's order
};

std::string unquote(const std::string& v, const std::string& what) {
    std::string s = trim(v);
    if (s.size() >= 2 && s.front() == '"' && s.back() == '"') return s.substr(1, s.size() - 2);
    if (!s.empty() && s.front() == '"') throw Error(what + ": unterminated string " + s);
    return s;
}

bool is_number(const std::string& s) {
    if (s.empty()) return false;
    char* end = nullptr;
    double x = std::strtod(s.c_str(), &end);
    return end && *end == '\0' && std::isfinite(x);
}

// The [[corner]] tables of the limits file (the subset it is written in: key = value lines,
// params as one inline table). An unreadable corner line is an error, never skipped.
std::vector<Corner> read_corners(const std::string& path) {
    const std::string text = read_file(path);
    std::vector<Corner> out;
    std::istringstream in(text);
    std::string line;
    int n = 0;
    bool inside = false;
    while (std::getline(in, line)) {
        ++n;
        const std::string where = path + ":" + std::to_string(n);
        std::string s = line;
        if (std::size_t h = s.find('#'); h != std::string::npos && s.find('"') == std::string::npos) s = s.substr(0, h);
        s = trim(s);
        if (s.empty()) continue;
        if (s[0] == '[') {
            inside = s == "[[corner]]";
            if (inside) out.emplace_back();
            continue;
        }
        if (!inside) continue;
        std::size_t eq = s.find('=');
        if (eq == std::string::npos) throw Error(where + ": no '=' in a corner line");
        const std::string key = trim(s.substr(0, eq)), val = trim(s.substr(eq + 1));
        Corner& c = out.back();
        if (key == "name") c.name = unquote(val, where);
        else if (key == "process") c.process = unquote(val, where);
        else if (key == "vdd") c.vdd = val;
        else if (key == "temp") c.temp = val;
        else if (key == "params") {
            if (val.size() < 2 || val.front() != '{' || val.back() != '}')
                throw Error(where + ": params is not a one-line inline table");
            std::istringstream items(val.substr(1, val.size() - 2));
            std::string item;
            while (std::getline(items, item, ',')) {
                std::size_t e = item.find('=');
                if (e == std::string::npos) throw Error(where + ": bad params item '" + trim(item) + "'");
                const std::string k = trim(item.substr(0, e)), v = trim(item.substr(e + 1));
                if (k.empty() || !is_number(v)) throw Error(where + ": bad params item '" + trim(item) + "'");
                c.params.emplace_back(k, v);
            }
        } else {
            throw Error(where + ": unknown corner key '" + key + "'");
        }
    }
    for (const Corner& c : out) {
        if (c.name.empty() || c.process.empty() || !is_number(c.vdd) || !is_number(c.temp))
            throw Error(path + ": a [[corner]] lacks name, process, vdd or temp");
    }
    if (out.empty()) throw Error(path + ": no [[corner]]");
    return out;
}

std::string upper(std::string s) {
    for (char& ch : s) ch = static_cast<char>(std::toupper(static_cast<unsigned char>(ch)));
    return s;
}

bool is_file(const std::string& p) {
    struct stat st;
    return ::stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode);
}

void make_dirs(const std::string& path) {
    std::string acc = path[0] == '/' ? "/" : "";
    std::stringstream ss(path);
    std::string part;
    while (std::getline(ss, part, '/')) {
        if (part.empty()) continue;
        acc += part + "/";
        struct stat st;
        if (::stat(acc.c_str(), &st) != 0 && ::mkdir(acc.c_str(), 0777) != 0)
            throw Error("cannot create folder " + acc + ": " + std::strerror(errno));
    }
}

std::string absolute(const std::string& p) {
    if (!p.empty() && p[0] == '/') return p;
    char buf[4096];
    if (!::getcwd(buf, sizeof buf)) throw Error("getcwd failed");
    return std::string(buf) + "/" + p;
}

std::string base_name(const std::string& path) {
    std::string b = path.substr(path.rfind('/') == std::string::npos ? 0 : path.rfind('/') + 1);
    if (b.size() > 3 && b.compare(b.size() - 3, 3, ".sp") == 0) b.resize(b.size() - 3);
    return b;
}

// A failed measurement in an ngspice log, "" when none: a measure that found no value ("out of
// interval", "... failed!"), or an average or integral whose window was empty or reversed (ngspice
// prints 0 with from= after to=, e.g. a window past the end of the run).
std::string measure_error(const std::string& log) {
    static const std::regex failed(R"(out of interval|^\s*\.?meas(ure)?\b.*\bfailed)", std::regex::icase);
    static const std::regex window(R"(\bfrom=\s*(\S+)\s+to=\s*(\S+))", std::regex::icase);
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (std::regex_search(line, failed)) return line;
        std::smatch m;
        if (std::regex_search(line, m, window)) {
            const std::string a = m[1], b = m[2];
            if (is_number(a) && is_number(b) && !(std::strtod(a.c_str(), nullptr) < std::strtod(b.c_str(), nullptr)))
                return line;
        }
    }
    return "";
}

struct Figure {
    std::string name, value;
};

// "name = number" lines, as the decks echo them or meas prints them (meas's from=, to=, targ=...
// after the number are left out).
std::vector<Figure> figures(const std::string& log) {
    static const std::regex fig(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.][-+0-9.eE]*)(\s+[a-z]+=.*)?\s*$)");
    std::vector<Figure> out;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::smatch m;
        if (std::regex_match(line, m, fig)) out.push_back({m[1], m[2]});
    }
    return out;
}

int usage() {
    std::fprintf(stderr,
                 "usage: rbench dev DECK CORNER RUNDIR CELL... [-- name=value ...]\n"
                 "  name: vdd, temp, process or a corner param (moves the corner), or a {{field}} of DECK\n");
    return 2;
}

}  // namespace

int dev_main(int argc, char** argv) {
    std::vector<std::string> args(argv, argv + argc);
    std::vector<std::string> cells, over;
    std::size_t k = 0;
    std::vector<std::string> pos;
    for (; k < args.size(); ++k) {
        if (args[k] == "--") {
            over.assign(args.begin() + static_cast<long>(k) + 1, args.end());
            break;
        }
        pos.push_back(args[k]);
    }
    if (pos.size() < 3) return usage();
    const std::string deck = pos[0], corner_name = pos[1], run = absolute(pos[2]);
    cells.assign(pos.begin() + 3, pos.end());

    try {
        Context cx("dev");
        const std::string root = cx.root();
        const std::string limits = root + "/signoff/rannoch.limits.toml";
        Corner corner;
        bool found = false;
        for (const Corner& c : read_corners(limits))
            if (c.name == corner_name) corner = c, found = true;
        if (!found) throw Error("corner '" + corner_name + "' is not in " + limits);

        Vars fields;
        std::string moved;
        for (const std::string& kv : over) {
            std::size_t eq = kv.find('=');
            if (eq == std::string::npos || eq == 0) throw Error("'" + kv + "' is not name=value");
            const std::string key = kv.substr(0, eq), val = kv.substr(eq + 1);
            bool param = false;
            for (auto& p : corner.params)
                if (p.first == key) p.second = val, param = true;
            if (key == "vdd") corner.vdd = val;
            else if (key == "temp") corner.temp = val;
            else if (key == "process") corner.process = val;
            else if (!param) {
                fields[key] = val;
                continue;
            }
            if (key != "process" && !is_number(val)) throw Error("'" + kv + "': not a number");
            moved += " " + kv;
        }

        const std::string pdk = Context::env("PDK_ROOT");
        const std::string models = pdk + "/asap7/models/ngspice/7nm_" + upper(corner.process) + ".pm";
        const std::string osdi = pdk + "/asap7/models/osdi/bsimcmg.osdi";
        if (!is_file(models)) throw Error("no model file " + models + " for process '" + corner.process + "'");
        if (!is_file(osdi)) throw Error("the kit's OSDI model " + osdi + " is missing");
        make_dirs(run);

        std::string header = "* rbench dev: corner " + corner.name + (moved.empty() ? "" : ", moved:" + moved) + "\n";
        header += ".include " + models + "\n.temp " + corner.temp + "\n.param vdd=" + corner.vdd + "\n";
        for (const auto& [name, value] : corner.params) header += ".param " + name + "=" + value + "\n";
        write_file(run + "/header.spice", header);

        std::string net;
        for (const std::string& c : cells) {
            const std::string f = root + "/spice/" + c + ".sp";
            if (!is_file(f)) throw Error("no cell file " + f);
            net += read_file(f) + "\n";
        }
        write_file(run + "/cells.spice", net);
        write_file(run + "/.spiceinit", "set num_threads=1\nset norefvalue\nosdi " + osdi + "\n");

        if (deck.rfind("bench:", 0) == 0) {
            if (!fields.empty()) throw Error("bench:NAME takes no {{field}} values");
            const BenchEntry* b = find_bench(deck.substr(6));
            if (!b) throw Error("no bench named '" + deck.substr(6) + "' (rbench --list)");
            auto set = [](const std::string& k, const std::string& v) { ::setenv(k.c_str(), v.c_str(), 1); };
            set("SIGNOFF_DIR", run);
            set("SIGNOFF_HEADER", run + "/header.spice");
            set("SIGNOFF_NETLIST", run + "/cells.spice");
            set("SIGNOFF_CORNER", corner.name);
            set("SIGNOFF_PROCESS", corner.process);
            set("SIGNOFF_VDD", corner.vdd);
            set("SIGNOFF_TEMP", corner.temp);
            for (const auto& [name, value] : corner.params) set("SIGNOFF_" + upper(name), value);
            const auto t0 = std::chrono::steady_clock::now();
            Context bcx(b->name);
            b->fn(bcx);
            const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
            std::fprintf(stderr, "rbench dev: bench %s at %s%s took %.1f s\n", b->name.c_str(), corner.name.c_str(),
                         moved.c_str(), secs);
            return 0;
        }
        const std::string deck_path = absolute(deck);
        const Vars fixed = {{"$SIGNOFF_HEADER", run + "/header.spice"},
                            {"$SIGNOFF_NETLIST", run + "/cells.spice"},
                            {"$SIGNOFF_DIR", run},
                            {"$ROOT", root}};
        const std::string name = base_name(deck_path);
        const std::string text = read_file(deck_path);
        if (auto it = fields.find("seed"); it != fields.end()) {
            char* end = nullptr;
            const unsigned long long seed = std::strtoull(it->second.c_str(), &end, 10);
            if (it->second.empty() || *end != '\0') throw Error("seed=" + it->second + " is not a whole number");
            fields.erase(it);
            Vars probe = fields;
            probe["alters"] = "";
            const std::string probe_path = run + "/" + name + ".probe.sp";
            write_file(probe_path, render_text(text, fixed, probe, deck_path));
            fields["alters"] = cx.mismatch_alters(probe_path, seed);
            std::fprintf(stderr, "rbench dev: mismatch seed %llu\n", seed);
        }
        const std::string rendered = render_text(text, fixed, fields, deck_path);
        write_file(run + "/" + name + ".run.sp", rendered);
        const std::string log_path = run + "/" + name + ".log";
        // a deck with no .control block (a template of a command bench) runs as the driver runs it,
        // its data into NAME.raw
        static const std::regex control(R"((^|\n)\s*\.control\b)", std::regex::icase);
        const bool has_control = std::regex_search(rendered, control);

        std::vector<std::string> args = {"ngspice", "-b", name + ".run.sp"};
        if (!has_control) {
            args.push_back("-r");
            args.push_back(name + ".raw");
        }
        std::fflush(stdout);
        std::fflush(stderr);
        const auto t0 = std::chrono::steady_clock::now();
        const int status = run_process(run, args, log_path);
        const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        std::fprintf(stderr, "rbench dev: %s at %s%s: ngspice took %.1f s (log %s)\n", deck.c_str(),
                     corner.name.c_str(), moved.c_str(), secs, log_path.c_str());
        const std::string log = is_file(log_path) ? read_file(log_path) : "";
        if (WIFEXITED(status) && WEXITSTATUS(status) == 127) throw Error("ngspice could not be started (is it on PATH?)");
        if (WIFEXITED(status) && WEXITSTATUS(status) == 126) throw Error("could not enter " + run + " or open the log");

        const std::vector<Figure> figs = figures(log);
        for (const Figure& f : figs) std::printf("%s = %s\n", f.name.c_str(), f.value.c_str());
        std::fflush(stdout);

        if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
            throw Error("ngspice failed (" +
                        (WIFEXITED(status) ? "exit " + std::to_string(WEXITSTATUS(status))
                                           : "signal " + std::to_string(WTERMSIG(status))) +
                        ")" + (log_error(log).empty() ? "" : ": " + log_error(log)));
        if (std::string bad = log_error(log); !bad.empty()) throw Error("ngspice log shows: " + bad);
        if (std::string bad = measure_error(log); !bad.empty()) throw Error("a measurement failed: " + bad);
        for (const Figure& f : figs) {
            const bool sentinel = f.name == "fail" ||
                                  (f.name.size() > 5 && f.name.compare(f.name.size() - 5, 5, "_fail") == 0);
            if (!sentinel) continue;
            char* end = nullptr;
            const double x = std::strtod(f.value.c_str(), &end);
            if (!end || *end != '\0' || !std::isfinite(x)) throw Error("figure " + f.name + " = " + f.value + " is not a number");
            if (x != 0) throw Error("the deck counts " + f.value + " failed checks (" + f.name + ")");
        }
        return 0;
    } catch (const std::exception& e) {
        std::fflush(stdout);
        std::fprintf(stderr, "rbench dev: FAILED: %s\n", e.what());
        return 1;
    }
}

}  // namespace rannoch::bench
