// Reader for the project's SPICE netlists, the junction rule and the transistor flattener
// (rannoch/netlist.hpp).
#include "rannoch/netlist.hpp"
#include "rannoch/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace rannoch::meas {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string folder_of(const std::string& p) {
    std::size_t s = p.rfind('/');
    return s == std::string::npos ? "." : p.substr(0, s);
}

// Drops an inline comment ($ outside braces) and trailing blanks.
std::string strip_inline(const std::string& s) {
    int depth = 0;
    for (std::size_t k = 0; k < s.size(); ++k) {
        if (s[k] == '{') ++depth;
        if (s[k] == '}') --depth;
        if (s[k] == '$' && depth == 0) return s.substr(0, k);
    }
    return s;
}

// Splits on blanks, keeping brace groups whole and "name = value" as one "name=value" token.
std::vector<std::string> tokens(const std::string& s) {
    std::vector<std::string> out;
    std::string cur;
    int depth = 0;
    for (char c : s) {
        if (c == '{') ++depth;
        if (c == '}') --depth;
        if (depth == 0 && (c == ' ' || c == '\t' || c == '\r')) {
            if (!cur.empty()) out.push_back(cur), cur.clear();
        } else {
            cur += c;
        }
    }
    if (!cur.empty()) out.push_back(cur);
    // glue "a = b", "a= b", "a =b"
    std::vector<std::string> glued;
    for (std::size_t k = 0; k < out.size(); ++k) {
        if (out[k] == "=" && !glued.empty() && k + 1 < out.size()) {
            ++k;
            glued.back() += "=" + out[k];
        } else if (!out[k].empty() && out[k].back() == '=' && k + 1 < out.size() && out[k].size() > 1) {
            glued.push_back(out[k] + out[k + 1]);
            ++k;
        } else if (!out[k].empty() && out[k][0] == '=' && !glued.empty() && out[k].size() > 1) {
            glued.back() += out[k];
        } else {
            glued.push_back(out[k]);
        }
    }
    return glued;
}

bool is_param(const std::string& tok) {
    std::size_t eq = tok.find('=');
    return eq != std::string::npos && eq > 0 && tok[0] != '{';
}

struct Logical {
    std::string text;  // joined, comments dropped
    int line;          // first physical line
    int last;          // last physical line
};

std::vector<Logical> logical_lines(const std::string& text) {
    std::vector<Logical> out;
    std::istringstream in(text);
    std::string raw;
    int n = 0;
    bool in_control = false;
    while (std::getline(in, raw)) {
        ++n;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        std::string t = raw;
        std::size_t first = t.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        t = t.substr(first);
        if (t[0] == '*') continue;
        std::string lt = lower(t);
        if (lt.rfind(".control", 0) == 0) { in_control = true; continue; }
        if (lt.rfind(".endc", 0) == 0) { in_control = false; continue; }
        if (in_control) continue;
        t = strip_inline(t);
        if (t.find_first_not_of(" \t") == std::string::npos) continue;
        if (t[0] == '+') {
            if (out.empty()) throw Error("netlist: continuation line with nothing before it at line " + std::to_string(n));
            out.back().text += " " + t.substr(1);
            out.back().last = n;
            continue;
        }
        out.push_back(Logical{t, n, n});
    }
    return out;
}

// The kit's transistor models: nmos_lvt, pmos_slvt, ...
bool is_mos_model(const std::string& model) { return model.rfind("nmos", 0) == 0 || model.rfind("pmos", 0) == 0; }

Element parse_element(const Logical& l, const std::string& file) {
    std::vector<std::string> tok = tokens(l.text);
    Element e;
    e.name = tok[0];
    e.line = l.line;
    e.file = file;
    const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(e.name[0])));
    std::vector<std::string> pos;
    for (std::size_t k = 1; k < tok.size(); ++k) {
        if (is_param(tok[k])) {
            std::size_t eq = tok[k].find('=');
            e.params.emplace_back(lower(tok[k].substr(0, eq)), tok[k].substr(eq + 1));
        } else {
            if (!e.params.empty())
                throw Error("netlist: " + file + ":" + std::to_string(l.line) + ": a node after a parameter");
            pos.push_back(tok[k]);
        }
    }
    if (kind == 'n') {
        // a transistor (a kit model nmos_* or pmos_*) has d g s b and its model; any other N line is
        // an OSDI device of a bench (nodes, then its model), which holds no transistor
        if (pos.size() >= 2 && !is_mos_model(lower(pos.back()))) {
            e.nodes.assign(pos.begin(), pos.end() - 1);
            e.model = lower(pos.back());
        } else {
            if (pos.size() != 5)
                throw Error("netlist: " + file + ":" + std::to_string(l.line) + ": a transistor needs d g s b and a model");
            e.nodes.assign(pos.begin(), pos.begin() + 4);
            e.model = lower(pos[4]);
        }
    } else if (kind == 'x') {
        if (pos.size() < 2) throw Error("netlist: " + file + ":" + std::to_string(l.line) + ": an instance needs nodes and a subcircuit");
        e.nodes.assign(pos.begin(), pos.end() - 1);
        e.model = lower(pos.back());
    } else {
        // two-terminal and others: every positional token but the value(s); keep the first two as nodes
        // (R, C, L, V, I, D, B); E/F/G/H keep four (controlling nodes are connections too)
        std::size_t nn = (kind == 'e' || kind == 'g') ? 4 : 2;
        if (kind == 'a') nn = pos.size();  // XSPICE: every token may be a node or a vector; treat all as nodes
        for (std::size_t k = 0; k < std::min(nn, pos.size()); ++k) e.nodes.push_back(pos[k]);
        if (pos.size() > nn) e.model = pos[nn];
    }
    for (std::string& n : e.nodes) n = lower(n);
    return e;
}

// ---- expressions ------------------------------------------------------------------------------

struct Expr {
    const std::string& s;
    std::size_t i = 0;
    const std::map<std::string, double>& scope;
    const std::map<std::string, double>& globals;

    void ws() {
        while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
    }
    [[noreturn]] void fail(const std::string& why) const {
        throw Error("netlist: expression '" + s + "': " + why);
    }
    double primary() {
        ws();
        if (i >= s.size()) fail("ends too early");
        if (s[i] == '(') {
            ++i;
            double v = sum();
            ws();
            if (i >= s.size() || s[i] != ')') fail("missing )");
            ++i;
            return v;
        }
        if (s[i] == '-') { ++i; return -primary(); }
        if (s[i] == '+') { ++i; return primary(); }
        if (std::isdigit(static_cast<unsigned char>(s[i])) || s[i] == '.') {
            std::size_t j = i;
            while (j < s.size() && (std::isalnum(static_cast<unsigned char>(s[j])) || s[j] == '.' ||
                                    ((s[j] == '-' || s[j] == '+') && j > i && (s[j - 1] == 'e' || s[j - 1] == 'E') &&
                                     std::isdigit(static_cast<unsigned char>(s[j - 2 >= i ? j - 2 : i])))))
                ++j;
            double v = spice_number(s.substr(i, j - i));
            i = j;
            return v;
        }
        if (std::isalpha(static_cast<unsigned char>(s[i])) || s[i] == '_') {
            std::size_t j = i;
            while (j < s.size() && (std::isalnum(static_cast<unsigned char>(s[j])) || s[j] == '_')) ++j;
            std::string name = lower(s.substr(i, j - i));
            i = j;
            ws();
            if (i < s.size() && s[i] == '(') fail("function " + name + "() is not known here");
            auto it = scope.find(name);
            if (it != scope.end()) return it->second;
            it = globals.find(name);
            if (it != globals.end()) return it->second;
            fail("unknown name " + name);
        }
        fail(std::string("unexpected '") + s[i] + "'");
    }
    double product() {
        double v = primary();
        for (;;) {
            ws();
            if (i < s.size() && (s[i] == '*' || s[i] == '/')) {
                char op = s[i++];
                double r = primary();
                v = op == '*' ? v * r : v / r;
            } else {
                return v;
            }
        }
    }
    double sum() {
        double v = product();
        for (;;) {
            ws();
            if (i < s.size() && (s[i] == '+' || s[i] == '-')) {
                char op = s[i++];
                double r = product();
                v = op == '+' ? v + r : v - r;
            } else {
                return v;
            }
        }
    }
};

}  // namespace

double spice_number(const std::string& text) {
    std::string t = lower(text);
    if (t.empty()) throw Error("netlist: empty number");
    char* end = nullptr;
    double v = std::strtod(t.c_str(), &end);
    if (end == t.c_str()) throw Error("netlist: '" + text + "' is not a number");
    std::string suf(end);
    double mult = 1;
    if (suf.rfind("meg", 0) == 0) mult = 1e6, suf = suf.substr(3);
    else if (!suf.empty()) {
        switch (suf[0]) {
            case 'f': mult = 1e-15; break;
            case 'p': mult = 1e-12; break;
            case 'n': mult = 1e-9; break;
            case 'u': mult = 1e-6; break;
            case 'm': mult = 1e-3; break;
            case 'k': mult = 1e3; break;
            case 'g': mult = 1e9; break;
            case 't': mult = 1e12; break;
            default: mult = 0;
        }
        if (mult == 0) throw Error("netlist: '" + text + "' has an unknown suffix");
        suf = suf.substr(1);
    }
    for (char c : suf)
        if (!std::isalpha(static_cast<unsigned char>(c))) throw Error("netlist: '" + text + "' is not a number");
    if (!std::isfinite(v)) throw Error("netlist: '" + text + "' is not finite");
    return v * mult;
}

double eval_value(const std::string& value, const std::map<std::string, double>& scope,
                  const std::map<std::string, double>& globals) {
    std::string v = value;
    if (!v.empty() && v.front() == '{') {
        if (v.back() != '}') throw Error("netlist: unbalanced braces in '" + value + "'");
        v = v.substr(1, v.size() - 2);
    } else if (!v.empty() && v.front() == '\'') {
        if (v.back() != '\'') throw Error("netlist: unbalanced quotes in '" + value + "'");
        v = v.substr(1, v.size() - 2);
    }
    Expr e{v, 0, scope, globals};
    double r = e.sum();
    e.ws();
    if (e.i != v.size()) e.fail("trailing text");
    if (!std::isfinite(r)) e.fail("not finite");
    return r;
}

void parse_netlist_text(Netlist& into, const std::string& text, const std::string& origin, bool follow_includes) {
    Subckt* cur = nullptr;
    Subckt building;
    for (const Logical& l : logical_lines(text)) {
        std::string lt = lower(l.text);
        if (lt[0] == '.') {
            std::vector<std::string> tok = tokens(l.text);
            const std::string cmd = lower(tok[0]);
            if (cmd == ".subckt") {
                if (cur) throw Error("netlist: " + origin + ":" + std::to_string(l.line) + ": nested .subckt");
                if (tok.size() < 2) throw Error("netlist: " + origin + ":" + std::to_string(l.line) + ": .subckt without a name");
                building = Subckt{};
                building.name = lower(tok[1]);
                building.file = origin;
                building.line = l.line;
                for (std::size_t k = 2; k < tok.size(); ++k) {
                    if (is_param(tok[k])) {
                        std::size_t eq = tok[k].find('=');
                        building.defaults[lower(tok[k].substr(0, eq))] = tok[k].substr(eq + 1);
                    } else if (lower(tok[k]) != "params:") {
                        building.ports.push_back(lower(tok[k]));
                    }
                }
                cur = &building;
            } else if (cmd == ".ends") {
                if (!cur) throw Error("netlist: " + origin + ":" + std::to_string(l.line) + ": .ends without .subckt");
                if (into.subckts.count(building.name))
                    throw Error("netlist: subcircuit " + building.name + " defined twice (" + into.subckts[building.name].file +
                                " and " + origin + ")");
                into.subckts[building.name] = building;
                cur = nullptr;
            } else if (cmd == ".param" && !cur) {
                for (std::size_t k = 1; k < tok.size(); ++k) {
                    if (!is_param(tok[k])) continue;
                    std::size_t eq = tok[k].find('=');
                    into.params[lower(tok[k].substr(0, eq))] = tok[k].substr(eq + 1);
                }
            } else if ((cmd == ".include" || cmd == ".inc") && follow_includes && tok.size() >= 2) {
                std::string p = tok[1];
                if (p.size() >= 2 && (p.front() == '"' || p.front() == '\'')) p = p.substr(1, p.size() - 2);
                if (p.find("/models/") != std::string::npos) continue;
                if (p[0] != '/') p = folder_of(origin) + "/" + p;
                parse_netlist_text(into, read_file(p), p, true);
            }
            continue;
        }
        Element e = parse_element(l, origin);
        if (cur) cur->elements.push_back(e);
        else into.top.push_back(e);
    }
    if (cur) throw Error("netlist: " + origin + ": .subckt " + building.name + " has no .ends");
}

Netlist parse_netlist_files(const std::vector<std::string>& paths, bool follow_includes) {
    Netlist net;
    for (const std::string& p : paths) parse_netlist_text(net, read_file(p), p, follow_includes);
    return net;
}

// ---- junction rule -----------------------------------------------------------------------------

namespace {

double param_or(const Element& e, const std::string& name, double fallback, const std::map<std::string, double>& scope,
                const std::map<std::string, double>& globals) {
    for (const auto& [k, v] : e.params)
        if (k == name) return eval_value(v, scope, globals);
    return fallback;
}

bool is_cap(const Element& e) { return std::tolower(static_cast<unsigned char>(e.name[0])) == 'c'; }
bool is_fet(const Element& e) {
    return std::tolower(static_cast<unsigned char>(e.name[0])) == 'n' && is_mos_model(e.model);
}

// Junctions of one scope's transistors (ports: the scope's ports; none at top level).
void rule_scope(const std::vector<Element>& elems, const std::vector<std::string>& ports,
                const std::map<std::string, double>& scope, const std::map<std::string, double>& globals,
                std::map<std::string, Junctions>& out) {
    std::map<std::string, int> sd, other;
    std::map<std::string, std::set<std::string>> sd_dev;
    for (const std::string& p : ports) other[p] += 1;
    for (const std::string g : {"0", "vdd", "vss", "gnd"}) other[g] += 1;
    for (const Element& e : elems) {
        if (is_fet(e)) {
            sd[e.nodes[0]] += 1;
            sd[e.nodes[2]] += 1;
            sd_dev[e.nodes[0]].insert(e.name);
            sd_dev[e.nodes[2]].insert(e.name);
            other[e.nodes[1]] += 1;  // a gate needs a contact of its own node
        } else if (is_cap(e)) {
            continue;
        } else {
            for (const std::string& n : e.nodes) other[n] += 1;
        }
    }
    auto shared = [&](const std::string& n) {
        return sd[n] == 2 && other[n] == 0 && sd_dev[n].size() == 2;
    };
    for (const Element& e : elems) {
        if (!is_fet(e)) continue;
        const double fins = param_or(e, "nfin", 1, scope, globals) * param_or(e, "nf", 1, scope, globals);
        const double w = fins * kFinPitch;
        auto one = [&](const std::string& n, double& a, double& p) {
            if (shared(n)) {
                a = w * kDiffLength / 2;
                p = kDiffLength;
            } else {
                a = w * kDiffLength;
                p = w + 2 * kDiffLength;
            }
        };
        Junctions j{};
        one(e.nodes[2], j.asej, j.psej);
        one(e.nodes[0], j.adej, j.pdej);
        out[e.file + ":" + std::to_string(e.line)] = j;
    }
}

std::string g4(double x) {
    char b[32];
    std::snprintf(b, sizeof b, "%.4g", x);
    return b;
}

}  // namespace

std::string junction_text(const Junctions& j) {
    return "asej=" + g4(j.asej) + " adej=" + g4(j.adej) + " psej=" + g4(j.psej) + " pdej=" + g4(j.pdej);
}

std::map<std::string, Junctions> junction_rule(const Netlist& net) {
    std::map<std::string, double> globals;
    for (const auto& [k, v] : net.params) {
        try {
            globals[k] = eval_value(v, globals);
        } catch (const Error&) {
            // a top-level .param that is not a plain number is not needed by the rule
        }
    }
    std::map<std::string, Junctions> out;
    for (const auto& [name, s] : net.subckts) {
        std::map<std::string, double> scope;
        for (const auto& [k, v] : s.defaults) {
            try {
                scope[k] = eval_value(v, scope, globals);
            } catch (const Error&) {
            }
        }
        rule_scope(s.elements, s.ports, scope, globals, out);
    }
    rule_scope(net.top, {}, {}, globals, out);
    return out;
}

namespace {

bool is_jparam(const std::string& tok) {
    std::string t = lower(tok.substr(0, tok.find('=')));
    return t == "asej" || t == "adej" || t == "psej" || t == "pdej";
}

// The physical lines of text, and for each transistor's first line its rule text.
struct RuleEdit {
    std::vector<std::string> lines;
    std::map<int, std::string> want;  // 1-based physical line -> rule text
    std::set<int> continued;          // transistor lines continued with +
};

RuleEdit rule_edit(const std::string& text, const std::string& origin) {
    RuleEdit r;
    {
        std::istringstream in(text);
        std::string l;
        while (std::getline(in, l)) r.lines.push_back(l);
    }
    Netlist net;
    parse_netlist_text(net, text, origin, false);
    std::map<std::string, Junctions> rule = junction_rule(net);
    const std::string prefix = origin + ":";
    for (const Logical& l : logical_lines(text)) {
        if (std::tolower(static_cast<unsigned char>(l.text[0])) != 'n') continue;
        auto it = rule.find(prefix + std::to_string(l.line));
        if (it == rule.end()) continue;
        r.want[l.line] = junction_text(it->second);
        if (l.last != l.line) r.continued.insert(l.line);
    }
    return r;
}

}  // namespace

std::string apply_junction_rule(const std::string& text, const std::string& origin) {
    RuleEdit r = rule_edit(text, origin);
    if (!r.continued.empty())
        throw Error("junction rule: " + origin + ":" + std::to_string(*r.continued.begin()) +
                    ": a transistor line continued with + (write it on one line)");
    for (const auto& [line, want] : r.want) {
        std::string& s = r.lines[line - 1];
        // split off the inline comment
        int depth = 0;
        std::size_t cpos = std::string::npos;
        for (std::size_t k = 0; k < s.size(); ++k) {
            if (s[k] == '{') ++depth;
            if (s[k] == '}') --depth;
            if (s[k] == '$' && depth == 0) { cpos = k; break; }
        }
        std::string body = cpos == std::string::npos ? s : s.substr(0, cpos);
        std::string comment = cpos == std::string::npos ? "" : s.substr(cpos);
        std::vector<std::string> tok = tokens(body);
        std::string out;
        for (const std::string& t : tok)
            if (!is_jparam(t)) out += (out.empty() ? "" : " ") + t;
        out += " " + want;
        if (!comment.empty()) out += "   " + comment;
        s = out;
    }
    std::string joined;
    for (const std::string& l : r.lines) joined += l + "\n";
    return joined;
}

std::vector<std::string> check_junction_rule(const std::string& text, const std::string& origin) {
    RuleEdit r = rule_edit(text, origin);
    std::vector<std::string> bad;
    for (int line : r.continued) bad.push_back(origin + ":" + std::to_string(line) + ": transistor line continued with +");
    for (const auto& [line, want] : r.want) {
        std::string body = strip_inline(r.lines[line - 1]);
        std::vector<std::string> have;
        for (const std::string& t : tokens(body))
            if (is_jparam(t)) have.push_back(lower(t));
        std::vector<std::string> exp;
        for (const std::string& t : tokens(want)) exp.push_back(t);
        if (have != exp) bad.push_back(origin + ":" + std::to_string(line) + ": expected " + want);
    }
    return bad;
}

// ---- flattening --------------------------------------------------------------------------------

namespace {

void flatten_into(const Netlist& net, const std::vector<Element>& elems, const std::map<std::string, double>& scope,
                  const std::map<std::string, double>& globals, const std::string& path, double mult,
                  std::vector<FlatDevice>& out, int depth) {
    if (depth > 32) throw Error("netlist: subcircuits nested deeper than 32 (a loop?)");
    for (const Element& e : elems) {
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(e.name[0])));
        if (is_fet(e)) {
            FlatDevice d;
            d.path = path.empty() ? lower(e.name) : "n." + path + "." + lower(e.name);
            d.nfin = param_or(e, "nfin", 1, scope, globals);
            d.nf = param_or(e, "nf", 1, scope, globals);
            d.m = param_or(e, "m", 1, scope, globals) * mult;
            if (!(d.nfin > 0 && d.nf > 0 && d.m > 0))
                throw Error("netlist: " + e.file + ":" + std::to_string(e.line) + ": nfin, nf and m must be positive");
            out.push_back(d);
        } else if (kind == 'x') {
            auto it = net.subckts.find(e.model);
            if (it == net.subckts.end())
                throw Error("netlist: " + e.file + ":" + std::to_string(e.line) + ": unknown subcircuit " + e.model);
            const Subckt& s = it->second;
            if (e.nodes.size() != s.ports.size())
                throw Error("netlist: " + e.file + ":" + std::to_string(e.line) + ": " + std::to_string(e.nodes.size()) +
                            " nodes for " + s.name + "'s " + std::to_string(s.ports.size()) + " ports");
            std::map<std::string, double> inner;
            for (const auto& [k, v] : s.defaults) inner[k] = eval_value(v, inner, globals);
            for (const auto& [k, v] : e.params) {
                if (k == "m")
                    throw Error("netlist: " + e.file + ":" + std::to_string(e.line) +
                                ": m= on an instance of a subcircuit (repeat the instance instead)");
                inner[k] = eval_value(v, scope, globals);
            }
            const std::string p = path.empty() ? lower(e.name) : path + "." + lower(e.name);
            flatten_into(net, s.elements, inner, globals, p, mult, out, depth + 1);
        }
    }
}

}  // namespace

std::vector<FlatDevice> flatten_transistors(const Netlist& net, const std::map<std::string, double>& globals_in) {
    std::map<std::string, double> globals = globals_in;
    for (const auto& [k, v] : net.params) {
        if (globals.count(k)) continue;
        try {
            globals[k] = eval_value(v, globals);
        } catch (const Error&) {
        }
    }
    std::vector<FlatDevice> out;
    flatten_into(net, net.top, {}, globals, "", 1, out, 0);
    return out;
}

}  // namespace rannoch::meas
