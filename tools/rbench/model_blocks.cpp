// The loop model's parameters from the block benches' functions (model_blocks.hpp).
#include "model_blocks.hpp"

#include <ctime>
#include <memory>

#include "rannoch/param_sources.hpp"

namespace rannoch::bench {

using meas::Error;

model::CornerParams measure_params(const Context& cx) {
    model::CornerParams p;
    p.corner = cx.corner();
    p.vdd = cx.vdd();
    p.temp_c = cx.temp();
    p.f_ref_hz = 300e6;
    char when[32];
    const std::time_t now = std::time(nullptr);
    std::strftime(when, sizeof when, "%Y-%m-%d %H:%M:%S UTC", std::gmtime(&now));
    p.origin = "rbench model, corner " + p.corner + ", " + when;
    p.filter = model::filter_from_netlist(cx.root() + "/spice/lpf.sp", cx.root() + "/spice/pll.sp", cx.rfac(), cx.cfac(),
                                          cx.cwl(), cx.cwx());
    model::ControllerMaker rtl = model::find_controller("rtl");
    if (!rtl) throw Error("model parameters: the pump codes per ratio are the logic's; no controller 'rtl' is linked");
    {
        std::unique_ptr<model::Controller> c = rtl(p);
        p.icp_code = model::icp_codes_from_logic(*c);
    }
    // the blocks' measurements (each block bench's function, in this run at this corner)
    throw Error(
        "model parameters: not measured: the oscillator's table (tools/rbench/vco_table.*), the pump's table "
        "(tools/rbench/pump_table.*), the PFD's transfer and lockwin (tools/rbench/pfd_transfer.*), the delays, "
        "bias and vwin (tools/rbench/blocks_meas.*) are not built yet");
    return p;
}

}  // namespace rannoch::bench
