// The Verilated rannoch_ctrl (rannoch/vctrl.hpp, built by mk/logic.mk) registered as the loop model's
// controller "rtl", for the `model` bench and `make long`. This object is linked into rbench directly,
// so its registration runs; it pulls the wrapper from the logic's library.
#include <memory>

#include "rannoch/controller.hpp"
#include "rannoch/vctrl.hpp"

namespace {
std::unique_ptr<rannoch::model::Controller> make_rtl(const rannoch::model::CornerParams&) {
    return std::make_unique<rannoch::model::VerilatedController>();
}
const rannoch::model::ControllerRegistrar reg("rtl", make_rtl);
}  // namespace
