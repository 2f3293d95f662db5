# =============================================================================
# wire2x.mk : margins with every wire load doubled
# =============================================================================
.PHONY: wire2x wire2x-table

# ------------------------------------------------------------------ benches ----
wire2x: $(VENV)/.installed netlist logic-build
	$(PYTHON) scripts/wire2x.py --plot doc/wire2x_margin.png

wire2x-table: $(VENV)/.installed
	$(PYTHON) scripts/wire2x.py --summary
