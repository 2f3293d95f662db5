# =============================================================================
# datasheet.mk : the datasheet from the sign-off run and records
# =============================================================================
.PHONY: datasheet

BUILD ?= build
OUT   ?= doc/datasheet.rst

# --------------------------------------------------------------- datasheet ----
# BUILD holds the sign-off run (signoff/jardq), ci_run.txt and the flow's
# cpu.txt, as .ci/run leaves them; the records are doc/runs.
datasheet: $(VENV)/.installed
	$(PYTHON) scripts/datasheet.py --build $(BUILD) --out $(OUT)
