// The wire study's and the crossings' tables; see wires.hpp.
#include "wires.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>
#include <sys/stat.h>

#include "rannoch/text.hpp"

namespace rannoch::wires {

namespace {

using meas::read_file;
using meas::trim;

bool is_file(const std::string& p) {
    struct stat st;
    return ::stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode);
}

std::string fmt(const char* f, double x) {
    char b[64];
    std::snprintf(b, sizeof b, f, x);
    return b;
}

bool parse_number(const std::string& s, double& x) {
    if (s.empty()) return false;
    char* end = nullptr;
    x = std::strtod(s.c_str(), &end);
    return end && *end == '\0' && std::isfinite(x);
}

// ---- the TOML the signoff files are written in: tables, arrays of tables, key = value with
// strings, numbers, booleans, arrays (over several lines) and one-line inline tables. Anything
// else is an error naming the file and line.

struct TValue {
    enum Kind { Str, Num, Bool, Array, Table } kind = Str;
    std::string s;
    double n = 0;
    bool b = false;
    std::vector<TValue> items;
    std::vector<std::pair<std::string, TValue>> fields;
};

struct TSection {
    std::string name;  // "" for the file's top
    bool array = false;
    std::vector<std::pair<std::string, TValue>> kv;
};

class TomlReader {
public:
    TomlReader(std::string path) : path_(std::move(path)), t_(read_file(path_)) {}

    std::vector<TSection> read() {
        std::vector<TSection> out(1);
        for (;;) {
            skip_blank_lines();
            if (i_ >= t_.size()) break;
            if (t_[i_] == '[') {
                TSection s;
                s.array = t_.compare(i_, 2, "[[") == 0;
                i_ += s.array ? 2 : 1;
                s.name = bare_key();
                if (s.name.empty()) fail("a table header without a name");
                if (t_.compare(i_, s.array ? 2 : 1, s.array ? "]]" : "]") != 0) fail("a table header not closed");
                i_ += s.array ? 2 : 1;
                end_of_line();
                out.push_back(std::move(s));
                continue;
            }
            std::string key = bare_key();
            if (key.empty()) fail("a line that is neither a table nor key = value");
            skip_spaces();
            if (i_ >= t_.size() || t_[i_] != '=') fail("no '=' after key " + key);
            ++i_;
            skip_spaces();
            TValue v = value(true);
            end_of_line();
            for (const auto& kv : out.back().kv)
                if (kv.first == key) fail("key " + key + " given twice");
            out.back().kv.emplace_back(key, std::move(v));
        }
        return out;
    }

private:
    std::string path_, t_;
    std::size_t i_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        int line = 1 + static_cast<int>(std::count(t_.begin(), t_.begin() + static_cast<long>(std::min(i_, t_.size())), '\n'));
        throw Error(path_ + ":" + std::to_string(line) + ": cannot read: " + what);
    }
    void skip_spaces() {
        while (i_ < t_.size() && (t_[i_] == ' ' || t_[i_] == '\t')) ++i_;
    }
    void skip_comment() {
        if (i_ < t_.size() && t_[i_] == '#')
            while (i_ < t_.size() && t_[i_] != '\n') ++i_;
    }
    void skip_blank_lines() {
        for (;;) {
            skip_spaces();
            skip_comment();
            if (i_ < t_.size() && (t_[i_] == '\n' || t_[i_] == '\r')) {
                ++i_;
                continue;
            }
            return;
        }
    }
    void end_of_line() {
        skip_spaces();
        skip_comment();
        if (i_ < t_.size() && t_[i_] == '\r') ++i_;
        if (i_ < t_.size() && t_[i_] != '\n') fail("more after the value");
    }
    std::string bare_key() {
        std::size_t a = i_;
        while (i_ < t_.size() && (std::isalnum(static_cast<unsigned char>(t_[i_])) || t_[i_] == '_' || t_[i_] == '-')) ++i_;
        return t_.substr(a, i_ - a);
    }
    TValue value(bool newlines_ok) {
        TValue v;
        if (i_ >= t_.size()) fail("a value is missing");
        char c = t_[i_];
        if (c == '"') {
            ++i_;
            while (i_ < t_.size() && t_[i_] != '"') {
                if (t_[i_] == '\n') fail("a string not closed on its line");
                if (t_[i_] == '\\') {
                    ++i_;
                    if (i_ >= t_.size() || (t_[i_] != '"' && t_[i_] != '\\')) fail("an escape other than \\\" or \\\\");
                }
                v.s += t_[i_++];
            }
            if (i_ >= t_.size()) fail("a string not closed");
            ++i_;
            v.kind = TValue::Str;
        } else if (c == '[') {
            ++i_;
            v.kind = TValue::Array;
            for (;;) {
                newlines_ok ? skip_blank_lines() : skip_spaces();
                if (i_ < t_.size() && t_[i_] == ']') {
                    ++i_;
                    break;
                }
                v.items.push_back(value(newlines_ok));
                newlines_ok ? skip_blank_lines() : skip_spaces();
                if (i_ < t_.size() && t_[i_] == ',') {
                    ++i_;
                    continue;
                }
                if (i_ < t_.size() && t_[i_] == ']') {
                    ++i_;
                    break;
                }
                fail("an array's items not separated by ','");
            }
        } else if (c == '{') {
            ++i_;
            v.kind = TValue::Table;
            skip_spaces();
            if (i_ < t_.size() && t_[i_] == '}') {
                ++i_;
                return v;
            }
            for (;;) {
                skip_spaces();
                std::string key = bare_key();
                if (key.empty()) fail("an inline table's key is missing");
                skip_spaces();
                if (i_ >= t_.size() || t_[i_] != '=') fail("no '=' in an inline table");
                ++i_;
                skip_spaces();
                v.fields.emplace_back(key, value(false));
                skip_spaces();
                if (i_ < t_.size() && t_[i_] == ',') {
                    ++i_;
                    continue;
                }
                if (i_ < t_.size() && t_[i_] == '}') {
                    ++i_;
                    break;
                }
                fail("an inline table not closed on its line");
            }
        } else if (t_.compare(i_, 4, "true") == 0 || t_.compare(i_, 5, "false") == 0) {
            v.kind = TValue::Bool;
            v.b = t_[i_] == 't';
            i_ += v.b ? 4 : 5;
        } else {
            std::size_t a = i_;
            while (i_ < t_.size() && (std::isdigit(static_cast<unsigned char>(t_[i_])) || std::string("+-.eE_").find(t_[i_]) != std::string::npos))
                ++i_;
            std::string tok = t_.substr(a, i_ - a);
            tok.erase(std::remove(tok.begin(), tok.end(), '_'), tok.end());
            if (!parse_number(tok, v.n)) fail("a value that is no string, number, boolean, array or inline table");
            v.kind = TValue::Num;
        }
        return v;
    }
};

const TValue* find(const TSection& s, const std::string& key) {
    for (const auto& kv : s.kv)
        if (kv.first == key) return &kv.second;
    return nullptr;
}

std::string str(const TValue& v, const std::string& what) {
    if (v.kind != TValue::Str) throw Error(what + " is not a string");
    return v.s;
}
double number(const TValue& v, const std::string& what) {
    if (v.kind != TValue::Num) throw Error(what + " is not a number");
    return v.n;
}
std::vector<std::string> strings(const TValue& v, const std::string& what) {
    if (v.kind == TValue::Str) return {v.s};
    if (v.kind != TValue::Array) throw Error(what + " is not a string or a list of strings");
    std::vector<std::string> out;
    for (const TValue& x : v.items) out.push_back(str(x, what));
    return out;
}

std::vector<std::string> split_csv_line(const std::string& line, const std::string& where) {
    std::vector<std::string> out(1);
    bool quoted = false;
    for (std::size_t i = 0; i < line.size(); ++i) {
        char c = line[i];
        if (quoted) {
            if (c == '"' && i + 1 < line.size() && line[i + 1] == '"') out.back() += '"', ++i;
            else if (c == '"') quoted = false;
            else out.back() += c;
        } else if (c == '"' && out.back().empty()) {
            quoted = true;
        } else if (c == ',') {
            out.emplace_back();
        } else if (c == '"') {
            throw Error(where + ": a quote inside an unquoted field");
        } else {
            out.back() += c;
        }
    }
    if (quoted) throw Error(where + ": a quoted field not closed");
    return out;
}

std::string num5(double x) { return fmt("%.5g", x); }

std::string with_unit(double x, const std::string& unit) { return num5(x) + (unit.empty() ? "" : " " + unit); }

std::string margin_text(const Margin& m, const std::string& unit) {
    std::string s = fmt("%+.4g", m.value) + (unit.empty() ? "" : " " + unit);
    s += m.share ? " (" + fmt("%+.2f", *m.share * 100) + " %)" : " (limit 0: no share)";
    return s;
}

std::string figure_text(const Figure& f, const Row& row) {
    if (!f.have) return "no value: " + f.missing;
    if (row.judged()) return with_unit(f.worst, row.unit) + (f.count > 1 ? " (worst of " + std::to_string(f.count) + ")" : "");
    if (f.count > 1) return num5(f.least) + " to " + with_unit(f.greatest, row.unit) + " (" + std::to_string(f.count) + " values)";
    return with_unit(f.least, row.unit);
}

std::string cell(std::string s) {
    std::string out;
    for (char c : s) {
        if (c == '|') out += "\\|";
        else if (c == '\n') out += ' ';
        else out += c;
    }
    return out;
}

const Run* find_run(const std::vector<Run>& runs, const std::string& label) {
    for (const Run& r : runs)
        if (r.label == label) return &r;
    return nullptr;
}

std::string runs_table(const std::vector<std::pair<std::string, const std::vector<Run>*>>& sets) {
    std::string o = "| Loads | Run | Where | Exit status | Wall (s) | Core (s, user + sys) | values.csv |\n|---|---|---|---|---|---|---|\n";
    for (const auto& [name, runs] : sets)
        for (const Run& r : *runs)
            o += "| " + name + " | " + r.label + " | " + r.point.text() + " | " + r.status.exit + " | " + fmt("%.1f", r.status.wall_s) +
                 " | " + fmt("%.1f", r.status.core_s) + " | " + (r.have_values ? r.folder + "/spec/values.csv" : "absent") + " |\n";
    return o;
}

}  // namespace

// ---- rows and corners

bool Row::at(const std::string& corner) const {
    return corners.empty() || std::find(corners.begin(), corners.end(), corner) != corners.end();
}

std::string Row::source() const {
    std::size_t open = about.rfind('(');
    std::size_t close = about.rfind(')');
    if (open != std::string::npos && close != std::string::npos && close > open) {
        const std::string in = about.substr(open + 1, close - open - 1);
        if (in.rfind("model", 0) == 0) return "model";
        if (in.rfind("transistors", 0) == 0) return "schematic";
    }
    return "not stated in the row's about";
}

std::string Row::limit_text() const {
    const std::string u = unit.empty() ? "" : " " + unit;
    if (min && max) return num5(*min) + " to " + num5(*max) + u;
    if (min) return "at least " + num5(*min) + u;
    if (max) return "at most " + num5(*max) + u;
    return "none (printed, not judged)";
}

const Corner& Limits::corner(const std::string& name) const {
    for (const Corner& c : corners)
        if (c.name == name) return c;
    throw Error("there is no corner " + name + " in the limits file");
}

const Bench* Config::bench(const std::string& name) const {
    for (const Bench& b : benches)
        if (b.name == name) return &b;
    return nullptr;
}

Limits read_limits(const std::string& path) {
    if (!is_file(path)) throw Error("no limits file " + path);
    Limits out;
    for (const TSection& s : TomlReader(path).read()) {
        const std::string what = path + " [" + s.name + "]";
        if (s.name == "corner" && s.array) {
            Corner c;
            for (const auto& [k, v] : s.kv) {
                if (k == "name") c.name = str(v, what + " name");
                else if (k == "vdd") c.vdd = number(v, what + " vdd");
                else if (k == "temp") c.temp = number(v, what + " temp");
                else if (k == "params") {
                    if (v.kind != TValue::Table) throw Error(what + " params is not a table");
                    for (const auto& [pk, pv] : v.fields) c.params[pk] = number(pv, what + " params." + pk);
                } else if (k != "process" && k != "res" && k != "cap" && k != "hbt" && k != "lib") {
                    throw Error(what + ": unknown corner key " + k);
                }
            }
            if (c.name.empty() || !find(s, "vdd") || !find(s, "temp")) throw Error(what + ": a corner lacks name, vdd or temp");
            out.corners.push_back(c);
        } else if (s.name == "spec" && s.array) {
            Row r;
            for (const auto& [k, v] : s.kv) {
                if (k == "name") r.name = str(v, what + " name");
                else if (k == "figure") r.figure = str(v, what + " figure");
                else if (k == "min") r.min = number(v, what + " min");
                else if (k == "max") r.max = number(v, what + " max");
                else if (k == "unit") r.unit = str(v, what + " unit");
                else if (k == "about") r.about = str(v, what + " about");
                else if (k == "stretch") {
                    if (v.kind != TValue::Bool) throw Error(what + " stretch is not true or false");
                    r.stretch = v.b;
                } else if (k == "corners") r.corners = strings(v, what + " corners");
                else if (k == "at" || k == "samples" || k == "statistic")
                    throw Error(what + ": row " + r.name + " has " + k + ", which these tables do not read");
                else if (k != "cell" && k != "reason" && k != "out_of_reach")
                    throw Error(what + ": unknown row key " + k);
            }
            std::size_t dot = r.figure.find('.');
            if (r.name.empty() || dot == std::string::npos || dot == 0 || dot + 1 == r.figure.size())
                throw Error(what + ": a row without a name or a figure BENCH.NAME");
            r.bench = r.figure.substr(0, dot);
            r.quantity = r.figure.substr(dot + 1);
            out.rows.push_back(r);
        }
    }
    if (out.corners.empty()) throw Error(path + ": no [[corner]]");
    if (out.rows.empty()) throw Error(path + ": no [[spec]] row");
    return out;
}

Config read_config(const std::string& path) {
    if (!is_file(path)) throw Error("no configuration " + path);
    Config out;
    for (const TSection& s : TomlReader(path).read()) {
        const std::string what = path + " [" + s.name + "]";
        if (s.name == "library" && !s.array) {
            if (const TValue* v = find(s, "cells")) out.cells = strings(*v, what + " cells");
        } else if (s.name == "bench" && s.array) {
            Bench b;
            const TValue* name = find(s, "name");
            if (!name) throw Error(what + ": a bench without a name");
            b.name = str(*name, what + " name");
            if (const TValue* v = find(s, "cell")) b.cells = strings(*v, what + " cell");
            if (const TValue* v = find(s, "no_corners")) b.no_corners = str(*v, what + " no_corners");
            out.benches.push_back(b);
        }
    }
    if (out.cells.empty()) throw Error(path + ": no [library] cells");
    if (out.benches.empty()) throw Error(path + ": no [[bench]]");
    return out;
}

// ---- runs

std::string Point::text() const {
    std::string s = corner;
    for (const auto& [k, v] : changes) s += " " + k + "=" + fmt("%g", v);
    return s;
}

Point parse_point(const std::string& where) {
    std::istringstream in(where);
    Point p;
    std::string w;
    if (!(in >> p.corner) || p.corner.find('=') != std::string::npos) throw Error("a where without a corner: '" + where + "'");
    while (in >> w) {
        std::size_t eq = w.find('=');
        double x;
        if (eq == std::string::npos || eq == 0 || !parse_number(w.substr(eq + 1), x))
            throw Error("a where with a word that is not NAME=NUMBER: '" + where + "'");
        if (!p.changes.emplace(w.substr(0, eq), x).second) throw Error("a where naming " + w.substr(0, eq) + " twice: '" + where + "'");
    }
    return p;
}

bool same_point(const Point& a, const Point& b) {
    if (a.corner != b.corner || a.changes.size() != b.changes.size()) return false;
    for (const auto& [k, v] : a.changes) {
        auto it = b.changes.find(k);
        if (it == b.changes.end() || std::fabs(it->second - v) > 1e-9 * std::max(std::fabs(v), std::fabs(it->second))) return false;
    }
    return true;
}

std::vector<Value> read_values(const std::string& csv_path) {
    if (!is_file(csv_path)) throw Error("no values.csv: " + csv_path);
    std::istringstream in(read_file(csv_path));
    std::string line;
    int n = 0;
    std::vector<Value> out;
    bool header = false;
    while (std::getline(in, line)) {
        ++n;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const std::string where = csv_path + ":" + std::to_string(n);
        if (!header) {
            if (line != "row,where,value,unit,netlist") throw Error(where + ": not signoff's header row,where,value,unit,netlist");
            header = true;
            continue;
        }
        if (line.empty()) throw Error(where + ": an empty line");
        std::vector<std::string> f = split_csv_line(line, where);
        if (f.size() != 5) throw Error(where + ": " + std::to_string(f.size()) + " fields, not 5: " + line);
        Value v;
        v.row = f[0];
        if (v.row.empty()) throw Error(where + ": no row name");
        v.where = parse_point(f[1]);
        if (!parse_number(f[2], v.value)) throw Error(where + ": the value '" + f[2] + "' is not a finite number");
        v.unit = f[3];
        if (f[4] != "configured" && f[4] != "schematic" && f[4] != "layout") throw Error(where + ": an unknown netlist '" + f[4] + "'");
        out.push_back(v);
    }
    if (!header) throw Error(csv_path + ": empty");
    return out;
}

Status read_status(const std::string& path) {
    if (!is_file(path)) throw Error("no run status " + path + " (the run was not recorded)");
    std::istringstream in(read_file(path));
    std::string line, signal;
    int found = 0;
    Status st;
    while (std::getline(in, line)) {
        line = trim(line);
        if (line.empty()) continue;
        if (line.rfind("Command exited with non-zero status ", 0) == 0) continue;  // the exit line says it too
        if (line.rfind("Command terminated by signal ", 0) == 0) {
            signal = trim(line.substr(29));
            continue;
        }
        std::istringstream w(line);
        std::string k1, k2, k3, k4, code, wall, user, sys, rest;
        if (!(w >> k1 >> code >> k2 >> wall >> k3 >> user >> k4 >> sys) || (w >> rest) || k1 != "exit" || k2 != "wall" ||
            k3 != "user" || k4 != "sys")
            throw Error(path + ": a line that is not 'exit N wall S user S sys S': " + line);
        double c, a, u, s;
        if (!parse_number(code, c) || !parse_number(wall, a) || !parse_number(user, u) || !parse_number(sys, s))
            throw Error(path + ": a number that doesn't read: " + line);
        st.exit = code;
        st.wall_s = a;
        st.core_s = u + s;
        ++found;
    }
    if (found != 1) throw Error(path + ": " + std::to_string(found) + " exit lines, not one");
    if (!signal.empty()) st.exit = "signal " + signal;
    return st;
}

Run read_run(const std::string& folder, const std::string& label, const std::string& bench, const Point& point,
             const Limits& limits) {
    Run r;
    r.label = label;
    r.bench = bench;
    r.point = point;
    r.folder = folder;
    r.status = read_status(folder + ".status");
    const std::string csv = folder + "/spec/values.csv";
    r.have_values = is_file(csv);
    if (!r.have_values) return r;
    r.values = read_values(csv);
    for (const Value& v : r.values) {
        const Row* row = nullptr;
        for (const Row& x : limits.rows)
            if (x.name == v.row) row = &x;
        if (!row) throw Error(csv + ": row " + v.row + " is not in the limits file");
        if (row->bench != bench) throw Error(csv + ": row " + v.row + " is bench " + row->bench + "'s, not " + bench + "'s");
        if (!same_point(v.where, point))
            throw Error(csv + ": row " + v.row + " was run at '" + v.where.text() + "', not at this run's '" + point.text() + "'");
        if (v.unit != row->unit) throw Error(csv + ": row " + v.row + " in '" + v.unit + "', the limits file says '" + row->unit + "'");
    }
    return r;
}

// ---- figures

Margin margin(const Row& row, double value) {
    if (!row.judged()) throw Error("row " + row.name + " has no limit, so no margin");
    Margin m;
    bool first = true;
    auto take = [&](double mv, double bar) {
        if (first || mv < m.value) m.value = mv, m.bar = bar, first = false;
    };
    if (row.min) take(value - *row.min, *row.min);
    if (row.max) take(*row.max - value, *row.max);
    if (m.bar != 0) m.share = m.value / std::fabs(m.bar);
    return m;
}

Figure figure(const Row& row, const Run& run) {
    Figure f;
    if (!run.have_values) {
        f.missing = "run " + run.label + " left no values.csv (exit status " + run.status.exit + ")";
        return f;
    }
    for (const Value& v : run.values) {
        if (v.row != row.name) continue;
        if (f.count == 0) {
            f.worst = f.least = f.greatest = v.value;
        } else {
            f.least = std::min(f.least, v.value);
            f.greatest = std::max(f.greatest, v.value);
            if (row.judged() && margin(row, v.value).value < margin(row, f.worst).value) f.worst = v.value;
        }
        ++f.count;
    }
    f.have = f.count > 0;
    if (!f.have) f.missing = "run " + run.label + " printed no value (exit status " + run.status.exit + ")";
    return f;
}

// ---- the wire study

WireStudy wire_study(const Limits& limits, const Config& config, const std::vector<std::string>& benches,
                     const std::vector<std::string>& corners, std::vector<Run> single, std::vector<Run> doubled) {
    WireStudy s;
    s.single = std::move(single);
    s.doubled = std::move(doubled);
    for (const std::string& b : benches) {
        const Bench* cb = config.bench(b);
        if (!cb) throw Error("the study's bench " + b + " is not in the configuration");
        if (!cb->no_corners.empty()) throw Error("the study's bench " + b + " has no corners");
        for (const std::string& c : corners) {
            const Corner& k = limits.corner(c);
            const std::string label = b + "-" + c;
            const Run* rs = find_run(s.single, label);
            const Run* rd = find_run(s.doubled, label);
            if (!rs || !rd) throw Error("run " + label + " is missing from the " + (rs ? "doubled" : "single") + " loads' runs");
            if (rs->bench != b || rd->bench != b) throw Error("run " + label + " is not bench " + b + "'s");
            if (!same_point(rs->point, Point{c, {}}))
                throw Error("run " + label + " with single loads is at '" + rs->point.text() + "', not at corner " + c);
            if (!k.params.count("cwl") || !k.params.count("cwx")) throw Error("corner " + c + " has no cwl or cwx");
            const Point twice{c, {{"cwl", 2 * k.params.at("cwl")}, {"cwx", 2 * k.params.at("cwx")}}};
            if (!same_point(rd->point, twice))
                throw Error("run " + label + " with doubled loads is at '" + rd->point.text() + "', not at '" + twice.text() + "'");
        }
    }
    if (s.single.size() != benches.size() * corners.size() || s.doubled.size() != s.single.size())
        throw Error("the runs given are not one a bench and corner for each load");

    for (const Row& row : limits.rows) {
        const Bench* b = config.bench(row.bench);
        if (!b) {
            s.left_out.emplace_back(&row, "no bench " + row.bench + " in the configuration");
            continue;
        }
        if (!b->no_corners.empty()) {
            s.left_out.emplace_back(&row, "bench " + row.bench + " has no corners and no wire load: " + b->no_corners);
            continue;
        }
        if (std::find(benches.begin(), benches.end(), row.bench) == benches.end()) {
            s.left_out.emplace_back(&row, "bench " + row.bench + " is not in this study's runs");
            continue;
        }
        bool any = false;
        for (const std::string& c : corners) {
            if (!row.at(c)) continue;
            any = true;
            WireLine l;
            l.row = &row;
            l.corner = c;
            const std::string label = row.bench + "-" + c;
            l.single = figure(row, *find_run(s.single, label));
            l.doubled = figure(row, *find_run(s.doubled, label));
            if (!l.single.have) s.missing.push_back(row.name + " at " + c + ", single loads: " + l.single.missing);
            if (!l.doubled.have) s.missing.push_back(row.name + " at " + c + ", doubled loads: " + l.doubled.missing);
            if (row.judged()) {
                if (l.single.have) l.m_single = margin(row, l.single.worst);
                if (l.doubled.have) l.m_doubled = margin(row, l.doubled.worst);
                if (l.m_single && l.m_doubled) {
                    l.move = l.m_doubled->value - l.m_single->value;
                    if (l.m_single->bar != 0) l.move_share = *l.move / std::fabs(l.m_single->bar);
                }
            }
            s.lines.push_back(l);
        }
        if (!any) s.left_out.emplace_back(&row, "judged at corners outside this study's");
    }
    for (const WireLine& l : s.lines)
        if (l.move_share) s.worst_moves.push_back(&l);
    std::stable_sort(s.worst_moves.begin(), s.worst_moves.end(),
                     [](const WireLine* a, const WireLine* b) { return *a->move_share < *b->move_share; });
    return s;
}

// ---- the crossings

Crossing parse_crossing(const std::string& spec) {
    std::size_t a = spec.find(':'), b = a == std::string::npos ? a : spec.find(':', a + 1);
    if (a == std::string::npos || b == std::string::npos || a == 0 || b == a + 1 || b + 1 >= spec.size())
        throw Error("a crossing is written NAME:CORNER:a=1+b=2, not '" + spec + "'");
    Crossing c;
    c.name = spec.substr(0, a);
    std::string words = spec.substr(b + 1);
    std::replace(words.begin(), words.end(), '+', ' ');
    c.point = parse_point(spec.substr(a + 1, b - a - 1) + " " + words);
    return c;
}

CrossStudy cross_study(const Limits& limits, const Config& config, const std::vector<std::string>& benches,
                       const std::vector<Crossing>& crossings, std::vector<Run> runs) {
    CrossStudy s;
    s.crossings = crossings;
    s.benches = benches;
    s.runs = std::move(runs);
    for (const std::string& b : benches) {
        const Bench* cb = config.bench(b);
        if (!cb) throw Error("the crossings' bench " + b + " is not in the configuration");
        if (!cb->no_corners.empty()) throw Error("the crossings' bench " + b + " has no corners");
        for (const std::string& cell : cb->cells) s.covers[cell].push_back(b);
        for (const Crossing& c : crossings) {
            limits.corner(c.point.corner);
            const Run* r = find_run(s.runs, b + "-" + c.name);
            if (!r) throw Error("run " + b + "-" + c.name + " is missing");
            if (r->bench != b || !same_point(r->point, c.point))
                throw Error("run " + r->label + " is at '" + r->point.text() + "', not at crossing " + c.name + "'s '" + c.point.text() + "'");
        }
    }
    if (s.runs.size() != benches.size() * crossings.size()) throw Error("the runs given are not one a bench and crossing");
    for (const std::string& cell : config.cells)
        if (!s.covers.count(cell)) s.uncovered.push_back(cell);
    for (const Row& row : limits.rows) {
        const Bench* b = config.bench(row.bench);
        if (!b) {
            s.left_out.emplace_back(&row, "no bench " + row.bench + " in the configuration");
            continue;
        }
        if (!b->no_corners.empty()) {
            s.left_out.emplace_back(&row, "bench " + row.bench + " has no corners: " + b->no_corners);
            continue;
        }
        if (std::find(benches.begin(), benches.end(), row.bench) == benches.end()) {
            s.left_out.emplace_back(&row, "bench " + row.bench + " is not among the crossings' benches");
            continue;
        }
        CrossLine l;
        l.row = &row;
        for (const Crossing& c : crossings) {
            Figure f;
            if (!row.at(c.point.corner)) {
                f.missing = "the row is judged at other corners";
            } else {
                f = figure(row, *find_run(s.runs, row.bench + "-" + c.name));
                if (!f.have) s.missing.push_back(row.name + " at " + c.name + ": " + f.missing);
            }
            l.margins.push_back(f.have && row.judged() ? std::optional<Margin>(margin(row, f.worst)) : std::nullopt);
            l.at.push_back(f);
        }
        s.lines.push_back(l);
    }
    return s;
}

// ---- the tables

std::string wires_markdown(const WireStudy& s, const Header& h) {
    std::ostringstream o;
    o << "# " << h.title << "\n\n";
    o << "Generated file: written by " << h.made_by << " at commit " << h.commit << ", " << h.date
      << ", from the runs " << h.runs_from << ". Each run's exit status and times are in the last table.\n\n";
    o << "A row's figure at a run is its worst value there (the least margin, as signoff judges a row; a bench with seeds prints "
         "one a seed). Margin: the distance to the nearer limit, positive inside, in the row's unit and as a share of that "
         "limit. Move: the margin with doubled wire loads minus that with the corner's own. \"schematic\" is the blocks' "
         "SPICE netlists with estimated wire loads, \"model\" the C++ loop model fed by block simulations made in the same "
         "run; each row's source is taken from its about in the limits file.\n\n";
    if (s.ok()) {
        o << "Every figure of the study was given by its runs.\n\n";
    } else {
        o << "**The study is incomplete: " << s.missing.size() << " figures have no value.**\n\n";
        for (const std::string& m : s.missing) o << "- " << cell(m) << "\n";
        o << "\n";
    }
    o << "## Worst moves\n\nThe five most negative moves, as a share of the limit:\n\n";
    o << "| Row | Corner | From | Move | Margin, own loads | Margin, doubled loads |\n|---|---|---|---|---|---|\n";
    for (std::size_t i = 0; i < s.worst_moves.size() && i < 5; ++i) {
        const WireLine& l = *s.worst_moves[i];
        o << "| " << l.row->name << (l.row->stretch ? " (stretch)" : "") << " | " << l.corner << " | " << l.row->source() << " | "
          << fmt("%+.4g", *l.move) << (l.row->unit.empty() ? "" : " " + l.row->unit) << " (" << fmt("%+.2f", *l.move_share * 100)
          << " % of the limit) | " << margin_text(*l.m_single, l.row->unit) << " | " << margin_text(*l.m_doubled, l.row->unit) << " |\n";
    }
    if (s.worst_moves.empty()) o << "| (no row has a move) | | | | | |\n";
    o << "\n## Rows failing with doubled loads\n\n";
    int fails = 0;
    for (const WireLine& l : s.lines) {
        if (!l.m_doubled || l.m_doubled->value >= 0) continue;
        ++fails;
        o << "- **" << l.row->name << " at " << l.corner << "**: " << figure_text(l.doubled, *l.row) << " against "
          << l.row->limit_text() << (l.m_single && l.m_single->value < 0 ? "; it fails with the corner's own loads too" : "")
          << (l.row->stretch ? " (stretch row: printed, gates nothing)" : "") << "\n";
    }
    if (!fails) o << "None" << (s.ok() ? "" : " among the figures that have a value") << ".\n";
    o << "\n## Every row\n\n";
    o << "| Row | Corner | From | Limit | Own loads | Doubled loads | Margin, own loads | Margin, doubled loads | Move | Note |\n"
         "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const WireLine& l : s.lines) {
        const Row& r = *l.row;
        std::string note;
        if (l.m_doubled && l.m_doubled->value < 0) note = "**fails with doubled loads**";
        if (l.m_single && l.m_single->value < 0) note += std::string(note.empty() ? "" : "; ") + "fails with own loads";
        if (r.stretch) note += std::string(note.empty() ? "" : "; ") + "stretch: printed, gates nothing";
        if (!r.corners.empty()) note += std::string(note.empty() ? "" : "; ") + "the row is judged at its own corners only";
        o << "| " << r.name << " | " << l.corner << " | " << r.source() << " | " << cell(r.limit_text()) << " | "
          << cell(figure_text(l.single, r)) << " | " << cell(figure_text(l.doubled, r)) << " | "
          << (l.m_single ? margin_text(*l.m_single, r.unit) : "-") << " | " << (l.m_doubled ? margin_text(*l.m_doubled, r.unit) : "-")
          << " | " << (l.move ? fmt("%+.4g", *l.move) + (r.unit.empty() ? "" : " " + r.unit) : "-") << " | " << note << " |\n";
    }
    o << "\n## Rows not in this study\n\n";
    for (const auto& [row, why] : s.left_out) o << "- " << row->name << " (" << row->figure << "): " << cell(why) << "\n";
    if (s.left_out.empty()) o << "None.\n";
    o << "\n## Runs\n\n" << runs_table({{"own", &s.single}, {"doubled", &s.doubled}});
    return o.str();
}

std::string crossings_markdown(const CrossStudy& s, const Header& h) {
    std::ostringstream o;
    o << "# " << h.title << "\n\n";
    o << "Generated file: written by " << h.made_by << " at commit " << h.commit << ", " << h.date << ", from the runs "
      << h.runs_from << ". Each run's exit status and times are in the last table.\n\n";
    o << "Crossings:";
    for (const Crossing& c : s.crossings) o << " " << c.name << " (" << c.point.text() << ")" << (&c == &s.crossings.back() ? "." : ";");
    o << " A row's figure at a crossing is its worst value there (the least margin, as signoff judges a row); \"pass\" is "
         "a figure within its limits, \"FAIL\" one outside. \"schematic\" and \"model\" as each row's about in the limits "
         "file says.\n\n";
    if (s.ok()) {
        o << "Every figure was given by its runs.\n\n";
    } else {
        o << "**Incomplete: " << s.missing.size() << " figures have no value.**\n\n";
        for (const std::string& m : s.missing) o << "- " << cell(m) << "\n";
        o << "\n";
    }
    o << "## Leaf cells and the benches that cover them\n\n| Cell | Benches |\n|---|---|\n";
    for (const auto& [c, bs] : s.covers) {
        std::string list;
        for (const std::string& b : bs) list += (list.empty() ? "" : ", ") + b;
        o << "| " << c << " | " << list << " |\n";
    }
    for (const std::string& c : s.uncovered) o << "| " << c << " | **none of this run's benches** |\n";
    if (!s.uncovered.empty()) o << "\n**" << s.uncovered.size() << " leaf cells are covered by no bench of this run: it does not stand for the crossings.**\n";
    o << "\n## Rows at the crossings\n\n| Row | From | Limit |";
    for (const Crossing& c : s.crossings) o << " " << c.name << " |";
    o << "\n|---|---|---|";
    for (std::size_t i = 0; i < s.crossings.size(); ++i) o << "---|";
    o << "\n";
    int fails = 0;
    for (const CrossLine& l : s.lines) {
        const Row& r = *l.row;
        o << "| " << r.name << (r.stretch ? " (stretch)" : "") << " | " << r.source() << " | " << cell(r.limit_text()) << " |";
        for (std::size_t i = 0; i < l.at.size(); ++i) {
            std::string t = figure_text(l.at[i], r);
            if (l.margins[i]) {
                const bool pass = l.margins[i]->value >= 0;
                if (!pass && !r.stretch) ++fails;
                t += pass ? ", pass" : ", **FAIL**";
                t += " (margin " + margin_text(*l.margins[i], r.unit) + ")";
            }
            o << " " << cell(t) << " |";
        }
        o << "\n";
    }
    o << "\n" << fails << " figures outside their limits (stretch rows not counted).\n";
    o << "\n## Rows not at the crossings\n\n";
    for (const auto& [row, why] : s.left_out) o << "- " << row->name << " (" << row->figure << "): " << cell(why) << "\n";
    if (s.left_out.empty()) o << "None.\n";
    o << "\n## Runs\n\n" << runs_table({{"corner's own", &s.runs}});
    return o.str();
}

std::vector<SplitRun> split_whole_run(const Limits& limits, const std::string& run_dir, const std::vector<std::string>& benches,
                                      const std::vector<std::string>& corners) {
    const std::string csv = run_dir + "/spec/values.csv";
    const std::vector<Value> values = read_values(csv);  // throws when missing or garbled
    std::istringstream raw(read_file(csv));
    std::vector<std::string> lines;  // the data lines as written, in the order of `values`
    std::string line;
    std::getline(raw, line);  // the header, checked by read_values
    while (std::getline(raw, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    if (lines.size() != values.size()) throw Error(csv + ": lines and values differ in count");
    std::vector<SplitRun> out;
    for (const std::string& b : benches)
        for (const std::string& c : corners) {
            SplitRun r;
            r.label = b + "-" + c;
            r.values_csv = "row,where,value,unit,netlist\n";
            for (std::size_t k = 0; k < values.size(); ++k) {
                const Row* row = nullptr;
                for (const Row& x : limits.rows)
                    if (x.name == values[k].row) row = &x;
                if (!row) throw Error(csv + ": row " + values[k].row + " is not in the limits file");
                if (row->bench == b && same_point(values[k].where, Point{c, {}})) r.values_csv += lines[k] + "\n";
            }
            const std::string log_path = run_dir + "/spec/" + b + "/" + c + "/command.log";
            if (!is_file(log_path)) throw Error("no command.log of bench " + b + " at " + c + ": " + log_path);
            std::istringstream log(read_file(log_path));
            std::optional<double> wall, core;
            while (std::getline(log, line)) {
                for (auto [name, slot] : {std::pair<const char*, std::optional<double>*>{"rbench_wall_s", &wall},
                                          std::pair<const char*, std::optional<double>*>{"rbench_core_s", &core}}) {
                    const std::string key = std::string(name) + " = ";
                    if (line.rfind(key, 0) != 0) continue;
                    double x;
                    if (!parse_number(trim(line.substr(key.size())), x) || x < 0)
                        throw Error(log_path + ": " + name + " does not read: " + line);
                    if (slot->has_value()) throw Error(log_path + ": " + name + " printed twice");
                    *slot = x;
                }
            }
            if (!wall || !core) throw Error(log_path + ": no rbench_wall_s or rbench_core_s (the bench did not end)");
            char st[160];
            std::snprintf(st, sizeof st, "exit 0 wall %.3f user %.3f sys 0\n", *wall, *core);
            r.status = st;
            out.push_back(r);
        }
    return out;
}

}  // namespace rannoch::wires
