// Measurements of the logic's bench: unknown output bits of the reset test, lock time.
#include "rannoch/logic.hpp"

#include <cmath>
#include <map>
#include <set>
#include <sstream>

namespace rannoch::meas {

const std::vector<PortWidth>& ctrl_output_ports() {
    static const std::vector<PortWidth> ports = {
        {"rdata", 8}, {"lock", 1},   {"ready", 1},  {"cal_fail", 1}, {"aen", 1},
        {"band", 4},  {"icp", 4},    {"trim", 6},   {"div_sel", 2},  {"preset", 1},
        {"cp_en", 1}, {"byp", 1},    {"oe", 1},     {"chop", 1},     {"dclk", 1}};
    return ports;
}

UnknownCount count_unknowns(const std::string& text, const std::vector<std::string>& phases,
                            const std::vector<PortWidth>& ports) {
    if (phases.empty() || ports.empty()) throw Error("count_unknowns: no phase or no port to look for");
    std::map<std::string, int> width;
    for (const PortWidth& p : ports) width[p.name] = p.width;
    std::set<std::string> phase_set(phases.begin(), phases.end());
    std::map<std::string, std::map<std::string, int>> seen;  // phase -> port -> unknown bits
    bool done = false;
    std::istringstream in(text);
    std::string line;
    int line_no = 0;
    while (std::getline(in, line)) {
        ++line_no;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::istringstream ls(line);
        std::vector<std::string> f;
        for (std::string w; ls >> w;) f.push_back(w);
        if (f.empty()) continue;
        if (f.size() == 1 && f[0] == "done") {
            if (done) throw Error("count_unknowns: 'done' printed twice (line " + std::to_string(line_no) + ")");
            done = true;
            continue;
        }
        if (!phase_set.count(f[0])) continue;  // a simulator's own line
        const std::string where = " (line " + std::to_string(line_no) + ": '" + line + "')";
        if (done) throw Error("count_unknowns: output after 'done'" + where);
        if (f.size() != 3) throw Error("count_unknowns: expected 'PHASE PORT BITS'" + where);
        auto w = width.find(f[1]);
        if (w == width.end()) throw Error("count_unknowns: unknown port '" + f[1] + "'" + where);
        if (static_cast<int>(f[2].size()) != w->second)
            throw Error("count_unknowns: port " + f[1] + " has " + std::to_string(f[2].size()) + " bits, expected " +
                        std::to_string(w->second) + where);
        int unknown = 0;
        for (char ch : f[2]) {
            if (ch == '0' || ch == '1') continue;
            if (ch == 'x' || ch == 'X' || ch == 'z' || ch == 'Z') {
                ++unknown;
                continue;
            }
            throw Error(std::string("count_unknowns: bit '") + ch + "' is not 0, 1, x or z" + where);
        }
        if (seen[f[0]].count(f[1])) throw Error("count_unknowns: port " + f[1] + " printed twice" + where);
        seen[f[0]][f[1]] = unknown;
    }
    if (!done) throw Error("count_unknowns: no 'done' line: the reset test did not finish");
    UnknownCount out;
    for (const std::string& ph : phases) {
        int n = 0;
        for (const PortWidth& p : ports) {
            auto it = seen[ph].find(p.name);
            if (it == seen[ph].end()) throw Error("count_unknowns: phase " + ph + " does not print port " + p.name);
            n += it->second;
        }
        out.by_phase.emplace_back(ph, n);
        out.total += n;
    }
    return out;
}

LockTiming lock_timing(double t0, const std::vector<FlagEvent>& flag, const Vec& t_pe, const Vec& pe, double tol) {
    if (!std::isfinite(t0) || !std::isfinite(tol) || tol <= 0) throw Error("lock_timing: bad t0 or tolerance");
    if (t_pe.empty() || t_pe.size() != pe.size())
        throw Error("lock_timing: phase-error samples missing or of unequal lengths");
    double prev = t0;
    for (const FlagEvent& e : flag) {
        if (!std::isfinite(e.t) || e.t < prev) throw Error("lock_timing: flag changes out of order or before t0");
        prev = e.t;
    }
    prev = t0;
    for (std::size_t k = 0; k < t_pe.size(); ++k) {
        if (!std::isfinite(t_pe[k]) || !std::isfinite(pe[k])) throw Error("lock_timing: a non-finite sample");
        if (t_pe[k] < prev) throw Error("lock_timing: phase-error samples out of order or before t0");
        prev = t_pe[k];
    }
    // the flag's last rise, and it must end high
    bool high = false;
    double rise = -1;
    for (const FlagEvent& e : flag) {
        if (e.high && !high) rise = e.t;
        high = e.high;
    }
    if (!high || rise < 0) throw Error("lock_timing: the lock flag is not high at the end of the run");
    // settling: the first sample after the last one outside +-tol
    std::size_t last_out = t_pe.size();
    for (std::size_t k = 0; k < t_pe.size(); ++k)
        if (std::fabs(pe[k]) > tol) last_out = k;
    double settle;
    if (last_out == t_pe.size()) settle = t_pe.front();
    else if (last_out + 1 < t_pe.size()) settle = t_pe[last_out + 1];
    else throw Error("lock_timing: the phase error is outside the tolerance at the end of the run");
    LockTiming r;
    r.flag_s = rise - t0;
    r.settle_s = settle - t0;
    r.lock_s = std::max(r.flag_s, r.settle_s);
    return r;
}

}  // namespace rannoch::meas
