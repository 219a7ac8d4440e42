// rannoch/raw.hpp: reader for ngspice raw files (binary "Binary:" and ASCII "Values:").
//
// A raw file holds one or more plots. Each plot has the header fields Title, Date, Plotname,
// Flags, No. Variables, No. Points and Variables, then its data: real (transient, DC, op, noise)
// or complex (AC). The reader is strict: a truncated file (fewer points than the header
// promises), a garbled or incomplete header, trailing bytes that are not a new plot, a plot with
// no points, and a NaN or infinite value all throw rannoch::meas::Error. A missing value is never
// read as zero.
//
// Names are looked up case-insensitively. "v(x)" and "x" name the same node voltage, "i(vdd)" and
// "vdd#branch" the same branch current, whichever form the file used.
#pragma once

#include <complex>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace rannoch::meas {

// Every failure of the measurement library (bad input, missing data, bad arguments).
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Variable {
    std::string name;  // as written in the file, e.g. "v(out)", "i(vdd)", "time"
    std::string type;  // "time", "voltage", "current", "frequency", ...
};

class Plot {
public:
    std::string title;
    std::string date;
    std::string plotname;  // "Transient Analysis", "AC Analysis", "Operating Point", ...
    std::string flags;     // as written, e.g. "real", "complex"
    bool complex = false;
    std::vector<Variable> variables;
    std::size_t points = 0;

    // Index of a variable; throws Error naming the plot and the variables it has when unknown.
    std::size_t index(const std::string& name) const;
    bool has(const std::string& name) const;

    // Real part (the value, for a real plot) of a variable over all points.
    const std::vector<double>& real(const std::string& name) const;
    // Imaginary part; throws for a real plot.
    const std::vector<double>& imag(const std::string& name) const;
    std::vector<std::complex<double>> values(const std::string& name) const;

    // The scale (variable 0: time, frequency, sweep), real part.
    const std::vector<double>& scale() const;

    // Column storage, one vector per variable; filled by the reader.
    std::vector<std::vector<double>> re;
    std::vector<std::vector<double>> im;  // empty for a real plot
};

class RawFile {
public:
    std::string origin;  // the path (or a label) it was read from, for messages
    std::vector<Plot> plots;

    // The first plot whose Plotname starts with the given text, case-insensitively
    // ("transient", "ac", "noise spectral", "operating point", "dc transfer").
    const Plot& plot(const std::string& plotname_prefix) const;
    bool has_plot(const std::string& plotname_prefix) const;
};

// Reads a raw file from disk; throws Error on any defect (see above).
RawFile read_raw(const std::string& path);
// Parses the bytes of a raw file; origin names it in messages.
RawFile parse_raw(const std::string& bytes, const std::string& origin);

// Canonical form of a vector name, for comparison: lower case, no blanks,
// "v(x)" -> "x", "i(x)" -> "x#branch".
std::string canonical_name(const std::string& name);

}  // namespace rannoch::meas
