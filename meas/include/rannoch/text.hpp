// Small text helpers shared by the measurement library and the bench driver: a number written
// with six significant digits (for error messages and printed figures), whole-file reads and
// writes that throw meas::Error on failure, and white-space trimming.
#pragma once
#include <string>

namespace rannoch::meas {

// x with six significant digits ("1.5e-12", "0.372").
std::string num(double x);

// The whole file as bytes; throws Error("cannot read PATH") when it can't be opened.
std::string read_file(const std::string& path);

// Replaces the file's contents; throws Error("cannot write PATH") when the write fails.
void write_file(const std::string& path, const std::string& text);

// s without leading and trailing white space (space, tab, CR, LF, FF, VT).
std::string trim(const std::string& s);

}  // namespace rannoch::meas
