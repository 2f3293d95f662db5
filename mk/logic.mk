# =============================================================================
# logic.mk : logic bench, training run and reset test
# =============================================================================
LOGIC_RTL   = rtl/rx_deser.sv rtl/prbs7.sv rtl/pd_ctrl.sv rtl/train_seq.sv rtl/regs.sv rtl/jardq_ctrl.sv
LOGIC_MODEL = tb/model/OPENROAD_CLKGATE.sv tb/model/model_pkg.sv tb/model/dram_model.sv tb/model/byte_model.sv
LOGIC_BENCH = build/tb/obj/jardq_tb
LOGIC_PY   ?= $(if $(PYTHON),$(PYTHON),.venv/bin/python)

# The C++ is built at -O0: the bench runs in seconds, while -Os takes minutes
# to compile the unrolled models.
VERILATOR_BENCH = --binary --timing -Wno-fatal -Wno-lint -Wno-style \
                  --no-sched-zero-delay --timescale 1ps/1fs --unroll-count 8 \
                  -CFLAGS -O0 -j 2

.PHONY: logic train-run reset

$(LOGIC_BENCH): $(LOGIC_RTL) $(LOGIC_MODEL) tb/jardq_tb.sv mk/logic.mk
	@mkdir -p build/tb
	verilator $(VERILATOR_BENCH) --top-module jardq_tb -Mdir build/tb/obj -o jardq_tb \
	    $(LOGIC_RTL) $(LOGIC_MODEL) tb/jardq_tb.sv > build/tb/verilate.log 2>&1 \
	    || { tail -40 build/tb/verilate.log; exit 1; }

# ----------------------------------------------------------------- bench ----
logic: $(LOGIC_BENCH)
	python3 tb/run_logic.py $(LOGIC_BENCH) tb/params tb/misses.txt

# -------------------------------------------------------- training run ----
train-run: $(LOGIC_BENCH)
	@test -n "$(PARAMS)" || { echo "train-run: PARAMS=file is required" >&2; exit 1; }
	@test -f "$(PARAMS)" || { echo "train-run: no parameter file $(PARAMS)" >&2; exit 1; }
	@test -n "$(CODES)"  || { echo "train-run: CODES=file is required" >&2; exit 1; }
	$(LOGIC_BENCH) +verilator+quiet +params=$(PARAMS) +codes=$(CODES) $(if $(TRACE),+trace=$(TRACE))
	$(if $(PLOT),$(LOGIC_PY) tb/plot_trace.py $(TRACE) $(PLOT))

# ------------------------------------------------------ gate start sweep ----
# Training from six start codes against gate start phases of -350 to 1450 ps
# in 50 ps steps, at each corner's parameters. It gates nothing and prints
# each corner's failures, cases and longest training.
.PHONY: gate-sweep
gate-sweep: $(LOGIC_BENCH)
	@for corner in tt ss ff ss_wire2x; do \
	    $(LOGIC_BENCH) +verilator+quiet +dir=tb/params +sweep=$$corner > build/tb/sweep_$$corner.log || exit 1; \
	    python3 tb/sweep_summary.py $$corner build/tb/sweep_$$corner.log || exit 1; \
	done

# ------------------------------------------------------------ reset test ----
reset: $(LOGIC_RTL) tb/model/OPENROAD_CLKGATE.sv tb/reset_tb.sv
	@mkdir -p build/tb
	iverilog -g2012 -o build/tb/reset.vvp $(LOGIC_RTL) tb/model/OPENROAD_CLKGATE.sv tb/reset_tb.sv 2> build/tb/iverilog.log \
	    || { cat build/tb/iverilog.log; exit 1; }
	vvp -n build/tb/reset.vvp

# ------------------------------------------------------------- build only ----
.PHONY: logic-build
logic-build: $(LOGIC_BENCH)
