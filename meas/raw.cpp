// ngspice raw-file reader; see rannoch/raw.hpp for what it accepts and what it refuses.
//
// Layout written by ngspice (binary and ASCII alike), once per plot:
//   Title: ...            Date: ...          [Command: ...]      Plotname: ...
//   Flags: real|complex   No. Variables: N   No. Points: P       [Dimensions: ...] [Option: ...]
//   Variables:
//   \t0\tname\ttype[\tgrid=3 ...]     (N lines)
//   Binary:   then P x N doubles (complex: P x N x 2, real part first), native byte order
//   Values:   then, per point, its index followed by N values (complex as "re,im")
// In a complex plot ngspice writes the scale (frequency) as a complex number whose imaginary part
// is left uninitialised, so that part is ignored and stored as zero.
// ngspice patches No. Points when a run ends; a file cut off mid-run promises more data than it
// holds, or still says 0 and has data after the header: both are refused.
#include "rannoch/raw.hpp"
#include "rannoch/text.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

namespace rannoch::meas {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::vector<std::string> split_ws(const std::string& s) {
    std::vector<std::string> out;
    std::istringstream in(s);
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

bool starts_with_ci(const std::string& s, const std::string& prefix) {
    if (prefix.size() > s.size()) return false;
    return lower(s.substr(0, prefix.size())) == lower(prefix);
}

// Parses a whole token as a non-negative integer.
bool parse_count(const std::string& text, std::size_t& out) {
    std::string s = trim(text);
    if (s.empty()) return false;
    for (char c : s)
        if (!std::isdigit(static_cast<unsigned char>(c))) return false;
    errno = 0;
    unsigned long long v = std::strtoull(s.c_str(), nullptr, 10);
    if (errno != 0) return false;
    out = static_cast<std::size_t>(v);
    return true;
}

// Parses a whole token as a double; false if anything is left over or nothing was read.
bool parse_double(const char* begin, const char* end, double& out) {
    if (begin == end) return false;
    std::string s(begin, end);
    char* stop = nullptr;
    out = std::strtod(s.c_str(), &stop);
    return stop == s.c_str() + s.size();
}

class Parser {
public:
    Parser(const std::string& bytes, const std::string& origin) : b_(bytes), origin_(origin) {}

    RawFile run() {
        RawFile file;
        file.origin = origin_;
        skip_blank_lines();
        if (pos_ >= b_.size()) fail("empty file: no plot in it");
        while (pos_ < b_.size()) {
            file.plots.push_back(read_plot(file.plots.size()));
        }
        return file;
    }

private:
    const std::string& b_;
    const std::string& origin_;
    std::size_t pos_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw Error("raw file " + origin_ + ": " + what);
    }

    void skip_blank_lines() {
        while (pos_ < b_.size() && (b_[pos_] == '\n' || b_[pos_] == '\r' || b_[pos_] == ' ' || b_[pos_] == '\t'))
            ++pos_;
    }

    // Reads one text line of the header; fails at end of file.
    std::string header_line(const std::string& plot_label) {
        if (pos_ >= b_.size()) fail(plot_label + ": header ends before its data (file truncated)");
        std::size_t nl = b_.find('\n', pos_);
        if (nl == std::string::npos) fail(plot_label + ": header line without end (file truncated)");
        std::string line = b_.substr(pos_, nl - pos_);
        pos_ = nl + 1;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        return line;
    }

    Plot read_plot(std::size_t number) {
        Plot p;
        std::string label = "plot " + std::to_string(number + 1);
        bool have_title = false, have_plotname = false, have_flags = false, have_nvars = false,
             have_npoints = false, have_vars = false;
        std::size_t nvars = 0;
        bool binary = false;

        std::string first = header_line(label);
        if (!starts_with_ci(first, "Title:"))
            fail(label + ": expected 'Title:' at the start of a plot, found '" + first.substr(0, 40) + "'");
        p.title = trim(first.substr(6));
        have_title = true;

        for (;;) {
            std::string line = header_line(label);
            if (trim(line).empty()) continue;
            std::size_t colon = line.find(':');
            if (colon == std::string::npos) fail(label + ": garbled header line '" + line.substr(0, 60) + "'");
            std::string key = lower(trim(line.substr(0, colon)));
            std::string value = trim(line.substr(colon + 1));
            if (key == "title") {
                fail(label + ": second 'Title:' inside one header");
            } else if (key == "date") {
                p.date = value;
            } else if (key == "command" || key == "option" || key == "options" || key == "dimensions") {
                // informational
            } else if (key == "plotname") {
                p.plotname = value;
                have_plotname = true;
                label = "plot " + std::to_string(number + 1) + " '" + value + "'";
            } else if (key == "flags") {
                p.flags = value;
                int kinds = 0;
                for (const std::string& f : split_ws(lower(value))) {
                    if (f == "real") {
                        p.complex = false;
                        ++kinds;
                    } else if (f == "complex") {
                        p.complex = true;
                        ++kinds;
                    } else if (f != "padded" && f != "unpadded" && f != "forward" && f != "log") {
                        fail(label + ": unknown flag '" + f + "'");
                    }
                }
                if (kinds != 1) fail(label + ": Flags must say exactly one of real or complex: '" + value + "'");
                have_flags = true;
            } else if (key == "no. variables") {
                if (!parse_count(value, nvars) || nvars == 0)
                    fail(label + ": bad 'No. Variables: " + value + "'");
                have_nvars = true;
            } else if (key == "no. points") {
                if (!parse_count(value, p.points)) fail(label + ": bad 'No. Points: " + value + "'");
                have_npoints = true;
            } else if (key == "variables") {
                if (!have_nvars) fail(label + ": 'Variables:' before 'No. Variables:'");
                std::vector<std::string> pending;
                if (!value.empty()) pending.push_back(value);
                for (std::size_t k = 0; k < nvars; ++k) {
                    std::string vl = (k == 0 && !pending.empty()) ? pending[0] : header_line(label);
                    std::vector<std::string> w = split_ws(vl);
                    std::size_t idx = 0;
                    if (w.size() < 3 || !parse_count(w[0], idx) || idx != k)
                        fail(label + ": garbled variable line " + std::to_string(k) + ": '" + vl.substr(0, 60) + "'");
                    p.variables.push_back(Variable{w[1], w[2]});
                }
                have_vars = true;
            } else if (key == "binary" || key == "values") {
                binary = key == "binary";
                if (!value.empty()) fail(label + ": text after '" + line.substr(0, colon + 1) + "'");
                break;
            } else {
                fail(label + ": unknown header field '" + line.substr(0, colon) + "'");
            }
        }
        if (!(have_title && have_plotname && have_flags && have_nvars && have_npoints && have_vars)) {
            std::string missing;
            if (!have_plotname) missing += " Plotname";
            if (!have_flags) missing += " Flags";
            if (!have_nvars) missing += " 'No. Variables'";
            if (!have_npoints) missing += " 'No. Points'";
            if (!have_vars) missing += " Variables";
            fail(label + ": header lacks" + missing);
        }
        if (p.points == 0)
            fail(label + ": No. Points is 0 (a run that never finished, or an empty analysis)");

        p.re.assign(nvars, std::vector<double>(p.points));
        if (p.complex) p.im.assign(nvars, std::vector<double>(p.points));
        if (binary)
            read_binary(p, label);
        else
            read_ascii(p, label);

        // What follows must be the end of the file or the next plot.
        if (!binary) skip_blank_lines();
        if (pos_ < b_.size() && !starts_with_ci(b_.substr(pos_, 6), "Title:"))
            fail(label + ": " + std::to_string(b_.size() - pos_) +
                 " bytes after the promised data that are not a new plot (No. Points wrong or file garbled)");
        return p;
    }

    void check_value(const Plot& p, const std::string& label, std::size_t var, std::size_t point, double v,
                     const char* part) const {
        if (!std::isfinite(v))
            fail(label + ": non-finite value (" + std::to_string(v) + ") of " + p.variables[var].name + part +
                 " at point " + std::to_string(point));
    }

    void read_binary(Plot& p, const std::string& label) {
        const std::size_t nvars = p.variables.size();
        const std::size_t per_value = p.complex ? 2 : 1;
        const std::size_t per_point = nvars * per_value * sizeof(double);
        const std::size_t need = per_point * p.points;
        const std::size_t have = b_.size() - pos_;
        if (have < need)
            fail(label + ": truncated: the header promises " + std::to_string(p.points) + " points (" +
                 std::to_string(need) + " bytes) but " + std::to_string(have) + " bytes follow (" +
                 std::to_string(have / per_point) + " whole points)");
        const char* at = b_.data() + pos_;
        for (std::size_t k = 0; k < p.points; ++k) {
            for (std::size_t v = 0; v < nvars; ++v) {
                double x;
                std::memcpy(&x, at, sizeof x);
                at += sizeof x;
                check_value(p, label, v, k, x, "");
                p.re[v][k] = x;
                if (p.complex) {
                    std::memcpy(&x, at, sizeof x);
                    at += sizeof x;
                    if (v == 0) {
                        x = 0.0;  // scale's imaginary part: uninitialised in ngspice's output
                    } else {
                        check_value(p, label, v, k, x, " (imaginary part)");
                    }
                    p.im[v][k] = x;
                }
            }
        }
        pos_ += need;
    }

    // Next whitespace-separated token, or false at end of file / start of the next plot.
    bool token(const char*& tb, const char*& te) {
        while (pos_ < b_.size() && std::isspace(static_cast<unsigned char>(b_[pos_]))) ++pos_;
        if (pos_ >= b_.size()) return false;
        if (b_.compare(pos_, 6, "Title:") == 0) return false;
        tb = b_.data() + pos_;
        while (pos_ < b_.size() && !std::isspace(static_cast<unsigned char>(b_[pos_]))) ++pos_;
        te = b_.data() + pos_;
        return true;
    }

    void read_ascii(Plot& p, const std::string& label) {
        const std::size_t nvars = p.variables.size();
        for (std::size_t k = 0; k < p.points; ++k) {
            const char *tb, *te;
            auto truncated = [&](std::size_t var) {
                fail(label + ": truncated: the header promises " + std::to_string(p.points) +
                     " points, the data ends at point " + std::to_string(k) + " variable " + std::to_string(var));
            };
            if (!token(tb, te)) truncated(0);
            std::size_t idx = 0;
            if (!parse_count(std::string(tb, te), idx) || idx != k)
                fail(label + ": expected point index " + std::to_string(k) + ", found '" + std::string(tb, te) + "'");
            for (std::size_t v = 0; v < nvars; ++v) {
                if (!token(tb, te)) truncated(v);
                const char* comma = static_cast<const char*>(std::memchr(tb, ',', static_cast<std::size_t>(te - tb)));
                double re = 0, im = 0;
                if (p.complex) {
                    if (!comma || !parse_double(tb, comma, re) || !parse_double(comma + 1, te, im))
                        fail(label + ": bad complex value '" + std::string(tb, te) + "' at point " + std::to_string(k));
                } else {
                    if (comma || !parse_double(tb, te, re))
                        fail(label + ": bad value '" + std::string(tb, te) + "' at point " + std::to_string(k));
                }
                check_value(p, label, v, k, re, "");
                p.re[v][k] = re;
                if (p.complex) {
                    if (v == 0)
                        im = 0.0;
                    else
                        check_value(p, label, v, k, im, " (imaginary part)");
                    p.im[v][k] = im;
                }
            }
        }
    }
};

}  // namespace

std::string canonical_name(const std::string& name) {
    std::string s;
    for (char c : name)
        if (!std::isspace(static_cast<unsigned char>(c))) s += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (s.size() > 3 && s[1] == '(' && s.back() == ')' && s.find(',') == std::string::npos) {
        std::string inner = s.substr(2, s.size() - 3);
        if (s[0] == 'v') return inner;
        if (s[0] == 'i') return inner + "#branch";
    }
    return s;
}

std::size_t Plot::index(const std::string& name) const {
    const std::string want = canonical_name(name);
    const std::string exact = lower(name);
    std::size_t found = variables.size();
    int matches = 0;
    for (std::size_t k = 0; k < variables.size(); ++k) {
        if (lower(variables[k].name) == exact) return k;
        if (canonical_name(variables[k].name) == want) {
            found = k;
            ++matches;
        }
    }
    if (matches == 1) return found;
    std::string list;
    for (std::size_t k = 0; k < variables.size() && k < 24; ++k) list += (k ? ", " : "") + variables[k].name;
    if (variables.size() > 24) list += ", ...";
    if (matches > 1) throw Error("variable '" + name + "' is ambiguous in plot '" + plotname + "': " + list);
    throw Error("no variable '" + name + "' in plot '" + plotname + "' (it has " + list + ")");
}

bool Plot::has(const std::string& name) const {
    try {
        index(name);
        return true;
    } catch (const Error&) {
        return false;
    }
}

const std::vector<double>& Plot::real(const std::string& name) const { return re.at(index(name)); }

const std::vector<double>& Plot::imag(const std::string& name) const {
    std::size_t k = index(name);
    if (!complex) throw Error("plot '" + plotname + "' is real: '" + name + "' has no imaginary part");
    return im.at(k);
}

std::vector<std::complex<double>> Plot::values(const std::string& name) const {
    std::size_t k = index(name);
    std::vector<std::complex<double>> out(points);
    for (std::size_t j = 0; j < points; ++j) out[j] = {re[k][j], complex ? im[k][j] : 0.0};
    return out;
}

const std::vector<double>& Plot::scale() const {
    if (re.empty()) throw Error("plot '" + plotname + "' has no variables");
    return re[0];
}

const Plot& RawFile::plot(const std::string& prefix) const {
    for (const Plot& p : plots)
        if (starts_with_ci(p.plotname, prefix)) return p;
    std::string list;
    for (const Plot& p : plots) list += (list.empty() ? "" : ", ") + ("'" + p.plotname + "'");
    throw Error("raw file " + origin + ": no plot named '" + prefix + "...' (it has " + list + ")");
}

bool RawFile::has_plot(const std::string& prefix) const {
    for (const Plot& p : plots)
        if (starts_with_ci(p.plotname, prefix)) return true;
    return false;
}

RawFile parse_raw(const std::string& bytes, const std::string& origin) {
    return Parser(bytes, origin).run();
}

RawFile read_raw(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("raw file " + path + ": cannot open");
    std::ostringstream ss;
    ss << in.rdbuf();
    if (in.bad()) throw Error("raw file " + path + ": read error");
    return parse_raw(ss.str(), path);
}

}  // namespace rannoch::meas
