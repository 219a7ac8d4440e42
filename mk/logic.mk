# mk/logic.mk: the logic's builds (included by the Makefile).
#
#   build/vctrl/            rannoch_ctrl (rtl/*.sv) Verilated: Vrannoch_ctrl__ALL.a, libverilated.a
#   build/lib/libvctrl.a    rannoch::model::VerilatedController (model/ctrl/vctrl.cpp), the loop
#                           model's Controller around the Verilated logic
#   build/logic/reset_tb.vvp  the reset test in Icarus (tests/cases/logic/reset_tb.sv); the `logic`
#                           bench runs it with vvp
#   make lint-rtl           Verilator's lint (-Wall) and a Yosys synthesis (read_slang) of rtl/
#
# The three archives are appended to RBENCH_LIBS and TEST_LIBS (the wrapper first). A missing
# Verilator, Icarus or RTL file stops the build.

VERILATOR ?= verilator
IVERILOG  ?= iverilog
YOSYS     ?= yosys

LOGIC_RTL   := $(sort $(wildcard rtl/*.sv))
VCTRL_DIR   := $(BUILD)/vctrl
VCTRL_STAMP := $(VCTRL_DIR)/built.stamp
VCTRL_GEN   := $(VCTRL_DIR)/Vrannoch_ctrl__ALL.a
VCTRL_VLIB  := $(VCTRL_DIR)/libverilated.a
VCTRL_OBJ   := $(BUILD)/obj/model/ctrl/vctrl.o
VCTRL_LIB   := $(BUILD)/lib/libvctrl.a
VL_ROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
RESET_VVP   := $(BUILD)/logic/reset_tb.vvp

CPPFLAGS    += -Imodel/include
RBENCH_LIBS += $(VCTRL_LIB) $(VCTRL_GEN) $(VCTRL_VLIB)
TEST_LIBS   += $(VCTRL_LIB) $(VCTRL_GEN) $(VCTRL_VLIB)

all: $(VCTRL_LIB) $(RESET_VVP)

$(VCTRL_STAMP): $(LOGIC_RTL) mk/logic.mk
	@test -n "$(VL_ROOT)" || { echo "mk/logic.mk: $(VERILATOR) not found or gives no VERILATOR_ROOT" >&2; exit 1; }
	rm -rf $(VCTRL_DIR)
	$(VERILATOR) --cc --build -j 2 -O3 --Mdir $(VCTRL_DIR) --prefix Vrannoch_ctrl \
	    --top-module rannoch_ctrl $(LOGIC_RTL)
	touch $@

$(VCTRL_GEN) $(VCTRL_VLIB): $(VCTRL_STAMP)
	@test -f $@ || { echo "mk/logic.mk: Verilator did not make $@" >&2; exit 1; }

$(VCTRL_OBJ): model/ctrl/vctrl.cpp $(VCTRL_STAMP)
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) -I$(VCTRL_DIR) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd \
	    $(CXXFLAGS) -MMD -MP -c $< -o $@

$(VCTRL_LIB): $(VCTRL_OBJ)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(RESET_VVP): tests/cases/logic/reset_tb.sv $(LOGIC_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s reset_tb -o $@ $^

.PHONY: lint-rtl
lint-rtl:
	$(VERILATOR) --lint-only -Wall --top-module rannoch_ctrl $(LOGIC_RTL)
	$(YOSYS) -q -p "read_slang $(LOGIC_RTL) --top rannoch_ctrl; synth -top rannoch_ctrl; check -assert"

-include $(VCTRL_OBJ:.o=.d)
