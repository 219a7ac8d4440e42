# mk/wires.mk: the tables of the wire study and the crossings (included by the Makefile).
#
#   build/lib/libwires.a   tools/wires/wires.cpp: reads the limits file, the configuration and each
#                          run's spec/values.csv and status; margins, moves and the markdown tables
#   build/bin/wirestab     tools/wires/main.cpp: `wirestab wires ...` writes runs/wires.md,
#                          `wirestab crossings ...` runs/crossings.md (make wires, make crossings)
#
# The library is appended to TEST_LIBS (tests/unit/test_wires.cpp).

WIRES_LIB_OBJ := $(call obj,tools/wires/wires.cpp)
WIRES_MAIN_OBJ := $(call obj,tools/wires/main.cpp)
LIBWIRES      := $(BUILD)/lib/libwires.a
WIRESTAB      := $(BUILD)/bin/wirestab

CPPFLAGS  += -Itools/wires
TEST_LIBS += $(LIBWIRES)

all: $(WIRESTAB)

$(LIBWIRES): $(WIRES_LIB_OBJ)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(WIRESTAB): $(WIRES_MAIN_OBJ) $(LIBWIRES) $(LIBMEAS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(WIRES_MAIN_OBJ) $(LIBWIRES) $(LIBMEAS)

-include $(WIRES_LIB_OBJ:.o=.d) $(WIRES_MAIN_OBJ:.o=.d)
