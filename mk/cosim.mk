# mk/cosim.mk: the logic inside ngspice's d_cosim, for the loop bench's settling run (included by
# the Makefile).
#
#   build/cosim/loop_cosim.so   rannoch_ctrl (rtl/*.sv) in its wrapper benches/cosim/loop_cosim.v,
#                               Verilated and linked by ngspice's own script (ngspice vlnggen);
#                               benches/loop_behav.sp loads it with d_cosim
#
# The library is built whenever rtl/ holds the logic; the loop bench fails, naming the file, when it
# is missing. vlnggen's exit status does not show Verilator's errors, so the rule checks its product
# and prints the log on failure.

COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/loop_cosim.so
COSIM_TOP := benches/cosim/loop_cosim.v
COSIM_RTL := $(sort $(wildcard rtl/*.sv))

ifneq ($(COSIM_RTL),)
all: $(COSIM_SO)
endif

$(COSIM_SO): $(COSIM_TOP) $(COSIM_RTL) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	@mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module loop_cosim $(abspath $(COSIM_TOP)) \
	    $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1 || true
	@test -f $@ || { echo "mk/cosim.mk: ngspice vlnggen made no $@:" >&2; tail -30 $(COSIM_DIR)/vlnggen.log >&2; exit 1; }
