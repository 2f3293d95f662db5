# =============================================================================
# datasheet.mk : the datasheet and README from the sign-off run
# =============================================================================
.PHONY: datasheet

BUILD      ?= build
OUT        ?= doc/datasheet.rst
README_OUT ?= README.md

# --------------------------------------------------------------- datasheet ----
# BUILD holds the sign-off run (signoff/jardq), ci_run.txt and the flow's
# cpu.txt, as .ci/run leaves them; the records are doc/runs.
datasheet: $(VENV)/.installed
	$(PYTHON) scripts/datasheet.py --build $(BUILD) --out $(OUT)
	$(PYTHON) scripts/datasheet.py --build $(BUILD) --source README.md.in --out $(README_OUT) --markdown
