# ----------------------------------------------------------------------------
# Makefile    ORPAL build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
CONFIG  := signoff/orpal.toml
LOOPRUN := $(BUILD)/signoff/orpal.sim.loop_whole/spec/loop_whole/tt
SWAPRUN := $(BUILD)/signoff/orpal.sim.loop_swap/spec/loop_swap/tt

.PHONY: all test pytest signoff loop loop-swap behavioural clean

all: test

# Block fragments
-include rtl/rtl.mk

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
# Closed loop on transistors
# ----------------------------------------------------------------------------

loop: cosim
	$(SIGNOFF) sim $(CONFIG) loop_whole --corner tt
	$(PYTHON) python/orpal/plot_loop.py $(LOOPRUN) doc/plots/lock_transient.png

loop-swap: cosim
	$(SIGNOFF) sim $(CONFIG) loop_swap --corner tt
	$(PYTHON) python/orpal/plot_loop.py $(SWAPRUN) $(BUILD)/lock_transient_swap.png \
	    --title "ORPAL lock transient, N = 9.6 with swap, transistor loop at tt"

# ----------------------------------------------------------------------------
# Behavioural loop with the real logic
# ----------------------------------------------------------------------------

behavioural: cosim
	$(PYTHON) sim/behavioural/run_loop.py

clean:
	rm -rf $(BUILD)
