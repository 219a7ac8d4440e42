// jrule: the junction rule of spice/README.md on the project's netlists.
//   jrule apply FILE...   rewrites each transistor line so that it carries exactly the rule's
//                         asej adej psej pdej (the rest of the line and its comment are kept)
//   jrule check FILE...   lists every transistor that breaks the rule; exits 1 when one does
// The rule itself is rannoch::meas::junction_rule (meas/netlist.cpp).
#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <string>

#include "rannoch/netlist.hpp"

namespace {
std::string slurp(const std::string& p) {
    std::ifstream in(p, std::ios::binary);
    if (!in) throw rannoch::meas::Error("cannot read " + p);
    std::ostringstream ss;
    ss << in.rdbuf();
    return ss.str();
}
}  // namespace

int main(int argc, char** argv) {
    if (argc < 3 || (std::string(argv[1]) != "apply" && std::string(argv[1]) != "check")) {
        std::fprintf(stderr, "usage: jrule apply|check FILE...\n");
        return 2;
    }
    const bool apply = std::string(argv[1]) == "apply";
    int bad = 0;
    try {
        for (int k = 2; k < argc; ++k) {
            const std::string path = argv[k];
            const std::string text = slurp(path);
            if (apply) {
                const std::string out = rannoch::meas::apply_junction_rule(text, path);
                if (out != text) {
                    std::ofstream o(path, std::ios::binary | std::ios::trunc);
                    o << out;
                    if (!o) throw rannoch::meas::Error("cannot write " + path);
                    std::printf("jrule: rewrote %s\n", path.c_str());
                }
            } else {
                for (const std::string& line : rannoch::meas::check_junction_rule(text, path)) {
                    std::printf("%s\n", line.c_str());
                    ++bad;
                }
            }
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "jrule: %s\n", e.what());
        return 1;
    }
    if (!apply) std::printf("jrule: %d transistor(s) off the rule\n", bad);
    return bad ? 1 : 0;
}
