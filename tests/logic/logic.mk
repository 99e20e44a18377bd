# ----------------------------------------------------------------------------
# logic.mk    logic bench: plant parameters and the cocotb run
# ----------------------------------------------------------------------------

LOGIC_PLANT_DIR     := $(BUILD)/logic_plant
LOGIC_PLANT_CORNERS := tt ss ff
LOGIC_BENCH_DIR     := $(BUILD)/logic_bench

.PHONY: logic-plant logic-bench

# The model bench writes its dump before its own figures, so a run that fails
# later still gives the plant. The generator fails on a folder without a dump.
logic-plant:
	@set -e; for corner in $(LOGIC_PLANT_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(LOGIC_PLANT_DIR)/$$corner || true; \
	    $(PYTHON) python/orpal/gen_logic_plant.py $(LOGIC_PLANT_DIR)/$$corner/spec/model/$$corner \
	        --corner $$corner --out tests/cases/logic_plant_$$corner.json; \
	done

logic-bench:
	$(PYTHON) python/orpal/logic_bench.py $(LOGIC_BENCH_DIR)
