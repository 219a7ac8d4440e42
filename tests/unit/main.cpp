// Runs every case registered with UNIT_CASE (tests/unit/unit.hpp), in the order of registration
// within a file. Prints one line per case and ends with "N passed, M failed"; exits non-zero on any
// failure. An argument runs only the cases whose name contains it.
#include <cstdlib>
#include <cstring>
#include <exception>
#include <unistd.h>

#include "unit.hpp"

namespace fs = std::filesystem;

namespace unit {
std::vector<Case>& cases() {
    static std::vector<Case> table;
    return table;
}
static fs::path g_tmp;
const fs::path& tmp() { return g_tmp; }
}  // namespace unit

int main(int argc, char** argv) {
    std::string tmpl = (fs::temp_directory_path() / "meas_tests.XXXXXX").string();
    if (!::mkdtemp(tmpl.data())) {
        std::printf("FAIL setup: cannot make a temp folder\n0 passed, 1 failed\n");
        return 1;
    }
    unit::g_tmp = tmpl;
    int passed = 0, failed = 0;
    for (const unit::Case& c : unit::cases()) {
        if (argc > 1 && !std::strstr(c.name, argv[1])) continue;
        std::string why;
        try {
            c.fn();
        } catch (const unit::Failure& f) {
            why = f.what;
        } catch (const std::exception& e) {
            why = std::string("unexpected error: ") + e.what();
        }
        if (why.empty()) {
            ++passed;
            std::printf("PASS %s\n", c.name);
        } else {
            ++failed;
            std::printf("FAIL %s: %s\n", c.name, why.c_str());
        }
        std::fflush(stdout);
    }
    std::error_code ec;
    fs::remove_all(unit::g_tmp, ec);
    std::printf("%d passed, %d failed\n", passed, failed);
    if (passed + failed == 0) {
        std::printf("no case ran\n");
        return 1;
    }
    return failed ? 1 : 0;
}
