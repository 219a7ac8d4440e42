# mk/stepwin.mk: the step window of the spe bench's PFD decks (included by the Makefile).
#
#   build/osdi/step_window.osdi   benches/step_window.va compiled by OpenVAF; benches/spe_loop.sp
#                                 and benches/spe_search.sp load it with pre_osdi
#
# A missing openvaf fails the build here, naming it; the decks fail, naming the file, without the
# library.

STEPWIN_OSDI := $(BUILD)/osdi/step_window.osdi

all: $(STEPWIN_OSDI)

$(STEPWIN_OSDI): benches/step_window.va mk/stepwin.mk
	@mkdir -p $(dir $@)
	@command -v openvaf >/dev/null || { echo "mk/stepwin.mk: openvaf (OpenVAF, the Verilog-A compiler) is not on PATH" >&2; exit 1; }
	openvaf $< -o $@ > $(dir $@)step_window.log 2>&1 || { cat $(dir $@)step_window.log >&2; exit 1; }
