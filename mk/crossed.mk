# =============================================================================
# crossed.mk : block benches at the crossed corners
# =============================================================================
.PHONY: crossed crossed-summary

# ------------------------------------------------------------------ benches ----
# The runner makes the netlists itself before each group of runs.
crossed: $(VENV)/.installed
	$(PYTHON) scripts/crossed.py

crossed-summary: $(VENV)/.installed
	$(PYTHON) scripts/crossed.py --summary
