# rannoch-clock: build of the C++ measurement library, the bench driver and the unit tests.
#
#   make          build/lib/libmeas.a, build/bin/rbench, build/bin/meas_tests, build/bin/jrule
#                 (the junction rule of spice/README.md: `jrule apply FILE...`, `jrule check FILE...`)
#                 and, from mk/*.mk, build/cosim/loop_cosim.so and build/osdi/step_window.osdi (the
#                 spe bench's step window, OpenVAF)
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
#   make wires    the wire study, outside CI: each bench that a row names (loop, pfdcp, model, spe,
#                 dcc, osc; logic has no corners and no wire load) at tt, ss and ff, once with the
#                 corner's own loads and once with cwl and cwx doubled (--at cwl=0.3e-15 --at
#                 cwx=2e-15): `signoff sim signoff/rannoch.toml BENCH --corner C -j 1 --out
#                 build/wires/LOADS/BENCH-C [--at ...]`, 36 runs, WIRES_JOBS of them at once (default
#                 2; each bench's ngspice processes set by RANNOCH_JOBS), each timed by GNU time into
#                 build/wires/LOADS/BENCH-C.status; then runs/wires.md (build/bin/wirestab wires:
#                 each row's figure, margins with both loads and their move, the worst moves first)
#                 and each run's printout and status in runs/wires-runs.txt, failures too. Fails when
#                 a figure has no value. About 3.5 core-hours (runs/ci-times.txt); WIRES_BENCHES,
#                 WIRES_CORNERS, WIRES_TABLE and WIRES_RECORD narrow a run or move its record
#   make crossings  each block's shortest bench (model: fbdiv, lockwin, vwin; spe: refbuf, pfd, cp;
#                 dcc: dutydet; osc: vco, div2, bias, outbuf, lpf) at the four crossings of the ranges
#                 (ss at -40 C; ff at 125 C and 0.665 V; ss with rfac 0.85, cfac 0.90; ff with rfac
#                 1.15, cfac 1.10: `signoff sim ... --corner ss --at temp=-40` and so on), 16 runs,
#                 CROSS_JOBS at once (default 2), into build/crossings/BENCH-CROSSING; then
#                 runs/crossings.md (build/bin/wirestab crossings: each row against its limit at each
#                 crossing, pass or fail, the cells each bench covers) and runs/crossings-runs.txt.
#                 Fails when a figure has no value or a leaf cell is in no bench. About 70 core-minutes;
#                 CROSS_BENCHES, CROSSINGS, CROSS_TABLE and CROSS_RECORD narrow a run or move its record
#   make band-drift  the oscillator's band drift (bench drift: the band picked at one temperature-and-
#                 supply extreme, vctrl at the opposite, 3.0-4.8 GHz) at tt, ss and ff one after
#                 another (design-time, about 19 minutes of one thread a corner, outside CI); each
#                 run's printout, wall and core time and exit status in runs/band-drift.txt, failures too
#   make tuning-tables  docs/plots/tuning-curves-tt.txt (the plot's data) from the osc bench's
#                 osc_tuning_curves.txt of `signoff sim signoff/rannoch.toml osc --corner tt --out
#                 build/osc-tt` run in this tree; fails when the file is missing
#   make plots    docs/plots/*.png from the last recorded runs and tables (needs gnuplot): the lock
#                 transient, the tuning curves, the oscillator's and the loop's phase noise by source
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

.PHONY: all unit test lock-tt loop-tt settle-ss params large-starts wires wires-runs wires-table crossings band-drift tuning-tables plots clean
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

# The wire study and the crossings (outside CI). Each run is one `signoff sim` of one bench at one
# point into its own --out folder (signoff empties only that folder), timed by GNU time into
# FOLDER.status ("exit N wall S user S sys S"; core time = user + sys of signoff, rbench and every
# ngspice run they waited for); its printout goes to FOLDER.out. A run that fails is recorded as
# it is, and wirestab then reports the figures it left without a value and exits 1. The commit is
# taken when the runs start; uncommitted changes are said.
STUDY_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . 2>/dev/null || echo ' with uncommitted changes')
# one run: $$1 = folder, $$2 = bench, $$3 = corner, $$4... = --at arguments
STUDY_RUN = d=$$1; b=$$2; c=$$3; shift 3; rm -rf $$d $$d.status $$d.out; \
  /usr/bin/time -o $$d.status -f "exit %x wall %e user %U sys %S" \
    signoff sim signoff/rannoch.toml $$b --corner $$c -j 1 --out $$d "$$@" > $$d.out 2>&1; \
  echo "$$d: $$(tail -1 $$d.status)"

# longest first (CI run 8's core-seconds a corner: loop and pfdcp about 580, model 330, spe 190-520,
# dcc 190-250, osc 115)
# On N cores: WIRES_JOBS x RANNOCH_JOBS about N. Each run keeps its bench's signoff time-out
# (minutes in signoff/rannoch.toml) on its wall time: with RANNOCH_JOBS=1 the spe bench at ff (518
# core-seconds in CI run 8, the loaded machine of CI run 6 took 1.4-1.9 times the core-seconds)
# comes near its 12 minutes; RANNOCH_JOBS=2 or 3 keeps it clear.
WIRES_BENCHES ?= loop pfdcp model spe dcc osc
WIRES_CORNERS ?= tt ss ff
WIRES_JOBS    ?= 2
WIRES_TABLE   ?= runs/wires.md
WIRES_RECORD  ?= runs/wires-runs.txt
WIRES_DIR     := $(BUILD)/wires
# twice the limits file's cwl (0.15e-15) and cwx (1.0e-15), the same at every corner; wirestab
# checks each doubled run's values.csv against twice the corner's own
WIRES_DOUBLE  := --at cwl=0.3e-15 --at cwx=2e-15
# WIRES_SINGLE_FROM=DIR: the corners' own loads are not run again but read from a whole `signoff run`
# of the same commit (DIR its log folder, e.g. a CI clone's build/signoff/rannoch): wirestab split
# writes its values.csv lines of each bench and corner, and the bench's rbench_wall_s and
# rbench_core_s from its command.log, as that run's folder and status
WIRES_SINGLE_FROM ?=
WIRES_LOADS   := $(if $(WIRES_SINGLE_FROM),double,single double)
# wires = wires-runs, then wires-table (each may be made alone: the runs while a CI run of the same
# commit is still to come, the table from both once it has ended)
wires: wires-runs
	$(MAKE) wires-table
wires-runs: all
	@rm -rf $(WIRES_DIR); mkdir -p $(WIRES_DIR)/single $(WIRES_DIR)/double
	@echo "$(STUDY_COMMIT)" > $(WIRES_DIR)/commit; date -u '+%Y-%m-%d %H:%M UTC' > $(WIRES_DIR)/start
	@for b in $(WIRES_BENCHES); do for c in $(WIRES_CORNERS); do for l in $(WIRES_LOADS); do echo $$l:$$b:$$c; done; done; done | \
	  xargs -P $(WIRES_JOBS) -I{} sh -c 'IFS=:; set -- $$1; unset IFS; \
	    if [ $$1 = double ]; then set -- $(WIRES_DIR)/$$1/$$2-$$3 $$2 $$3 $(WIRES_DOUBLE); \
	    else set -- $(WIRES_DIR)/$$1/$$2-$$3 $$2 $$3; fi; $(STUDY_RUN)' sh {}
	@date -u '+%Y-%m-%d %H:%M UTC' > $(WIRES_DIR)/end
wires-table: all
	$(if $(WIRES_SINGLE_FROM),$(WIRESTAB) split --limits signoff/rannoch.limits.toml --run $(WIRES_SINGLE_FROM) \
	  --benches "$(WIRES_BENCHES)" --corners "$(WIRES_CORNERS)" --out $(WIRES_DIR)/single)
	@{ echo "# Generated file: make wires (Makefile), runs from $$(cat $(WIRES_DIR)/start) to $$(cat $(WIRES_DIR)/end),"; \
	   echo "# commit $$(cat $(WIRES_DIR)/commit): each run's printout (signoff sim signoff/rannoch.toml BENCH --corner C"; \
	   echo "# -j 1 --out build/wires/LOADS/BENCH-C, doubled loads: $(WIRES_DOUBLE)) and its status"; \
	   echo "# (GNU time: exit status, wall, user and sys seconds); the table is $(WIRES_TABLE)"; \
	   $(if $(WIRES_SINGLE_FROM),echo "# The corners' own loads: read from the whole signoff run $(WIRES_SINGLE_FROM) (wirestab split), not run here";) \
	   for b in $(WIRES_BENCHES); do for c in $(WIRES_CORNERS); do for l in single double; do d=$(WIRES_DIR)/$$l/$$b-$$c; \
	     echo; echo "[$$b at $$c, $$l loads]"; cat $$d.out; cat $$d.status; done; done; done; } > $(WIRES_RECORD)
	$(WIRESTAB) wires --limits signoff/rannoch.limits.toml --config signoff/rannoch.toml \
	  --benches "$(WIRES_BENCHES)" --corners "$(WIRES_CORNERS)" --single $(WIRES_DIR)/single --double $(WIRES_DIR)/double \
	  --commit "$$(cat $(WIRES_DIR)/commit)" --date "runs from $$(cat $(WIRES_DIR)/start) to $$(cat $(WIRES_DIR)/end)" \
	  --out $(WIRES_TABLE)

# Each leaf cell's shortest bench among those that list it in signoff/rannoch.toml (CI run 8's
# core-seconds): refbuf, pfd, cp spe; vco, div2, bias, outbuf, lpf osc; dutydet dcc; fbdiv, lockwin,
# vwin model (pfdcp and loop, which list some of them too, take longer). wirestab fails when a cell
# is in none of CROSS_BENCHES. A crossing is NAME:CORNER:CHANGES, the changes joined by '+', each
# given to signoff as --at NAME=VALUE (which sets the header's .temp or .param and SIGNOFF_<NAME>).
CROSS_BENCHES ?= model spe dcc osc
CROSSINGS     ?= ss-cold:ss:temp=-40 ff-hot-low:ff:temp=125+vdd=0.665 ss-rc-low:ss:rfac=0.85+cfac=0.90 \
                 ff-rc-high:ff:rfac=1.15+cfac=1.10
CROSS_JOBS    ?= 2
CROSS_TABLE   ?= runs/crossings.md
CROSS_RECORD  ?= runs/crossings-runs.txt
CROSS_DIR     := $(BUILD)/crossings
crossings: all
	@rm -rf $(CROSS_DIR); mkdir -p $(CROSS_DIR)
	@echo "$(STUDY_COMMIT)" > $(CROSS_DIR)/commit; date -u '+%Y-%m-%d %H:%M UTC' > $(CROSS_DIR)/start
	@for b in $(CROSS_BENCHES); do for x in $(CROSSINGS); do echo $$b:$$x; done; done | \
	  xargs -P $(CROSS_JOBS) -I{} sh -c 'IFS=:; set -- $$1; unset IFS; b=$$1; n=$$2; c=$$3; \
	    IFS=+; set -- $$4; unset IFS; for a in "$$@"; do set -- "$$@" --at "$$a"; shift; done; \
	    set -- $(CROSS_DIR)/$$b-$$n $$b $$c "$$@"; $(STUDY_RUN)' sh {}
	@{ echo "# Generated file: make crossings (Makefile), runs from $$(cat $(CROSS_DIR)/start) to $$(date -u '+%Y-%m-%d %H:%M UTC'),"; \
	   echo "# commit $$(cat $(CROSS_DIR)/commit): each run's printout (signoff sim signoff/rannoch.toml BENCH --corner C"; \
	   echo "# --at ... -j 1 --out build/crossings/BENCH-CROSSING) and its status (GNU time: exit status, wall,"; \
	   echo "# user and sys seconds); the table is $(CROSS_TABLE)"; \
	   for b in $(CROSS_BENCHES); do for x in $(CROSSINGS); do n=$${x%%:*}; d=$(CROSS_DIR)/$$b-$$n; \
	     echo; echo "[$$b at $$x]"; cat $$d.out; cat $$d.status; done; done; } > $(CROSS_RECORD)
	$(WIRESTAB) crossings --limits signoff/rannoch.limits.toml --config signoff/rannoch.toml \
	  --benches "$(CROSS_BENCHES)" --crossings "$(CROSSINGS)" --runs $(CROSS_DIR) \
	  --commit "$$(cat $(CROSS_DIR)/commit)" --date "runs from $$(cat $(CROSS_DIR)/start) to $$(date -u '+%Y-%m-%d %H:%M UTC')" \
	  --out $(CROSS_TABLE)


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
	gnuplot docs/plots/vco-noise.gp
	gnuplot docs/plots/phase-noise.gp

clean:
	rm -rf $(BUILD)

-include $(MEAS_OBJ:.o=.d) $(RBENCH_OBJ:.o=.d) $(TEST_OBJ:.o=.d) $(JRULE_OBJ:.o=.d)
