// dcc_spice.hpp: one ngspice instance in ngspice's shared library (libngspice, loaded at run time),
// for a bench that steps logic against a transient: the transient halts at times the bench
// chooses, the bench sets the deck's EXTERNAL voltage sources for the times ahead, and resumes.
//
// Checks, as Context::run makes them for a batch run: every line ngspice prints goes to a log
// (written to SIGNOFF_DIR/<tag>.log by save_log), and after each command the new lines are read
// with log_error (driver.hpp); the lines of a requested halt ("condition met: stop", "pause
// requested", "simulation interrupted") are the only ones passed over. A controlled exit of
// ngspice, a missing vector or an unknown source throws. write_raw writes the plot and reads it
// back with the strict raw reader, so figures come from the raw file.
#pragma once

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "rannoch/raw.hpp"
#include "rannoch/wave.hpp"

namespace rannoch::bench {

class SharedSpice {
public:
    // Loads libngspice (LIBNGSPICE, else libngspice.so.0 on the loader's path), starts ngspice and
    // sets num_threads=1 and the kit's BSIM-CMG model (PDK_ROOT).
    SharedSpice();
    ~SharedSpice();
    SharedSpice(const SharedSpice&) = delete;
    SharedSpice& operator=(const SharedSpice&) = delete;

    // Runs one ngspice command and checks the lines it printed.
    void command(const std::string& cmd);

    // Removes the previous circuit and its plots, then sources a deck. External sources start at
    // 0 V until set; their names are given lower case, without the leading V ("x_trim0").
    // The log is written to log_path when a check fails.
    void load(const std::string& deck_path, const std::string& log_path);

    // An external source's value from the start (the operating point on), until set() changes it.
    void initial(const std::string& source, double v);
    // An external source's waveform ahead of the present time: from `t` it ramps linearly to `v`
    // over `edge` seconds and then holds. Times must not go back before the last halt.
    void set(const std::string& source, double t, double v, double edge);

    // Runs the transient (started with `tran tstep tstop 0 tmax` on the first call after load)
    // until the first time point after `t`; returns that time.
    double run_until(double t, double tstep, double tstop, double tmax);

    // A copy of a vector of the present transient plot ("v(clk_out)", "time", ...).
    meas::Vec vec(const std::string& name) const;
    // Its last value.
    double last(const std::string& name) const;

    // Writes the present plot to `path` and reads it back (throws on a short or garbled file).
    meas::RawFile write_raw(const std::string& path);

    const std::string& log() const { return log_; }
    void save_log(const std::string& path) const;

    // ngspice's callbacks
    void on_text(const char* line);
    void on_exit(int status);
    double source_value(const std::string& name, double t) const;

private:
    struct Point {
        double t, v;
    };
    void check_new_lines(const std::string& cmd);

    void* lib_ = nullptr;
    int (*cmd_)(char*) = nullptr;
    void* (*vec_info_)(char*) = nullptr;
    std::string log_;
    std::size_t checked_ = 0;
    std::string log_path_;
    bool exited_ = false;
    int exit_status_ = 0;
    bool started_ = false;
    int last_stop_ = 0;  // the number of the last halt's stop condition
    double now_ = 0;
    std::map<std::string, std::vector<Point>> sources_;
};

// Figures as "name = value" lines (Context::figure's form; the dcc bench's seed processes write
// them at %.17g for the bench that started them), in order. Throws, naming `what`, on any other
// line, a value that is not a whole finite number, or no line.
inline std::vector<std::pair<std::string, double>> parse_figures(const std::string& text, const std::string& what) {
    std::vector<std::pair<std::string, double>> out;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        const std::size_t eq = line.find(" = ");
        const std::string name = eq == std::string::npos ? "" : line.substr(0, eq);
        const std::string value = eq == std::string::npos ? "" : line.substr(eq + 3);
        char* end = nullptr;
        const double v = value.empty() ? NAN : std::strtod(value.c_str(), &end);
        bool name_ok = !name.empty();
        for (char c : name)
            if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) name_ok = false;
        if (!name_ok || value.empty() || *end != '\0' || !std::isfinite(v))
            throw meas::Error("figures of " + what + ": a line that is not 'name = number': '" + line + "'");
        out.emplace_back(name, v);
    }
    if (out.empty()) throw meas::Error("figures of " + what + ": none");
    return out;
}

}  // namespace rannoch::bench
