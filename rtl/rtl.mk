# ----------------------------------------------------------------------------
# rtl.mk    loop logic: co-simulation library, gain LUT and tests
# ----------------------------------------------------------------------------

RTL_SOURCES  := rtl/accumulator.sv rtl/gain_lut.sv rtl/dac_modulator.sv rtl/dwa.sv \
                rtl/lfsr.sv rtl/loop_logic.sv rtl/orpal_loop_cosim.sv
RTL_INCLUDES := rtl/gain_lut_table.svh
COSIM_DIR    := $(BUILD)/cosim
COSIM_LIB    := $(COSIM_DIR)/orpal_loop_cosim.so

LOGIC_SOURCES := $(filter-out rtl/orpal_loop_cosim.sv,$(RTL_SOURCES)) \
                 rtl/regs.sv rtl/sequencer.sv rtl/vco_counter.sv rtl/band_search.sv \
                 rtl/loop_release.sv rtl/lock_detect.sv rtl/track.sv rtl/word_ramp.sv \
                 rtl/duty_trim.sv rtl/orpal_logic.sv
LOGIC_COSIM_DIR := $(BUILD)/cosim_logic
LOGIC_COSIM_LIB := $(LOGIC_COSIM_DIR)/orpal_logic_cosim.so

.PHONY: cosim cosim-smoke cosim-logic gain-lut logic-lint logic-test

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v file it is given, so the
# wrapper goes in under that name through a link.
$(COSIM_LIB): $(RTL_SOURCES) $(RTL_INCLUDES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(CURDIR)/rtl/orpal_loop_cosim.sv $(COSIM_DIR)/orpal_loop_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module orpal_loop_cosim --build-jobs 4 \
	    -I$(CURDIR)/rtl orpal_loop_cosim.v \
	    $(addprefix $(CURDIR)/,$(filter-out rtl/orpal_loop_cosim.sv,$(RTL_SOURCES))) \
	    < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# The whole logic top, built the same way into a library of its own
cosim-logic: $(LOGIC_COSIM_LIB)

$(LOGIC_COSIM_LIB): $(LOGIC_SOURCES) rtl/orpal_logic_cosim.sv $(RTL_INCLUDES)
	rm -rf $(LOGIC_COSIM_DIR)
	mkdir -p $(LOGIC_COSIM_DIR)
	ln -s $(CURDIR)/rtl/orpal_logic_cosim.sv $(LOGIC_COSIM_DIR)/orpal_logic_cosim.v
	cd $(LOGIC_COSIM_DIR) && ngspice vlnggen -- --top-module orpal_logic_cosim --build-jobs 2 \
	    -I$(CURDIR)/rtl orpal_logic_cosim.v $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) \
	    < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(LOGIC_COSIM_DIR)/vlnggen.log; exit 1; }

cosim-smoke: $(COSIM_LIB)
	sed 's|\$$ROOT|$(CURDIR)|g' tests/cases/cosim_smoke.sp > $(COSIM_DIR)/cosim_smoke.sp
	cd $(COSIM_DIR) && ngspice -b cosim_smoke.sp

gain-lut:
	$(PYTHON) python/orpal/gen_gain_lut.py

logic-lint:
	verilator --lint-only -Wall -Irtl --top-module orpal_loop_cosim $(RTL_SOURCES)
	verilator --lint-only -Wall -Irtl --top-module orpal_logic $(LOGIC_SOURCES)
	verilator --lint-only -Wall -Irtl --top-module orpal_logic_cosim $(LOGIC_SOURCES) \
	    rtl/orpal_logic_cosim.sv
	verilator --lint-only -Wall -Irtl --top-module cycles_cosim $(LOGIC_SOURCES) \
	    rtl/orpal_logic_cosim.sv benches/cycles/cycles_cosim.sv

logic-test:
	$(PYTHON) -m pytest -q tests/test_logic.py tests/test_logic_reset.py tests/test_logic_units.py \
	    tests/test_logic_cosim.py
