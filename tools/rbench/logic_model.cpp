// logic_model.cpp: the loop model behind the logic bench's LoopSim (logic_loop.hpp), and the
// corner parameters the cases run at.
//
// The loop model (librannoch_model, model/) is not built on this branch yet: until it is, the
// factory and the parameter loader throw, and every case of the bench is a miss that says so.
#include "logic_loop.hpp"

namespace rannoch::logicbench {

LoopFactory model_loop_factory() {
    return [](const CornerParams&, Controller&) -> std::unique_ptr<LoopSim> {
        throw meas::Error("not run: the loop model (librannoch_model) is not built on this branch");
    };
}

CornerParams load_corner_params(const std::string& root, const std::string& corner, std::string* origin) {
    (void)root;
    (void)origin;
    throw meas::Error("not run: no reader of the " + corner +
                      " corner's parameters: the loop model (librannoch_model) is not built on this branch");
}

}  // namespace rannoch::logicbench
