# mk/trim.mk: the duty-trim search (rtl/rannoch_trim.sv) Verilated for the dcc bench and the unit
# tests (included by the Makefile).
#
#   build/vtrim/            Vrannoch_trim (one module), Verilated into Vrannoch_trim__ALL.a and its
#                           own libverilated.a
#
# The model's archive is appended to RBENCH_LIBS and TEST_LIBS, and build/vtrim with Verilator's
# include folders to CPPFLAGS. When another rule file has already put a Verilator runtime on the
# link line (VCTRL_VLIB, mk/logic.mk, read first), that one is used, so that the runtime is linked
# once. A missing Verilator stops the build.

VERILATOR ?= verilator

VTRIM_RTL   := rtl/rannoch_trim.sv
VTRIM_DIR   := $(BUILD)/vtrim
VTRIM_STAMP := $(VTRIM_DIR)/built.stamp
VTRIM_GEN   := $(VTRIM_DIR)/Vrannoch_trim__ALL.a
VTRIM_OWNLIB := $(VTRIM_DIR)/libverilated.a
VTRIM_VLROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

ifdef VCTRL_VLIB
VTRIM_VLIB :=
else
VTRIM_VLIB := $(VTRIM_OWNLIB)
endif

CPPFLAGS    += -I$(VTRIM_DIR) -isystem $(VTRIM_VLROOT)/include -isystem $(VTRIM_VLROOT)/include/vltstd
RBENCH_LIBS += $(VTRIM_GEN) $(VTRIM_VLIB)
TEST_LIBS   += $(VTRIM_GEN) $(VTRIM_VLIB)

all: $(VTRIM_GEN)

$(VTRIM_STAMP): $(VTRIM_RTL) mk/trim.mk
	@test -n "$(VTRIM_VLROOT)" || { echo "mk/trim.mk: $(VERILATOR) not found or gives no VERILATOR_ROOT" >&2; exit 1; }
	rm -rf $(VTRIM_DIR)
	$(VERILATOR) --cc --build -j 2 -O3 -Wall --Mdir $(VTRIM_DIR) --prefix Vrannoch_trim \
	    --top-module rannoch_trim $(VTRIM_RTL)
	touch $@

$(VTRIM_GEN) $(VTRIM_OWNLIB): $(VTRIM_STAMP)
	@test -f $@ || { echo "mk/trim.mk: Verilator did not make $@" >&2; exit 1; }

# the objects that include the Verilated header need it first
$(BUILD)/obj/tools/rbench/bench_dcc.o $(BUILD)/obj/tools/rbench/dcc_trim.o \
$(BUILD)/obj/tests/unit/test_duty_trim.o: | $(VTRIM_STAMP)
