# mk/model.mk: the loop model (model/, C++17): build/lib/librannoch_model.a, headers in model/include.
#
#   make lib    the model's library and the measurement library it uses, with their headers copied to
#               build/include (link a program with -Lbuild/lib -lrannoch_model -lmeas)
#   make long   10^6 reference cycles with seeded noise at each corner's parameters
#               (tests/cases/params-CORNER.txt), recorded in runs/long-CORNER.txt, pass or fail
#
# Sources: every model/*.cpp (model/ctrl/ is the logic's wrapper and has its own rules). The library
# is linked before libmeas into rbench and the unit tests.

MODEL_SRC := $(wildcard model/*.cpp)
MODEL_OBJ := $(call obj,$(MODEL_SRC))
LIBMODEL  := $(BUILD)/lib/librannoch_model.a

CPPFLAGS    += -Imodel/include
RBENCH_LIBS += $(LIBMODEL)
TEST_LIBS   += $(LIBMODEL)

all: $(LIBMODEL)

# The model bench's parameter collection looks for the block functions' headers with __has_include:
# its object is rebuilt when one of them appears (the compiler's dependency list can't name a header
# that was absent).
$(BUILD)/obj/tools/rbench/model_blocks.o: $(wildcard tools/rbench/vco_table.hpp tools/rbench/pfd_transfer.hpp \
                                                   tools/rbench/blocks_meas.hpp)

$(LIBMODEL): $(MODEL_OBJ)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

.PHONY: lib long
lib: $(LIBMODEL) $(LIBMEAS)
	@mkdir -p $(BUILD)/include/rannoch
	cp model/include/rannoch/*.hpp meas/include/rannoch/*.hpp $(BUILD)/include/rannoch/
	@echo "lib: $(LIBMODEL) $(LIBMEAS), headers in $(BUILD)/include"

# Every corner runs, and its record is written, even when an earlier one fails; the target fails when
# any corner fails or could not run (a missing tests/cases/params-CORNER.txt, no linked logic).
LONG_CORNERS := tt ss ff
long: all
	@fail=0; label="make long, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD 2>/dev/null || echo ' with local changes')"; \
	for c in $(LONG_CORNERS); do \
	  echo "== long run, corner $$c"; \
	  RANNOCH_LONG_PARAMS=tests/cases/params-$$c.txt RANNOCH_LONG_OUT=runs/long-$$c.txt RANNOCH_LONG_RUN="$$label" \
	    $(RBENCH) model-long || fail=1; \
	done; exit $$fail

-include $(MODEL_OBJ:.o=.d)
