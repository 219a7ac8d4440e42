// The wire study's and the crossings' tables (build/bin/wirestab, tools/wires/main.cpp).
//
// Inputs, each read whole and refused on any line it can't parse:
//   - the limits file (signoff/rannoch.limits.toml): the corners and each row's figure, min, max,
//     unit, stretch, corners and about;
//   - the configuration (signoff/rannoch.toml): the leaf cells and each bench's cells and no_corners;
//   - one folder a run, as `signoff sim CONFIG BENCH --corner C [--at ...] --out FOLDER` leaves it
//     (FOLDER/spec/values.csv: "row,where,value,unit,netlist", a line for each value a run printed,
//     where = the corner and the --at changes, e.g. "tt cwl=3e-16 cwx=2e-15"), beside it FOLDER.status
//     (GNU time's `-f 'exit %x wall %e user %U sys %S'`, the run's exit status and times).
//
// A row's figure at a run is its worst value there, by the least margin to its limits, as signoff
// judges a row. Margin: the distance to the nearer limit in the row's unit, positive inside
// (value - min, max - value), and as a share of that limit's magnitude. A run whose values.csv is
// absent, or that printed no value for a row, leaves that figure missing, and the study fails.
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "rannoch/raw.hpp"  // rannoch::meas::Error

namespace rannoch::wires {

using meas::Error;

// ---- the signoff files

struct Corner {
    std::string name;
    double vdd = 0, temp = 0;
    std::map<std::string, double> params;  // rfac, cfac, cwl, cwx
};

struct Row {
    std::string name, figure, bench, quantity, unit, about;
    std::optional<double> min, max;
    bool stretch = false;
    std::vector<std::string> corners;  // empty: every corner
    bool judged() const { return min || max; }
    bool at(const std::string& corner) const;
    // "model", "schematic" and what follows "transistors" in the about's last parenthesis, or
    // "not stated in the row's about" when it names neither.
    std::string source() const;
    std::string limit_text() const;
};

struct Limits {
    std::vector<Corner> corners;
    std::vector<Row> rows;
    const Corner& corner(const std::string& name) const;  // throws when unknown
};

struct Bench {
    std::string name, no_corners;
    std::vector<std::string> cells;
};

struct Config {
    std::vector<std::string> cells;  // [library] cells
    std::vector<Bench> benches;
    const Bench* bench(const std::string& name) const;  // nullptr when unknown
};

Limits read_limits(const std::string& path);
Config read_config(const std::string& path);

// ---- one run

// A corner with some conditions changed, as signoff writes it in values.csv's where.
struct Point {
    std::string corner;
    std::map<std::string, double> changes;
    std::string text() const;  // "ss temp=-40"
};
Point parse_point(const std::string& where);  // throws on a word that is not NAME=NUMBER
bool same_point(const Point& a, const Point& b);  // equal corner, names, values within 1e-9 relative

struct Value {
    std::string row;
    Point where;
    double value = 0;
    std::string unit;
};
// FOLDER/spec/values.csv; throws when it is missing, its header is not signoff's, or a line is garbled.
std::vector<Value> read_values(const std::string& csv_path);

struct Status {
    std::string exit;  // "0", "1", "signal 9"
    double wall_s = 0, core_s = 0;
    bool ok() const { return exit == "0"; }
};
// FOLDER.status; throws when it is missing or holds a line it doesn't know.
Status read_status(const std::string& path);

struct Run {
    std::string label;  // the folder's name: BENCH-CORNER or BENCH-CROSSING
    std::string bench;
    Point point;         // what every line of its values.csv must say
    std::string folder;  // signoff's --out
    Status status;
    bool have_values = false;  // values.csv present
    std::vector<Value> values;
};
// Reads FOLDER.status (which must exist) and FOLDER/spec/values.csv when present; each value's
// where must be `point`, its unit the row's, its row one of the limits file's.
Run read_run(const std::string& folder, const std::string& label, const std::string& bench, const Point& point,
             const Limits& limits);

// ---- figures and margins

struct Margin {
    double value = 0;     // in the row's unit, positive inside the limits
    double bar = 0;       // the nearer limit
    std::optional<double> share;  // value / |bar|; none when bar is 0
};
Margin margin(const Row& row, double value);  // the row must be judged

struct Figure {
    bool have = false;
    std::string missing;  // why not, when !have
    double worst = 0, least = 0, greatest = 0;
    int count = 0;
};
// The row's figure at the run: its worst value (least margin), or its range for a row without limits.
Figure figure(const Row& row, const Run& run);

// ---- the wire study

struct WireLine {
    const Row* row = nullptr;
    std::string corner;
    Figure single, doubled;
    std::optional<Margin> m_single, m_doubled;
    std::optional<double> move;        // doubled minus single margin, in the row's unit
    std::optional<double> move_share;  // the move as a share of the single run's nearer limit
};

struct WireStudy {
    std::vector<WireLine> lines;                // in the limits file's order of rows, then corners
    std::vector<const WireLine*> worst_moves;   // every line with a move share, most negative first
    std::vector<std::pair<const Row*, std::string>> left_out;  // rows not in the study, with why
    std::vector<Run> single, doubled;
    std::vector<std::string> missing;  // figures that no run gave
    bool ok() const { return missing.empty(); }
};

// runs_single[i] and runs_doubled[i] are the same bench at the same corner.
WireStudy wire_study(const Limits& limits, const Config& config, const std::vector<std::string>& benches,
                     const std::vector<std::string>& corners, std::vector<Run> single, std::vector<Run> doubled);

// ---- the crossings

struct Crossing {
    std::string name;  // "ss-cold"
    Point point;       // "ss temp=-40"
};
// "NAME:CORNER:a=1+b=2" (the Makefile's CROSSINGS); throws on anything else.
Crossing parse_crossing(const std::string& spec);

struct CrossLine {
    const Row* row = nullptr;
    std::vector<Figure> at;  // one a crossing
    std::vector<std::optional<Margin>> margins;
};

struct CrossStudy {
    std::vector<Crossing> crossings;
    std::vector<std::string> benches;
    std::map<std::string, std::vector<std::string>> covers;  // cell -> the study's benches that list it
    std::vector<CrossLine> lines;
    std::vector<std::pair<const Row*, std::string>> left_out;
    std::vector<Run> runs;  // bench-major, crossing-minor
    std::vector<std::string> uncovered;  // leaf cells of [library] that no bench of the study lists
    std::vector<std::string> missing;
    bool ok() const { return missing.empty() && uncovered.empty(); }
};

// A leaf cell of [library] in none of the benches' cell lists is listed in uncovered, and the study
// fails.
CrossStudy cross_study(const Limits& limits, const Config& config, const std::vector<std::string>& benches,
                       const std::vector<Crossing>& crossings, std::vector<Run> runs);

// ---- the tables

struct Header {
    std::string title, made_by, runs_from, commit, date;
};
// The corners' own loads read from a whole `signoff run` of the same commit (make wires with
// WIRES_SINGLE_FROM): for each bench and corner, the lines of RUN/spec/values.csv whose row is that
// bench's and whose where is the corner alone, as the folder's spec/values.csv, and a status
// "exit 0 wall W user C sys 0" from rbench_wall_s and rbench_core_s in
// RUN/spec/BENCH/CORNER/command.log (the bench's own figures: its ngspice runs included). Throws
// when the run's values.csv or a command.log is missing or garbled, or a command.log lacks either
// figure (the bench did not end).
struct SplitRun {
    std::string label;       // BENCH-CORNER
    std::string values_csv;  // with signoff's header line
    std::string status;      // one line, read_status's form
};
std::vector<SplitRun> split_whole_run(const Limits& limits, const std::string& run_dir, const std::vector<std::string>& benches,
                                      const std::vector<std::string>& corners);

std::string wires_markdown(const WireStudy& s, const Header& h);
std::string crossings_markdown(const CrossStudy& s, const Header& h);

}  // namespace rannoch::wires
