// The text form of the loop model's corner parameters (rannoch/params.hpp): write_params,
// read_params, read_params_file.
//
// One "key = value" line each; '#' starts a comment; blank lines are skipped. Numbers are written
// with up to 17 significant digits (the fewest of 15, 16, 17 that read back exactly), so that a file
// read back gives the same doubles. The reader is strict: every key
// below must appear exactly once and no other; a number that does not parse whole, or is NaN or
// infinite, throws; grids must be strictly increasing; every table has the length of its grid.
#include "rannoch/params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "rannoch/raw.hpp"

namespace rannoch::model {

using meas::Error;

namespace {

// The shortest of %.15g, %.16g, %.17g that reads back as the same double.
std::string num(double x) {
    char b[40];
    for (int digits = 15; digits <= 17; ++digits) {
        std::snprintf(b, sizeof b, "%.*g", digits, x);
        if (std::strtod(b, nullptr) == x) break;
    }
    return b;
}

std::string nums(const std::vector<double>& v) {
    std::string s;
    for (std::size_t i = 0; i < v.size(); ++i) {
        if (i) s += ' ';
        s += num(v[i]);
    }
    return s;
}

std::string trim(const std::string& s) {
    const char* ws = " \t\r";
    std::size_t a = s.find_first_not_of(ws);
    if (a == std::string::npos) return "";
    std::size_t b = s.find_last_not_of(ws);
    return s.substr(a, b - a + 1);
}

// The parsed lines: key -> (value text, line number).
struct Entries {
    std::string origin;
    std::map<std::string, std::pair<std::string, int>> kv;
    std::set<std::string> used;

    [[noreturn]] void fail(const std::string& key, const std::string& why) const {
        auto it = kv.find(key);
        std::string where = origin;
        if (it != kv.end()) where += ":" + std::to_string(it->second.second);
        throw Error(where + ": " + key + ": " + why);
    }

    const std::string& text(const std::string& key) {
        auto it = kv.find(key);
        if (it == kv.end()) throw Error(origin + ": missing key '" + key + "'");
        used.insert(key);
        return it->second.first;
    }

    std::vector<double> numbers(const std::string& key) {
        const std::string& t = text(key);
        std::vector<double> out;
        std::istringstream in(t);
        std::string tok;
        while (in >> tok) {
            errno = 0;
            char* end = nullptr;
            const double x = std::strtod(tok.c_str(), &end);
            if (end == tok.c_str() || *end != '\0') fail(key, "'" + tok + "' is not a number");
            if (!std::isfinite(x) || errno == ERANGE) fail(key, "'" + tok + "' is not a finite number");
            out.push_back(x);
        }
        if (out.empty()) fail(key, "no value");
        return out;
    }

    double number(const std::string& key) {
        std::vector<double> v = numbers(key);
        if (v.size() != 1) fail(key, "expected one number, got " + std::to_string(v.size()));
        return v[0];
    }

    // A grid: at least min_n points, strictly increasing.
    std::vector<double> grid(const std::string& key, std::size_t min_n) {
        std::vector<double> v = numbers(key);
        if (v.size() < min_n) fail(key, "a grid needs at least " + std::to_string(min_n) + " points, got " + std::to_string(v.size()));
        for (std::size_t i = 1; i < v.size(); ++i)
            if (!(v[i] > v[i - 1])) fail(key, "grid not strictly increasing at point " + std::to_string(i));
        return v;
    }

    // A table on a grid of n points.
    std::vector<double> table(const std::string& key, std::size_t n) {
        std::vector<double> v = numbers(key);
        if (v.size() != n)
            fail(key, "table of " + std::to_string(v.size()) + " values on a grid of " + std::to_string(n) + " (short or long table)");
        return v;
    }
};

void require(bool ok, Entries& e, const std::string& key, const std::string& why) {
    if (!ok) e.fail(key, why);
}

}  // namespace

std::string write_params(const CornerParams& p) {
    if (p.corner.empty() || p.corner.find_first_of(" \t\r\n#") != std::string::npos)
        throw Error("write_params: corner name '" + p.corner + "' is empty or holds a blank or '#'");
    if (p.origin.find_first_of("\r\n") != std::string::npos) throw Error("write_params: origin holds a line break");
    std::ostringstream o;
    o << "# rannoch-clock loop model parameters at one corner (rannoch/params.hpp: SI units; tables on\n"
         "# increasing grids, read by linear interpolation, never extrapolated).\n";
    o << "corner = " << p.corner << "\n";
    o << "origin = " << p.origin << "\n";
    o << "vdd = " << num(p.vdd) << "\n";
    o << "temp_c = " << num(p.temp_c) << "\n";
    o << "f_ref_hz = " << num(p.f_ref_hz) << "\n";
    o << "# oscillator: f(band, vctrl) in Hz, band 0 fastest\n";
    o << "vco.vctrl = " << nums(p.vco.vctrl) << "\n";
    for (int b = 0; b < 16; ++b) o << "vco.f_hz." << b << " = " << nums(p.vco.f_hz[b]) << "\n";
    o << "vco_bias.rel_step = " << num(p.vco_bias.rel_step) << "\n";
    o << "vco_bias.tau_s = " << num(p.vco_bias.tau_s) << "\n";
    o << "# pump: currents into vctrl per code 1..15 (up sources, dn sinks), A\n";
    o << "pump.vctrl = " << nums(p.pump.vctrl) << "\n";
    for (int c = 1; c < 16; ++c) o << "pump.i_up." << c << " = " << nums(p.pump.i_up[c]) << "\n";
    for (int c = 1; c < 16; ++c) o << "pump.i_dn." << c << " = " << nums(p.pump.i_dn[c]) << "\n";
    o << "pump.leak_a = " << num(p.pump.leak_a) << "\n";
    if (!p.pump.measured_codes.empty()) {
        o << "# the codes measured; the others are the sums of their legs' (1, 2, 4, 8) currents\n";
        o << "pump.measured_codes =";
        for (int c : p.pump.measured_codes) o << " " << c;
        o << "\n";
    }
    o << "# pfd: up and dn on-times against the phase error (fb lagging positive), s\n";
    o << "pfd.phi_s = " << nums(p.pfd.phi_s) << "\n";
    o << "pfd.t_up_s = " << nums(p.pfd.t_up_s) << "\n";
    o << "pfd.t_dn_s = " << nums(p.pfd.t_dn_s) << "\n";
    o << "filter.r_ohm = " << num(p.filter.r_ohm) << "\n";
    o << "filter.c1_f = " << num(p.filter.c1_f) << "\n";
    o << "filter.c2_f = " << num(p.filter.c2_f) << "\n";
    o << "delays.refbuf_s = " << num(p.delays.refbuf_s) << "\n";
    o << "delays.div_s = " << num(p.delays.div_s) << "\n";
    o << "bias.t_settle_s = " << num(p.bias.t_settle_s) << "\n";
    o << "bias.vmid_v = " << num(p.bias.vmid_v) << "\n";
    o << "bias.vlo_v = " << num(p.bias.vlo_v) << "\n";
    o << "bias.vhi_v = " << num(p.bias.vhi_v) << "\n";
    o << "bias.t_preset_s = " << num(p.bias.t_preset_s) << "\n";
    o << "lockwin.tau_s = " << num(p.lockwin.tau_s) << "\n";
    o << "icp_code = " << p.icp_code[0] << " " << p.icp_code[1] << " " << p.icp_code[2] << " " << p.icp_code[3] << "\n";
    return o.str();
}

CornerParams read_params(const std::string& text, const std::string& origin) {
    Entries e;
    e.origin = origin;
    {
        std::istringstream in(text);
        std::string line;
        int ln = 0;
        while (std::getline(in, line)) {
            ++ln;
            std::string body = line;
            // the origin line keeps a '#' in its text; every other line's comment is dropped
            const std::string t0 = trim(body);
            if (t0.rfind("origin", 0) != 0) {
                std::size_t h = body.find('#');
                if (h != std::string::npos) body.resize(h);
            }
            body = trim(body);
            if (body.empty()) continue;
            std::size_t eq = body.find('=');
            if (eq == std::string::npos) throw Error(origin + ":" + std::to_string(ln) + ": not a 'key = value' line: " + line);
            std::string key = trim(body.substr(0, eq)), val = trim(body.substr(eq + 1));
            if (key.empty()) throw Error(origin + ":" + std::to_string(ln) + ": empty key");
            if (e.kv.count(key)) throw Error(origin + ":" + std::to_string(ln) + ": key '" + key + "' given twice");
            e.kv[key] = {val, ln};
        }
    }

    CornerParams p;
    p.corner = e.text("corner");
    if (p.corner.empty() || p.corner.find_first_of(" \t") != std::string::npos) e.fail("corner", "one word expected");
    p.origin = e.text("origin");
    p.vdd = e.number("vdd");
    require(p.vdd > 0, e, "vdd", "must be positive");
    p.temp_c = e.number("temp_c");
    p.f_ref_hz = e.number("f_ref_hz");
    require(p.f_ref_hz > 0, e, "f_ref_hz", "must be positive");
    const double T = 1 / p.f_ref_hz;

    p.vco.vctrl = e.grid("vco.vctrl", 2);
    for (int b = 0; b < 16; ++b) {
        const std::string k = "vco.f_hz." + std::to_string(b);
        p.vco.f_hz[b] = e.table(k, p.vco.vctrl.size());
        for (double f : p.vco.f_hz[b]) require(f > 0, e, k, "frequencies must be positive");
    }
    p.vco_bias.rel_step = e.number("vco_bias.rel_step");
    require(p.vco_bias.rel_step > -1, e, "vco_bias.rel_step", "must exceed -1");
    p.vco_bias.tau_s = e.number("vco_bias.tau_s");
    require(p.vco_bias.tau_s >= 0, e, "vco_bias.tau_s", "must not be negative");

    p.pump.vctrl = e.grid("pump.vctrl", 2);
    for (int c = 1; c < 16; ++c) {
        const std::string ku = "pump.i_up." + std::to_string(c), kd = "pump.i_dn." + std::to_string(c);
        p.pump.i_up[c] = e.table(ku, p.pump.vctrl.size());
        p.pump.i_dn[c] = e.table(kd, p.pump.vctrl.size());
        for (double i : p.pump.i_up[c]) require(i >= 0, e, ku, "up current must not be negative");
        for (double i : p.pump.i_dn[c]) require(i >= 0, e, kd, "dn current must not be negative");
    }
    p.pump.i_up[0].assign(p.pump.vctrl.size(), 0.0);
    p.pump.i_dn[0].assign(p.pump.vctrl.size(), 0.0);
    p.pump.leak_a = e.number("pump.leak_a");
    if (e.kv.count("pump.measured_codes")) {
        for (double c : e.numbers("pump.measured_codes")) {
            if (c != std::floor(c) || c < 1 || c > 15) e.fail("pump.measured_codes", "codes are integers 1..15");
            p.pump.measured_codes.push_back(static_cast<int>(c));
        }
        try {
            PumpTable check = p.pump;
            pump_codes_from_legs(check);
        } catch (const Error& x) {
            e.fail("pump.measured_codes", x.what());
        }
    }

    p.pfd.phi_s = e.grid("pfd.phi_s", 3);
    p.pfd.t_up_s = e.table("pfd.t_up_s", p.pfd.phi_s.size());
    p.pfd.t_dn_s = e.table("pfd.t_dn_s", p.pfd.phi_s.size());
    require(p.pfd.phi_s.front() > -T && p.pfd.phi_s.back() < T, e, "pfd.phi_s", "must lie inside (-T, T)");
    require(p.pfd.phi_s.front() < 0 && p.pfd.phi_s.back() > 0, e, "pfd.phi_s", "must span both signs");
    for (double x : p.pfd.t_up_s) require(x >= 0, e, "pfd.t_up_s", "on-times must not be negative");
    for (double x : p.pfd.t_dn_s) require(x >= 0, e, "pfd.t_dn_s", "on-times must not be negative");

    p.filter.r_ohm = e.number("filter.r_ohm");
    p.filter.c1_f = e.number("filter.c1_f");
    p.filter.c2_f = e.number("filter.c2_f");
    require(p.filter.r_ohm > 0, e, "filter.r_ohm", "must be positive");
    require(p.filter.c1_f > 0, e, "filter.c1_f", "must be positive");
    require(p.filter.c2_f > 0, e, "filter.c2_f", "must be positive");

    p.delays.refbuf_s = e.number("delays.refbuf_s");
    p.delays.div_s = e.number("delays.div_s");
    require(p.delays.refbuf_s >= 0, e, "delays.refbuf_s", "must not be negative");
    require(p.delays.div_s >= 0, e, "delays.div_s", "must not be negative");

    p.bias.t_settle_s = e.number("bias.t_settle_s");
    p.bias.vmid_v = e.number("bias.vmid_v");
    p.bias.vlo_v = e.number("bias.vlo_v");
    p.bias.vhi_v = e.number("bias.vhi_v");
    p.bias.t_preset_s = e.number("bias.t_preset_s");
    require(p.bias.t_settle_s >= 0, e, "bias.t_settle_s", "must not be negative");
    require(p.bias.t_preset_s >= 0, e, "bias.t_preset_s", "must not be negative");
    require(p.bias.vlo_v < p.bias.vmid_v && p.bias.vmid_v < p.bias.vhi_v, e, "bias.vmid_v", "needs vlo < vmid < vhi");

    p.lockwin.tau_s = e.number("lockwin.tau_s");
    require(p.lockwin.tau_s > 0, e, "lockwin.tau_s", "must be positive");

    std::vector<double> codes = e.numbers("icp_code");
    if (codes.size() != 4) e.fail("icp_code", "expected 4 codes (N = 10, 12, 14, 16), got " + std::to_string(codes.size()));
    for (int r = 0; r < 4; ++r) {
        if (codes[r] != std::floor(codes[r]) || codes[r] < 1 || codes[r] > 15) e.fail("icp_code", "codes are integers 1..15");
        p.icp_code[r] = static_cast<int>(codes[r]);
    }

    for (const auto& kv : e.kv)
        if (!e.used.count(kv.first)) e.fail(kv.first, "unknown key");
    return p;
}

void pump_codes_from_legs(PumpTable& t) {
    if (t.measured_codes.empty()) return;
    std::array<bool, 16> have{};
    int last = 0;
    for (int c : t.measured_codes) {
        if (c < 1 || c > 15) throw Error("pump table: measured code " + std::to_string(c) + " outside 1..15");
        if (c <= last) throw Error("pump table: measured codes not increasing");
        last = c;
        have[c] = true;
        if (t.i_up[c].size() != t.vctrl.size() || t.i_dn[c].size() != t.vctrl.size())
            throw Error("pump table: code " + std::to_string(c) + "'s table is not the grid's size");
    }
    for (int leg : {1, 2, 4, 8})
        if (!have[leg]) throw Error("pump table: leg code " + std::to_string(leg) + " not among the measured codes");
    for (int c = 1; c < 16; ++c) {
        if (have[c]) continue;
        t.i_up[c].assign(t.vctrl.size(), 0.0);
        t.i_dn[c].assign(t.vctrl.size(), 0.0);
        for (int leg : {1, 2, 4, 8})
            if (c & leg)
                for (std::size_t g = 0; g < t.vctrl.size(); ++g) {
                    t.i_up[c][g] += t.i_up[leg][g];
                    t.i_dn[c][g] += t.i_dn[leg][g];
                }
    }
}

CornerParams read_params_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read parameter file " + path);
    std::ostringstream ss;
    ss << in.rdbuf();
    return read_params(ss.str(), path);
}

}  // namespace rannoch::model
