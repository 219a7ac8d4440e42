// The registry of named controller makers (rannoch/controller.hpp).
#include "rannoch/controller.hpp"

#include <cstdio>
#include <cstdlib>
#include <utility>

namespace rannoch::model {

namespace {
// Function-local, so that registrars in other objects may run in any order of static initialisation.
std::vector<std::pair<std::string, ControllerMaker>>& makers() {
    static std::vector<std::pair<std::string, ControllerMaker>> table;
    return table;
}
}  // namespace

ControllerRegistrar::ControllerRegistrar(const char* name, ControllerMaker maker) {
    if (!maker || find_controller(name)) {
        std::fprintf(stderr, "rannoch model: controller '%s' registered twice or without a maker\n", name);
        std::abort();
    }
    makers().emplace_back(name, maker);
}

ControllerMaker find_controller(const std::string& name) {
    for (const auto& m : makers())
        if (m.first == name) return m.second;
    return nullptr;
}

std::vector<std::string> controller_names() {
    std::vector<std::string> names;
    for (const auto& m : makers()) names.push_back(m.first);
    return names;
}

}  // namespace rannoch::model
