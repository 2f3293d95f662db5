# =============================================================================
# plots.mk : datasheet plots from a sign-off run
# =============================================================================
.PHONY: plots

RUN    ?= build/signoff/jardq
LAYOUT ?= build/flow/results/asap7/jardq_ctrl/base/6_final.gds

# ------------------------------------------------------------------- plots ----
# LAYOUT=none leaves the layout out, and says so.
plots: $(VENV)/.installed
	$(PYTHON) scripts/plots.py --run $(RUN) --layout $(LAYOUT) $(if $(LYP),--lyp $(LYP))
