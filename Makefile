# ----------------------------------------------------------------------------
# Makefile    ORPAL build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

.PHONY: all test pytest signoff loop clean

all: test

# Block fragments
-include rtl/rtl.mk

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p $(BUILD)
	@set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done
	@echo "Pending rows (signoff/pending):"; cat signoff/pending

clean:
	rm -rf $(BUILD)
