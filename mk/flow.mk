# =============================================================================
# flow.mk : logic through the ASAP7 flow to layout
# =============================================================================
.PHONY: flow

FLOW_LAST ?= finish

# ------------------------------------------------------------------- flow ----
# The script clears this make's flags and venv before it calls the flow.
# FLOW_LAST=grt ends it at global routing, as CI does.
flow:
	FLOW_LAST=$(FLOW_LAST) bash flow/flow.sh
