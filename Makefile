# rannoch-clock: build of the C++ measurement library, the bench driver and the unit tests.
#
#   make          build/lib/libmeas.a, build/bin/rbench, build/bin/meas_tests, build/bin/jrule
#                 (the junction rule of spice/README.md: `jrule apply FILE...`, `jrule check FILE...`)
#   make unit     run the unit tests (they need ngspice on PATH; without it they fail)
#   make test     what CI runs: build, unit tests, `signoff run` whole on each configuration in
#                 signoff/, then signoff/pending printed; fails on SIGNOFF FAIL or ERROR
#   make lock-tt  the main job at the typical corner: the loop from cold start in the model with the
#                 logic (Verilated rannoch_ctrl, parameters tests/cases/params-tt.txt, seconds), then
#                 the two-run transistor loop (bench loop: settling run and ten cycles, minutes)
#   make loop-tt  the whole closed loop on transistors from preset at the typical corner (bench
#                 loopfull, closed run of 3 R C1: an estimated 60-95 minutes, outside CI, not run
#                 since the filter's change; CI runs the two-run form, bench loop)
#   make settle-ss  the vco's filtered bias after byp falls, f(t) for 14 us (over five time
#                 constants) at the slow corner (bench settle: about two hours, outside CI); the
#                 bench's printout is recorded in runs/osc-settle-ss.txt, a failure too
#   make params   tests/cases/params-{tt,ss,ff}.txt (the logic bench's and `make long`'s inputs) from
#                 the model bench's parameter files of `signoff sim signoff/rannoch.toml model --corner C`
#                 run in this tree; fails when a corner's file is missing
#   make large-starts  the loop model against the settling run from large starts (fb 1.6 ns behind,
#                 1.2 ns ahead) at tt, ss and ff (design-time bench loop-start, six runs, about 10
#                 minutes and 10 CPU minutes each, RANNOCH_JOBS of them at once; the settling run's
#                 largest step 10 ps at tt and ss, 5 ps at ff); each run's printout
#                 and exit status are recorded in runs/loop-large-start-runs.txt, failures too
#   make band-drift  the oscillator's band drift (bench drift: the band picked at one temperature-and-
#                 supply extreme, vctrl at the opposite, 3.0-4.8 GHz) at tt, ss and ff one after
#                 another (design-time, about 19 minutes of one thread a corner, outside CI); each
#                 run's printout, wall and core time and exit status in runs/band-drift.txt, failures too
#   make tuning-tables  docs/plots/tuning-curves-tt.txt (the plot's data) from the osc bench's
#                 osc_tuning_curves.txt of `signoff sim signoff/rannoch.toml osc --corner tt --out
#                 build/osc-tt` run in this tree; fails when the file is missing
#   make plots    docs/plots/*.png from the last recorded runs and tables (needs gnuplot)
#   make clean    remove build/
#
# Sources are found by wildcard: a new meas/*.cpp, tools/rbench/*.cpp or tests/unit/*.cpp is built
# without editing this file. Header dependencies come from the compiler (-MMD -MP). The logic and
# the model add their own rules in mk/*.mk: they append libraries to RBENCH_LIBS and TEST_LIBS (linked
# before libmeas), include folders to CPPFLAGS, and prerequisites to `all`.

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CXXFLAGS += -pthread  # rbench runs some ngspice processes from threads (driver: run_parallel)
CPPFLAGS += -Imeas/include -Itools/rbench
BUILD    := build

MEAS_SRC   := $(wildcard meas/*.cpp)
RBENCH_SRC := $(wildcard tools/rbench/*.cpp)
DRIVER_SRC := tools/rbench/driver.cpp
TEST_SRC   := $(wildcard tests/unit/*.cpp)

RBENCH_LIBS :=
TEST_LIBS   :=

obj = $(patsubst %.cpp,$(BUILD)/obj/%.o,$(1))

MEAS_OBJ   := $(call obj,$(MEAS_SRC))
RBENCH_OBJ := $(call obj,$(RBENCH_SRC))
TEST_OBJ   := $(call obj,$(TEST_SRC)) $(call obj,$(DRIVER_SRC))

LIBMEAS    := $(BUILD)/lib/libmeas.a
RBENCH     := $(BUILD)/bin/rbench
MEAS_TESTS := $(BUILD)/bin/meas_tests
JRULE      := $(BUILD)/bin/jrule
JRULE_OBJ  := $(call obj,tools/jrule/main.cpp)

.PHONY: all unit test lock-tt loop-tt settle-ss params large-starts band-drift tuning-tables plots clean
all: $(LIBMEAS) $(RBENCH) $(MEAS_TESTS) $(JRULE)

-include $(sort $(wildcard mk/*.mk))

$(LIBMEAS): $(MEAS_OBJ)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

# The bench objects are linked directly (not from an archive) so that each bench's static
# registration is kept.
$(RBENCH): $(RBENCH_OBJ) $(RBENCH_LIBS) $(LIBMEAS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(RBENCH_OBJ) $(RBENCH_LIBS) $(LIBMEAS)

$(MEAS_TESTS): $(TEST_OBJ) $(TEST_LIBS) $(LIBMEAS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(TEST_OBJ) $(TEST_LIBS) $(LIBMEAS)

$(JRULE): $(JRULE_OBJ) $(LIBMEAS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(JRULE_OBJ) $(LIBMEAS)

$(BUILD)/obj/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -MMD -MP -c $< -o $@

unit: $(MEAS_TESTS)
	$(MEAS_TESTS)

# signoff run exits 0 on SIGNOFF PASS and OPEN (every failure listed in signoff/pending), 1 on FAIL
# and 2 on ERROR; each configuration of signoff/ is run whole, then the pending list is printed.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	$(MEAS_TESTS)
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (open items)"; grep -v '^#' signoff/pending | grep -v '^$$'

lock-tt: all
	@test -f tests/cases/params-tt.txt || { echo "lock-tt: tests/cases/params-tt.txt is missing" >&2; exit 1; }
	@mkdir -p $(BUILD)/lock-tt
	RANNOCH_MODEL_PARAMS=tests/cases/params-tt.txt SIGNOFF_CORNER=tt SIGNOFF_DIR=$(BUILD)/lock-tt $(RBENCH) model-params
	signoff sim signoff/rannoch.toml loop --corner tt

loop-tt: all
	signoff sim signoff/rannoch.toml loopfull --corner tt

settle-ss: all
	@{ echo "# make settle-ss: signoff sim signoff/rannoch.toml settle --corner ss, band 15, byp falling at"; \
	   echo "# 35 ns, 14 us after it, 10 ps largest step; $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)"; } \
	  > runs/osc-settle-ss.txt
	RANNOCH_SETTLE_BAND=15 RANNOCH_SETTLE_AFTER=14e-6 RANNOCH_SETTLE_TMAX=1e-11 \
	  signoff sim signoff/rannoch.toml settle --corner ss >> runs/osc-settle-ss.txt 2>&1; \
	  rc=$$?; echo "# exit status $$rc" >> runs/osc-settle-ss.txt; exit $$rc

MODEL_RUNS := $(BUILD)/signoff/rannoch.sim.model/spec/model
params:
	@set -e; for c in tt ss ff; do \
	  src=$(MODEL_RUNS)/$$c/params-$$c.txt; \
	  test -f $$src || { echo "params: $$src is missing (run signoff sim signoff/rannoch.toml model --corner $$c)" >&2; exit 1; }; \
	  { echo "# Generated file: the model bench's parameter file at corner $$c, copied unchanged below this header by"; \
	    echo "# make params (Makefile) from $$src, written by"; \
	    echo "# signoff sim signoff/rannoch.toml model --corner $$c (build/bin/rbench model, tools/rbench/bench_model.cpp)"; \
	    echo "# at commit $$(git rev-parse --short HEAD), $$(date -u '+%Y-%m-%d'). Every value is from block simulations on transistors"; \
	    echo "# (schematic) in that run, but the filter (spice/lpf.sp's values at the corner's rfac, cfac), the pump"; \
	    echo "# codes (the logic's ICP_RESET) and the pump codes outside pump.measured_codes (each the sum of its legs'"; \
	    echo "# measured currents)."; cat $$src; } > tests/cases/params-$$c.txt; \
	  echo "params: tests/cases/params-$$c.txt"; \
	done

# corner:start (ps, fb lagging positive):largest step of the settling run (ps; at ff 10 ps stopped in
# lockwin from both large starts, 5 ps ran through: runs/loop-large-start.txt)
LARGE_STARTS := tt:1600:10 tt:-1200:10 ss:1600:10 ss:-1200:10 ff:1600:5 ff:-1200:5
LOOP_CELLS := refbuf pfd cp lpf vco div2 fbdiv bias outbuf dutydet lockwin vwin
large-starts: all
	@mkdir -p $(BUILD)/large-starts
	@echo $(LARGE_STARTS) | tr ' ' '\n' | xargs -P $${RANNOCH_JOBS:-3} -I{} sh -c \
	  'c=$$(echo $$1 | cut -d: -f1); p=$$(echo $$1 | cut -d: -f2); m=$$(echo $$1 | cut -d: -f3); \
	   d=$(BUILD)/large-starts/$${c}_$$p; rm -rf $$d; mkdir -p $$d; \
	   RANNOCH_JOBS=1 RANNOCH_LOOP_PHI0_PS=$$p RANNOCH_LOOP_TMAX_PS=$$m $(RBENCH) dev bench:loop-start $$c $$d $(LOOP_CELLS) > $$d.out 2>&1; \
	   echo "exit status $$?" >> $$d.out' sh {}
	@{ echo "# Generated file: make large-starts (Makefile), commit $$(git rev-parse --short HEAD), $$(date -u '+%Y-%m-%d %H:%M UTC'):"; \
	   echo "# each run's printout (rbench dev bench:loop-start CORNER RUNDIR cells, RANNOCH_LOOP_PHI0_PS = start in ps, fb"; \
	   echo "# lagging positive), schematic settling run against the model; summary in runs/loop-large-start.txt"; \
	   for s in $(LARGE_STARTS); do c=$$(echo $$s | cut -d: -f1); p=$$(echo $$s | cut -d: -f2); m=$$(echo $$s | cut -d: -f3); \
	     echo; echo "[$$c, start $$p ps, largest step $$m ps]"; cat $(BUILD)/large-starts/$${c}_$$p.out; done; } \
	  > runs/loop-large-start-runs.txt
	@! grep -q "exit status [1-9]" runs/loop-large-start-runs.txt || { echo "large-starts: a run failed (runs/loop-large-start-runs.txt)" >&2; exit 1; }

# One corner after another, each in its own run folder (signoff sim --out build/band-drift/C, so that
# no run empties another's); the printout is signoff's summary and the bench's own (its folder's
# command.log: every figure, and the reason when it fails), paths made relative to the project.
# Wall time from the clock, core time from /usr/bin/time (user + sys of signoff sim and every child).
# DRIFT_RECORD names the record (another file for a partial run, e.g. DRIFT_CORNERS="ss ff"
# RANNOCH_DRIFT_PAIRS=1: the first pair only, two sweeps a corner).
DRIFT_CORNERS ?= tt ss ff
DRIFT_RECORD ?= runs/band-drift.txt
band-drift: all
	@test -x /usr/bin/time || { echo "band-drift: /usr/bin/time is missing (it measures the core time)" >&2; exit 1; }
	@mkdir -p $(BUILD)/band-drift
	@{ echo "# Generated file: make band-drift (Makefile), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes'), $$(date -u '+%Y-%m-%d %H:%M UTC'):"; \
	   echo "# signoff sim signoff/rannoch.toml drift --corner C --out build/band-drift/C for C in $(DRIFT_CORNERS), one after"; \
	   echo "# another, RANNOCH_JOBS=$${RANNOCH_JOBS:-unset}, RANNOCH_DRIFT_PAIRS=$${RANNOCH_DRIFT_PAIRS:-unset (2)} (build/bin/rbench drift,"; \
	   echo "# tools/rbench/bench_drift.cpp; schematic,"; \
	   echo "# pre-layout); each run's printout and the bench's (command.log), its wall and core time (s; core:"; \
	   echo "# user + sys of signoff sim and its children) and exit status, failures too. Summary: docs/notes/vco-band-drift.md"; } \
	  > $(DRIFT_RECORD)
	@rc=0; for c in $(DRIFT_CORNERS); do \
	  d=$(BUILD)/band-drift/$$c; rm -rf $$d; t0=$$(date +%s); \
	  /usr/bin/time -f "%U %S" -o $$d.time signoff sim signoff/rannoch.toml drift --corner $$c --out $$d > $$d.out 2>&1; \
	  s=$$?; t1=$$(date +%s); log=$$d/spec/drift/$$c/command.log; \
	  { echo; echo "[$$c] $$(date -u -d @$$t0 '+%Y-%m-%d %H:%M UTC')"; cat $$d.out; \
	    echo "# the bench's printout ($$log):"; if test -f $$log; then cat $$log; else echo "# (none: no command.log)"; fi; \
	    echo "# wall $$((t1 - t0)) s, core $$(tail -1 $$d.time | awk '{printf "%.0f", $$1 + $$2}') s, exit status $$s"; } \
	    | sed "s|$(CURDIR)/||g" >> $(DRIFT_RECORD); \
	  test $$s -eq 0 || rc=1; \
	done; test $$rc -eq 0 || { echo "band-drift: a run failed ($(DRIFT_RECORD))" >&2; exit 1; }

# The corners drawn (docs/plots/tuning-curves.gp reads the same list); each from the osc bench's run
# folder of `signoff sim signoff/rannoch.toml osc --corner C --out build/osc-C`.
TUNING_CORNERS := tt
tuning-tables:
	@set -e; for c in $(TUNING_CORNERS); do \
	  src=$(BUILD)/osc-$$c/spec/osc/$$c/osc_tuning_curves.txt; \
	  test -f $$src || { echo "tuning-tables: $$src is missing (run signoff sim signoff/rannoch.toml osc --corner $$c --out build/osc-$$c)" >&2; exit 1; }; \
	  { echo "# Generated file: the osc bench's tuning table at corner $$c, copied unchanged below this header by"; \
	    echo "# make tuning-tables (Makefile) from $$src, written by"; \
	    echo "# signoff sim signoff/rannoch.toml osc --corner $$c --out build/osc-$$c (build/bin/rbench osc, tools/rbench/bench_osc.cpp)"; \
	    echo "# at commit $$(git rev-parse --short HEAD), $$(date -u '+%Y-%m-%d'); schematic (pre-layout). Plotted by"; \
	    echo "# docs/plots/tuning-curves.gp."; cat $$src; } > docs/plots/tuning-curves-$$c.txt; \
	  echo "tuning-tables: docs/plots/tuning-curves-$$c.txt"; \
	done

plots:
	gnuplot docs/plots/lock-transient.gp
	gnuplot docs/plots/tuning-curves.gp

clean:
	rm -rf $(BUILD)

-include $(MEAS_OBJ:.o=.d) $(RBENCH_OBJ:.o=.d) $(TEST_OBJ:.o=.d) $(JRULE_OBJ:.o=.d)
