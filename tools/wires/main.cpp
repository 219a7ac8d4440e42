// wirestab: the tables of the wire study (runs/wires.md) and the crossings (runs/crossings.md) from
// the runs that `make wires` and `make crossings` leave (tools/wires/wires.hpp says what it reads).
//
//   wirestab wires --limits FILE --config FILE --benches "B ..." --corners "C ..." --single DIR
//                  --double DIR --commit C --date D --out FILE.md
//       DIR/BENCH-CORNER is each run's signoff --out folder, DIR/BENCH-CORNER.status its status;
//       the doubled runs must say cwl and cwx twice the corner's in values.csv
//   wirestab split --limits FILE --run DIR --benches "B ..." --corners "C ..." --out DIR2
//       the corners' own loads from a whole signoff run (DIR its log folder): DIR2/BENCH-CORNER/
//       spec/values.csv, DIR2/BENCH-CORNER.status and .out, as wires reads a run (split_whole_run)
//   wirestab crossings --limits FILE --config FILE --benches "B ..." --crossings "NAME:CORNER:a=1+b=2 ..."
//                  --runs DIR --commit C --date D --out FILE.md
//       DIR/BENCH-NAME is each run's folder
//
// Exit 0 when every figure has a value (and, for the crossings, every leaf cell is in a bench's
// cells), 1 when not (the table is written, and says what is missing), 2 when an input can't be
// read or the arguments are wrong (no table is written).
#include <algorithm>
#include <filesystem>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "rannoch/text.hpp"
#include "wires.hpp"

using namespace rannoch::wires;

namespace {

std::vector<std::string> words(const std::string& s) {
    std::istringstream in(s);
    std::vector<std::string> out;
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

std::string join(const std::vector<std::string>& v) {
    std::string s;
    for (const std::string& w : v) s += (s.empty() ? "" : " ") + w;
    return s;
}

int usage() {
    std::fprintf(stderr,
                 "usage: wirestab wires --limits FILE --config FILE --benches \"B ...\" --corners \"C ...\" --single DIR "
                 "--double DIR --commit C --date D --out FILE\n"
                 "       wirestab split --limits FILE --run DIR --benches \"B ...\" --corners \"C ...\" --out DIR\n"
                 "       wirestab crossings --limits FILE --config FILE --benches \"B ...\" --crossings \"NAME:CORNER:a=1+b=2 ...\" "
                 "--runs DIR --commit C --date D --out FILE\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) return usage();
    const std::string mode = argv[1];
    std::map<std::string, std::string> opt;
    for (int i = 2; i < argc; i += 2) {
        const std::string k = argv[i];
        if (k.rfind("--", 0) != 0 || i + 1 >= argc || opt.count(k.substr(2))) return usage();
        opt[k.substr(2)] = argv[i + 1];
    }
    auto need = [&](const std::string& k) {
        auto it = opt.find(k);
        if (it == opt.end() || it->second.empty()) throw Error("--" + k + " is missing");
        return it->second;
    };
    try {
        if (mode == "split") {
            for (const auto& [k, v] : opt)
                if (k != "limits" && k != "run" && k != "benches" && k != "corners" && k != "out")
                    throw Error("unknown option --" + k);
            const Limits limits = read_limits(need("limits"));
            const std::string out = need("out"), run = need("run");
            for (const SplitRun& r : split_whole_run(limits, run, words(need("benches")), words(need("corners")))) {
                std::filesystem::create_directories(out + "/" + r.label + "/spec");
                rannoch::meas::write_file(out + "/" + r.label + "/spec/values.csv", r.values_csv);
                rannoch::meas::write_file(out + "/" + r.label + ".status", r.status);
                rannoch::meas::write_file(out + "/" + r.label + ".out",
                                          "read from the whole signoff run " + run + " (wirestab split): its values.csv lines of " +
                                              r.label + " and the bench's rbench_wall_s and rbench_core_s\n");
            }
            std::printf("wirestab: split %s into %s\n", run.c_str(), out.c_str());
            return 0;
        }
        const std::vector<std::string> want = mode == "wires"
            ? std::vector<std::string>{"limits", "config", "benches", "corners", "single", "double", "commit", "date", "out"}
            : std::vector<std::string>{"limits", "config", "benches", "crossings", "runs", "commit", "date", "out"};
        if (mode != "wires" && mode != "crossings") return usage();
        for (const auto& [k, v] : opt)
            if (std::find(want.begin(), want.end(), k) == want.end()) throw Error("unknown option --" + k);
        const Limits limits = read_limits(need("limits"));
        const Config config = read_config(need("config"));
        const std::vector<std::string> benches = words(need("benches"));
        Header h;
        h.commit = need("commit");
        h.date = need("date");
        bool ok = false;
        std::string text;
        if (mode == "wires") {
            const std::vector<std::string> corners = words(need("corners"));
            const std::string sdir = need("single"), ddir = need("double");
            std::vector<Run> single, doubled;
            for (const std::string& b : benches)
                for (const std::string& c : corners) {
                    const Corner& k = limits.corner(c);
                    if (!k.params.count("cwl") || !k.params.count("cwx")) throw Error("corner " + c + " has no cwl or cwx");
                    single.push_back(read_run(sdir + "/" + b + "-" + c, b + "-" + c, b, Point{c, {}}, limits));
                    doubled.push_back(read_run(ddir + "/" + b + "-" + c, b + "-" + c, b,
                                               Point{c, {{"cwl", 2 * k.params.at("cwl")}, {"cwx", 2 * k.params.at("cwx")}}}, limits));
                }
            const WireStudy s = wire_study(limits, config, benches, corners, std::move(single), std::move(doubled));
            h.title = "Wire study: every bench with the corners' own and doubled wire loads";
            h.made_by = "build/bin/wirestab wires (tools/wires/), run by make wires (Makefile)";
            h.runs_from = sdir + "/BENCH-CORNER (signoff sim " + need("config") + " BENCH --corner CORNER) and " + ddir +
                          "/BENCH-CORNER (the same with cwl and cwx doubled by --at), benches " + join(benches) + ", corners " +
                          join(corners);
            text = wires_markdown(s, h);
            ok = s.ok();
            for (const std::string& m : s.missing) std::fprintf(stderr, "wirestab: no value: %s\n", m.c_str());
        } else {
            std::vector<Crossing> crossings;
            for (const std::string& w : words(need("crossings"))) crossings.push_back(parse_crossing(w));
            const std::string dir = need("runs");
            std::vector<Run> runs;
            for (const std::string& b : benches)
                for (const Crossing& c : crossings)
                    runs.push_back(read_run(dir + "/" + b + "-" + c.name, b + "-" + c.name, b, c.point, limits));
            const CrossStudy s = cross_study(limits, config, benches, crossings, std::move(runs));
            h.title = "Crossings: each block's shortest bench at the crossings of the ranges";
            h.made_by = "build/bin/wirestab crossings (tools/wires/), run by make crossings (Makefile)";
            h.runs_from = dir + "/BENCH-CROSSING (signoff sim " + need("config") + " BENCH --corner CORNER --at ...), benches " +
                          join(benches);
            text = crossings_markdown(s, h);
            ok = s.ok();
            for (const std::string& c : s.uncovered) std::fprintf(stderr, "wirestab: no bench of this run covers cell %s\n", c.c_str());
            for (const std::string& m : s.missing) std::fprintf(stderr, "wirestab: no value: %s\n", m.c_str());
        }
        rannoch::meas::write_file(need("out"), text);
        std::printf("wirestab: %s%s\n", need("out").c_str(), ok ? "" : " (incomplete: figures without a value)");
        return ok ? 0 : 1;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "wirestab: %s\n", e.what());
        return 2;
    }
}
