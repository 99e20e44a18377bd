# ----------------------------------------------------------------------------
# Makefile    ORPAL build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
CONFIG  := signoff/orpal.toml
LOOPDIR := $(BUILD)/loop
.PHONY: all test pytest signoff loop loop-whole loop-swap behavioural crossings cosim-cycles clean

all: test

# Block fragments
-include rtl/rtl.mk
-include tests/logic/logic.mk

# Loop logic with the settling run's behavioural divider and delay cell
SETTLE_DIR     := $(BUILD)/cosim_settle
SETTLE_LIB     := $(SETTLE_DIR)/settle_cosim.so
SETTLE_SOURCES := benches/settle/settle_cosim.sv benches/settle/settle_dividers.sv

$(SETTLE_LIB): $(SETTLE_SOURCES) $(RTL_SOURCES) $(RTL_INCLUDES)
	rm -rf $(SETTLE_DIR)
	mkdir -p $(SETTLE_DIR)
	ln -s $(CURDIR)/benches/settle/settle_cosim.sv $(SETTLE_DIR)/settle_cosim.v
	cd $(SETTLE_DIR) && ngspice vlnggen -- --top-module settle_cosim --build-jobs 2 \
	    -I$(CURDIR)/rtl settle_cosim.v $(CURDIR)/benches/settle/settle_dividers.sv \
	    $(addprefix $(CURDIR)/,$(RTL_SOURCES)) \
	    < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(SETTLE_DIR)/vlnggen.log; exit 1; }

cosim: $(SETTLE_LIB)

# Whole logic with the ten-cycle run's pre-roll clock
CYCLES_DIR := $(BUILD)/cosim_cycles
CYCLES_LIB := $(CYCLES_DIR)/cycles_cosim.so

$(CYCLES_LIB): benches/cycles/cycles_cosim.sv rtl/orpal_logic_cosim.sv $(LOGIC_SOURCES) $(RTL_INCLUDES)
	rm -rf $(CYCLES_DIR)
	mkdir -p $(CYCLES_DIR)
	ln -s $(CURDIR)/benches/cycles/cycles_cosim.sv $(CYCLES_DIR)/cycles_cosim.v
	cd $(CYCLES_DIR) && ngspice vlnggen -- --top-module cycles_cosim --build-jobs 2 \
	    -I$(CURDIR)/rtl cycles_cosim.v $(CURDIR)/rtl/orpal_logic_cosim.sv \
	    $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) \
	    < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(CYCLES_DIR)/vlnggen.log; exit 1; }

cosim: $(CYCLES_LIB)

cosim-cycles: $(CYCLES_LIB)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff run on every configuration in signoff/
signoff: cosim
	@mkdir -p $(BUILD)
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    log=$(BUILD)/signoff-$$(basename $$config .toml).log; \
	    $(SIGNOFF) run $$config > $$log 2>&1 || true; \
	    cat $$log; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

# The settling run and the ten-cycle run at tt, and the lock transient
loop: cosim
	$(SIGNOFF) sim $(CONFIG) settle cycles --corner tt --out $(LOOPDIR)
	$(PYTHON) python/orpal/plot_loop.py $(LOOPDIR)/spec/settle/tt/settle.txt \
	    doc/plots/lock_transient.png \
	    --title "ORPAL lock transient, settling run at tt (behavioural oscillator and dividers)"

# The whole transistor loop, settled plus 100 cycles (hours of CPU)
loop-whole: cosim
	$(SIGNOFF) sim $(CONFIG) loop_whole --corner tt --out $(BUILD)/loop_whole
	$(PYTHON) python/orpal/plot_loop.py $(BUILD)/loop_whole/spec/loop_whole/tt/loop.txt \
	    $(BUILD)/lock_transient_whole.png --title "ORPAL lock transient, whole transistor loop at tt"

# N = 9.6 with swapping, as a settling run
loop-swap: cosim
	$(SIGNOFF) sim $(CONFIG) settle_swap --corner tt --out $(BUILD)/loop_swap
	$(PYTHON) python/orpal/plot_loop.py $(BUILD)/loop_swap/spec/settle_swap/tt/settle.txt \
	    $(BUILD)/lock_transient_swap.png --title "ORPAL lock transient, N = 9.6 with swap, settling run at tt"

# ----------------------------------------------------------------------------
# Behavioural loop with the real logic
# ----------------------------------------------------------------------------

behavioural: cosim
	$(PYTHON) sim/behavioural/run_loop.py

# ----------------------------------------------------------------------------
# Corner crossings, outside CI
# ----------------------------------------------------------------------------

JOBS ?= 2

# Each block bench at the crossings, declared as corners of a configuration
# under build/crossings; writes doc/crossings.rst
crossings:
	$(PYTHON) python/orpal/crossings.py --out $(BUILD)/crossings --jobs $(JOBS) \
	    $(addprefix --bench ,$(BENCHES)) $(addprefix --crossing ,$(CROSSINGS))

clean:
	rm -rf $(BUILD)
