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
