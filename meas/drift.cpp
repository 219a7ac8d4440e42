// The oscillator's band drift (rannoch/drift.hpp).
#include "rannoch/drift.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>
#include <string>

#include "rannoch/raw.hpp"
#include "rannoch/text.hpp"

namespace rannoch::meas {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

// The line's first word, lower case ("" for a blank line).
std::string first_word(const std::string& line) {
    std::istringstream in(line);
    std::string w;
    in >> w;
    return lower(w);
}

void check_window(const Window& w, const char* what) {
    if (!std::isfinite(w.lo) || !std::isfinite(w.hi) || !(w.lo < w.hi))
        throw Error(std::string(what) + ": window [" + num(w.lo) + ", " + num(w.hi) + "] is not an increasing pair");
}

double margin(double v, const Window& w) { return std::min(v - w.lo, w.hi - v); }

}  // namespace

std::string condition_header(const std::string& header, double temp_c, double vdd_v) {
    if (!std::isfinite(temp_c) || !std::isfinite(vdd_v) || !(vdd_v > 0))
        throw Error("condition_header: temperature " + num(temp_c) + " C, supply " + num(vdd_v) + " V");
    std::istringstream in(header);
    std::string line, out;
    int n_temp = 0, n_vdd = 0;
    while (std::getline(in, line)) {
        const std::string w = first_word(line);
        const std::string l = lower(line);
        if (w == ".temp") {
            ++n_temp;
            out += ".temp " + num(temp_c) + "\n";
            continue;
        }
        if ((w == ".option" || w == ".options") && l.find("temp") != std::string::npos)
            throw Error("condition_header: the header sets the temperature in an option line too: '" + trim(line) + "'");
        if (w == ".param") {
            std::string rest = l.substr(l.find(".param") + 6);
            rest.erase(std::remove_if(rest.begin(), rest.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); }),
                       rest.end());
            if (rest.rfind("vdd=", 0) == 0) {
                if (rest.find('=', 4) != std::string::npos)
                    throw Error("condition_header: the vdd line sets more than vdd: '" + trim(line) + "'");
                ++n_vdd;
                out += ".param vdd=" + num(vdd_v) + "\n";
                continue;
            }
        }
        out += line + "\n";
    }
    if (n_temp != 1) throw Error("condition_header: the header holds " + std::to_string(n_temp) + " .temp lines (one expected)");
    if (n_vdd != 1)
        throw Error("condition_header: the header holds " + std::to_string(n_vdd) + " .param vdd lines (one expected)");
    return out;
}

BandDrift drift_of_band(const std::vector<TuningCurve>& first, const Window& ctrl_first,
                        const std::vector<TuningCurve>& second, const Window& ctrl_second, const Window& vwin_second,
                        std::size_t band, double f_target) {
    check_window(ctrl_first, "drift_of_band, control window at the first condition");
    check_window(ctrl_second, "drift_of_band, control window at the second condition");
    check_window(vwin_second, "drift_of_band, vwin's window at the second condition");
    if (first.size() != second.size()) throw Error("drift_of_band: the two conditions hold different numbers of bands");
    if (band >= first.size()) throw Error("drift_of_band: band " + std::to_string(band) + " out of range");
    if (!std::isfinite(f_target) || !(f_target > 0)) throw Error("drift_of_band: the target frequency must be positive");
    BandDrift d;
    d.found = true;
    d.band = band;
    d.v_first = solve_curve(first[band], f_target);  // throws when the band doesn't reach it
    d.margin_first = margin(d.v_first, ctrl_first);
    const TuningCurve& c = second[band];
    check_curve(c);
    if (f_target < c.f.front()) {
        d.beyond = -1;
        d.v_second = c.v.front();
    } else if (f_target > c.f.back()) {
        d.beyond = +1;
        d.v_second = c.v.back();
    } else {
        d.v_second = solve_curve(c, f_target);
    }
    d.margin_ctrl = margin(d.v_second, ctrl_second);
    d.margin_vwin = margin(d.v_second, vwin_second);
    return d;
}

BandDrift band_drift(const std::vector<TuningCurve>& first, const Window& vwin_first, const Window& ctrl_first,
                     const std::vector<TuningCurve>& second, const Window& ctrl_second, const Window& vwin_second,
                     double f_target) {
    check_window(vwin_first, "band_drift, vwin's window at the first condition");
    const BandChoice ch = choose_band(first, f_target, vwin_first.lo, vwin_first.hi);
    if (!ch.found) return BandDrift{};
    return drift_of_band(first, ctrl_first, second, ctrl_second, vwin_second, ch.band, f_target);
}

std::vector<BandDrift> kept_band_drifts(const std::vector<TuningCurve>& first, const Window& vwin_first,
                                        const Window& ctrl_first, const std::vector<TuningCurve>& second,
                                        const Window& ctrl_second, const Window& vwin_second, double f_target) {
    check_window(vwin_first, "kept_band_drifts, vwin's window at the first condition");
    std::vector<BandDrift> out;
    for (std::size_t b = 0; b < first.size(); ++b) {
        const double f_lo = curve_at(first[b], vwin_first.lo), f_hi = curve_at(first[b], vwin_first.hi);
        if (f_target < f_lo || f_target > f_hi) continue;
        out.push_back(drift_of_band(first, ctrl_first, second, ctrl_second, vwin_second, b, f_target));
    }
    return out;
}

std::size_t worst_drift(const std::vector<BandDrift>& cases) {
    if (cases.empty()) throw Error("worst_drift: no case");
    std::size_t w = 0;
    for (std::size_t k = 0; k < cases.size(); ++k) {
        if (!cases[k].found) throw Error("worst_drift: case " + std::to_string(k) + " has no band");
        if (!std::isfinite(cases[k].margin_ctrl)) throw Error("worst_drift: case " + std::to_string(k) + " has no margin");
        if (cases[k].margin_ctrl < cases[w].margin_ctrl) w = k;
    }
    return w;
}

double drift_at(const TuningCurve& a, const TuningCurve& b, double v) {
    return curve_at(b, v) / curve_at(a, v) - 1;
}

double window_reach(const TuningCurve& c, const Window& w) {
    check_window(w, "window_reach");
    return curve_at(c, w.hi) / curve_at(c, w.lo) - 1;
}

}  // namespace rannoch::meas
