// unit.hpp: the project's small unit-test framework (build/bin/meas_tests runs every case).
//
// A test file registers its cases with UNIT_CASE(name) { ... }; tests/unit/main.cpp runs them all,
// prints one line per case and "N passed, M failed", and exits non-zero on any failure. A case
// fails when a CHECK is false, when CHECK_THROWS sees no rannoch::meas::Error, or when anything
// else throws. unit::tmp() is a temp folder of this run, removed at the end.
#pragma once

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include "rannoch/raw.hpp"

namespace unit {

struct Failure {
    std::string what;
};

using CaseFn = void (*)();
struct Case {
    const char* name;
    CaseFn fn;
};
std::vector<Case>& cases();
struct Registrar {
    Registrar(const char* name, CaseFn fn) { cases().push_back(Case{name, fn}); }
};

// This run's temp folder (made by main before the first case).
const std::filesystem::path& tmp();

inline std::string fmt(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

}  // namespace unit

#define UNIT_CAT2(a, b) a##b
#define UNIT_CAT(a, b) UNIT_CAT2(a, b)
#define UNIT_CASE(name)                                                          \
    static void name();                                                          \
    static ::unit::Registrar UNIT_CAT(unit_registrar_, name)(#name, name);      \
    static void name()

#define CHECK(cond)                                                                                          \
    do {                                                                                                     \
        if (!(cond)) throw ::unit::Failure{std::string("line ") + std::to_string(__LINE__) + ": " #cond};  \
    } while (0)

#define CHECK_NEAR(a, b, tol)                                                                                    \
    do {                                                                                                         \
        const double a_ = (a), b_ = (b);                                                                         \
        if (!(std::fabs(a_ - b_) <= (tol)))                                                                      \
            throw ::unit::Failure{std::string("line ") + std::to_string(__LINE__) + ": " #a " = " +            \
                                  ::unit::fmt(a_) + ", expected " + ::unit::fmt(b_) + " +- " + ::unit::fmt(tol)}; \
    } while (0)

// The expression must throw rannoch::meas::Error (any other outcome fails the case).
#define CHECK_THROWS(expr)                                                                                  \
    do {                                                                                                    \
        bool thrown_ = false;                                                                               \
        try {                                                                                               \
            (void)(expr);                                                                                   \
        } catch (const ::rannoch::meas::Error&) {                                                          \
            thrown_ = true;                                                                                 \
        }                                                                                                   \
        if (!thrown_)                                                                                       \
            throw ::unit::Failure{std::string("line ") + std::to_string(__LINE__) + ": no error from " #expr}; \
    } while (0)
