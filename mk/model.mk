# =============================================================================
# model.mk : link model, budget and parameters of the logic bench
# =============================================================================
MODEL_BENCH = $(PYTHON) -m jardq.modelbench
PARAMS_DIR  = tb/params

.PHONY: model budget params params-all

# ------------------------------------------------------------------- model ----
model: $(VENV)/.installed netlist
	$(MODEL_BENCH) --corner $(CORNER)

budget: $(VENV)/.installed netlist
	$(MODEL_BENCH) --corner $(CORNER) --budget

# -------------------------------------------------------------- parameters ----
params: $(VENV)/.installed netlist
	$(MODEL_BENCH) --corner $(CORNER) --params $(PARAMS_DIR)/$(CORNER).txt

params-all:
	for corner in tt ss ff ss_wire2x; do $(MAKE) params CORNER=$$corner || exit 1; done
