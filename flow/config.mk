# =============================================================================
# config.mk : jardq_ctrl through the ASAP7 flow
# =============================================================================
JARDQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JARDQ_ROOT := $(abspath $(JARDQ_FLOW)/..)

# ----------------------------------------------------------------- design ----
export PLATFORM           = asap7
export DESIGN_NAME        = jardq_ctrl
export VERILOG_FILES      = $(addprefix $(JARDQ_ROOT)/rtl/, \
                              rx_deser.sv prbs7.sv pd_ctrl.sv train_seq.sv regs.sv jardq_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
# The FIFO rows load through OPENROAD_CLKGATE, which the platform's map file
# makes the library's integrated clock gate only with this define; without
# it the map passes the clock straight through and every row would load.
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
export SDC_FILE           = $(JARDQ_FLOW)/constraint.sdc

# -------------------------------------------------------------- libraries ----
export ASAP7_USE_VT       = LVT
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# -------------------------------------------------------------- floorplan ----
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2

# -------------------------------------------------------------- placement ----
# A site of padding keeps cells from abutting. The router's pin access checks
# every pair of abutting cells against each other, and on ASAP7 that check
# cost 45 CPU-minutes over the two routing stages.
export PLACE_DENSITY                      = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_TIMING_DRIVEN                  = 0
export GPL_ROUTABILITY_DRIVEN             = 0

# ---------------------------------------------------------------- routing ----
export FASTROUTE_TCL = $(JARDQ_FLOW)/fastroute.tcl

# ---------------------------------------------------------- timing repair ----
export HOLD_SLACK_MARGIN  = 25
export SKIP_LAST_GASP     = 1

# The SDC is read again once the tree is built, ahead of the timing repair.
# The flow drops SDC_FILE before that stage, so the hook finds it by its own
# name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(JARDQ_FLOW)/post_cts.tcl
export JARDQ_SDC              = $(JARDQ_FLOW)/constraint.sdc

# ---------------------------------------------------------------- reports ----
export SKIP_REPORT_METRICS  = 1
export PRE_FINAL_REPORT_TCL = $(JARDQ_FLOW)/final_report.tcl

# ---------------------------------------------------------------- machine ----
# At most four threads: eight on this 8-core machine doubled the CPU of
# global placement (448 s against 174 to 203 s) for little wall time.
export NUM_CORES         ?= $(shell nproc | awk '{ print ($$1 < 4 ? $$1 : 4) }')
