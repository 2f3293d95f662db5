# =============================================================================
# final_report.tcl : timing and power report of the finished layout
# =============================================================================

# Metrics are skipped at every earlier stage, where report_power alone costs
# about 20 s a corner. The finished layout gets the flow's full report.
set ::env(SKIP_REPORT_METRICS) 0
