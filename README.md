# jardq

jardq is the read path of an LPDDR-style x16 memory interface at 10 Gb/s per
pin. It receives single-ended DQ and a differential forwarded strobe DQS from a
DRAM die beside it on the same organic package, and hands 16-bit words per DQ
to a 625 MHz word clock. It is a pre-layout transistor-level design on the
ASAP7 low-threshold FinFET models at 0.7 V ±5%, 0 to 105 °C.

## 1. Block diagram

Each DQ pad is terminated to ground and compared against VREF in the
active-feedback receiver `rx_af`. Its differential output is limited to CMOS
levels by `d2c`, delayed per bit by `deskew`, and sampled at half rate by two
StrongARM samplers, one on each strobe edge, each followed by a 1:4 demux. The
strobe is received by the same `rx_af` cell, gated, delayed by a coarse and
fine delay line and buffered onto a spine driven from its middle.

```
 DRAM -ch- DQ[i] -[term]-[rx_af]=[d2c]=[deskew]=+=[sampler rise]-[demux4]- q[i][3:0]
                          VREF                  +=[sampler fall]-[demux4]- q[i][7:4]
                                                     clk, clkb, div2, div4
 DRAM -ch- DQS_t/c -[term]-[rx_af]=[d2c]-[dqs_gate]-[dly_coarse]-[dly_fine]-[clkbuf]-[clkdiv]
                                          gate_en    dqs_code[6:3]  [2:0]     spine   div4 to RTL
 [bias] feeds every rx_af and d2c; pd_n reaches bias, rx_af, d2c, clkbuf and dqs_gate.
```

| Block | Function | Source |
|---|---|---|
| `term` | 40 Ω and 150 fF pad capacitance to ground | `design/term.sch` |
| `bias` | constant-gm core and switched mirrors for the receivers | `design/bias.sch` |
| `rx_af` | PMOS-input amplifier with active feedback (Gmf) into the first stage | `design/rx_af.sch` |
| `d2c` | differential to complementary CMOS levels | `design/d2c.sch` |
| `d2c_dqs` | `d2c` with hysteresis, so an undriven strobe makes no edge | `design/d2c_dqs.sch` |
| `deskew` | per-bit switched-load delay and the fixed strobe-matching delay | `design/deskew.sch` |
| `sampler` | StrongARM latch with SR latch | `design/sampler.sch` |
| `demux4` | 1:4 of one sampler, retimed to div4 | `design/demux4.sch` |
| `dqs_gate` | read gate with a 6-bit coarse and fine delay, `gate_clr`, `gate_open` and divider reset | `design/dqs_gate.sch` |
| `dly_coarse` | four binary stages of 1, 2, 4 and 8 inverter pairs with 2:1 muxes | `design/dly_coarse.sch` |
| `dly_fine` | 3-bit switched gate-capacitance loads | `design/dly_fine.sch` |
| `clkbuf` | complementary clk and clkb onto the spine | `design/clkbuf.sch` |
| `clkdiv` | div2 and div4 for the demuxes and the RTL | `design/clkdiv.sch` |

The hierarchy above the leaves is hand-written SPICE in `spice/`. The DRAM
bench model, the coupled channel and the benches are in `bench/`, the block
measurements and the link model in `model/jardq/`. The logic that trains
the byte and runs power-down is SystemVerilog in `rtl/` (`jardq_ctrl` and
its modules), and its self-checking bench with real-number models of the 16
bits, the strobe path and the DRAM is in `tb/`.

## 2. Results

The table gives the figures of the `signoff run` made by `.ci/run` on a clean
clone of commit 9498510 with an empty HOME, copied from the logs of its
benches. Lane and block figures are from schematics (transistors with
junction areas and estimated wire loads), marked S; model figures are from
the link model built on the same run's block simulations at that corner,
marked M. Each lane is one transient of 128 bits of PRBS7 at its corner, so
it proves no low error rate. The codes of the lane were trained by the logic
(`jardq_ctrl` in Verilator) on the model at the same corner, for bit 0, the
bit with the largest trace skew at the far slice.

| Figure | Unit | Src | tt | ss | ff | ss_wire2x | Limit | Bench |
|---|---|---|---|---|---|---|---|---|
| PRBS7 errors | bits | S | 0 | 0 | 0 | 0 | 0 | `lane` |
| bits compared (bits simulated) | bits | S | 128 | 128 | 128 | 128 | ≥ 127 | `lane` |
| eye height at the sampler inputs | mV | S | 1375 | 1304 | 1439 | 1311 | ≥ 100 | `lane` |
| eye width at the sampler inputs | UI | S | 0.842 | 0.788 | 0.772 | 0.766 | ≥ 0.55 (0.65 stretch) | `lane` |
| trained sampling point from the eye centre | UI | S | 0.018 | 0.019 | 0.009 | 0.028 | ≤ 0.08 | `lane` |
| model's sampling point from the eye centre | UI | M | 0.003 | 0.016 | 0.005 | 0.019 |  | `lane` |
| model against lane, eye height | % | M | 1.75 | 1.79 | 2.08 | 1.14 | ≤ 20 | `lane` |
| model against lane, eye width | % | M | 2.13 | 5.61 | 1.27 | 8.31 | ≤ 20 | `lane` |
| power-down exit to the first correct bit | ns | S | 3.78 | 3.85 | 3.73 | 3.91 | ≤ 10 | `lane` |
| receive energy | pJ/bit | S | 0.044 | 0.040 | 0.054 | 0.044 | ≤ 0.3 at tt | `lane` |
| trained codes: strobe, gate, deskew of bit 0 |  | M | 65, 17, 2 | 53, 12, 2 | 79, 24, 2 | 43, 10, 3 |  | `lane` |
| CPU seconds a bit of the lane run | s | S | 3.09 | 2.92 | 3.00 | 2.52 |  | `lane` |
| budget margin at the `rx_af` output | mV | M | 141.5 | 144.9 | 44.4 | 141.7 | ≥ 0 | `model` |
| the same, from the front end's own runs | mV | M | 141.5 |  | 44.4 |  | ≥ 0 | `front_budget` |
| budget margin at the sampler inputs | mV | M | 665 | 525 | 721 | 354 | ≥ 0 | `model` |
| timing margin at 1e-12, estimate | UI | M | 0.617 | 0.612 | 0.554 | 0.598 | ≥ 0.3 stretch | `model` |
| training time, 16 bits from cold | µs | M | 1.29 | 1.29 | 1.03 | 1.29 | ≤ 2 | `model` |
| bits failed by training | bits | M | 0 | 0 | 0 | 0 | 0 | `model` |
| deskew margin, worst bit and slice | steps | M | 6.1 | 6.9 | 6.0 | 5.5 |  | `model` |
| DQ receiver offset, worst of 50 seeds | mV | S | 6.63 | 7.28 | 6.50 | 7.30 | ≤ 25 | `rx_offset` |
| DQS receiver offset, worst of 50 seeds | mV | S | 6.60 | 9.32 | 6.48 | 9.32 |  | `rx_offset` |
| DQS delay span | ps | S | 144 | 195 | 114 | 249 | ≥ 100 | `dqs_delay` |
| largest DQS delay step | ps | S | 1.39 | 1.83 | 1.14 | 2.34 | ≤ 3 | `dqs_delay` |
| DQS delay reversals | codes | S | 0 | 0 | 0 | 0 | 0 | `dqs_delay` |
| logic bench failures, of 18 cases | checks | logic | 0 | | | | 0 | `logic` |
| outputs unknown after reset | bits | logic | 0 | | | | 0 | `reset` |
| `q` edges after `clk_div4` falls, earliest and latest | ps | M | 210.8, 320.8 | 214.4, 330.3 | 209.7, 316.4 | 211.0, 334.2 | 205 to 340 | `model` |
| worst setup slack of the logic, slow and fast corners | ps | flow | 58.9 | | | | ≥ 0 | `flow` |
| worst hold slack of the logic, slow and fast corners | ps | flow | 25.0 | | | | ≥ 0 | `flow` |
| routing and design-rule violations of the logic | markers | flow | not judged in CI | | | | 0 | `flow` |

The 1e-12 margin assumes 1 ps rms random jitter and 1 mV rms input noise on
the worst-offset part of 16 seeds. The logic bench runs once on the four
corners' parameter files, which the model wrote (`make params`), and every
case passed. The flow rows (marked flow) come from the flow bench on the
database of the flow that `.ci/run` ran to global routing, timed on the
global route's wire estimate with each corner loaded alone. The run ended
SIGNOFF OPEN, 25 of 26 rows met and all four planted faults caught. It took
125.0 CPU-minutes, 11.6 of them in the flow, and 24.6 minutes on 8 cores.
The same tree one commit earlier (d55247b) gave every figure of the table
unchanged in 160.6 CPU-minutes and 29.8 minutes an hour before, when this
shared machine spent 17 to 44 % more CPU on every bench but the short
front_budget, so a slow hour can
still take a run over the 150 CPU-minutes that 2 cores can afford. Every
transistor figure of the table is the same as in the run of commit 5c68ebe.

The whole flow (`make flow`) of commit a395b3e routed the logic with no
design-rule marker and timed it at +140.5 ps of setup slack (slow corner)
and +22.5 ps of hold slack (fast corner) on extracted wires, but its
detailed router took 124.5 CPU-minutes, so CI stops the flow before it
(datasheet 4.6). `flow_violations` therefore stays in `signoff/pending`.
The parts not built yet and the figures of the plan and the model that
recorded runs found unmet (a worst part's sampling point, the strobe line's
carries under mismatch, the strobe duty at the slow corners) are listed
there too with their reasons. The datasheet,
`doc/datasheet.rst`, gives the wire-load table of `make wire2x`, the
worst-part and gate-step lanes, the planted faults, the run's cost by bench
and the block runs. The eye of the lane at tt is in `doc/lane_eye_tt.png`,
and the training trace of that corner in `doc/training_trace_tt.png`, from
the tt lane of `make wire2x` on the same circuits.

## 3. Use

Two commands do all the set-up on a fresh machine. `make test` makes a Python
virtual environment, netlists every leaf from its schematic with xschem and
runs the tests (pytest, including Verilator lint and a Yosys synthesis of the
logic to ASAP7 cells). `make lane CORNER=tt` measures the blocks, trains the
logic on the model and runs the transistor lane on the trained codes.
`.ci/run` calls `make test`, builds the logic bench, runs the flow of the
logic to global routing (`make flow FLOW_LAST=grt`, whose status and log are
kept without stopping the run) and then runs `signoff run signoff/jardq.toml`.
It prints its CPU and wall minutes at the end, with the flow's share.

| Command | What it does |
|---|---|
| `make test` | set-up, netlists and the tests |
| `make lane CORNER=tt` | model, training, then the lane: power-down exit and 128 bits of PRBS7 on the trained codes |
| `make train CORNER=ss` | model and training alone; writes the trained codes and `doc/training_trace_ss.png` |
| `make budget CORNER=ss` | the link budget with every line's measured value |
| `make params CORNER=ss` | the model's parameter file for the logic bench, `tb/params/ss.txt` |
| `make logic` | the self-checking logic bench on the four corners' parameters |
| `make gate-sweep` | training from six gate start codes over the strobe phases, at each corner |
| `make reset` | the Icarus reset test of `jardq_ctrl` |
| `make flow` | `jardq_ctrl` through the stock ASAP7 flow of OpenROAD-flow-scripts to a routed layout in `build/flow` |
| `make flow FLOW_LAST=grt` | the same flow ended at global routing, as CI runs it |
| `make wake CORNER=ss_wire2x` | settling of each block after `pd_n` rises, against `t_wake` |
| `make dqs_delay CORNER=ss` | the strobe delay line over all 128 codes |
| `make rx_offset` | the receiver offset over 50 fixed mismatch seeds |
| `make front_budget CORNER=ff` | the budget at the `rx_af` output from the channel, front-end and receiver-part runs alone |
| `make crossed` | each block's shortest bench at the crossed corners |
| `make wire2x` | lane, model, `dqs_delay` and `rx_offset` at tt and ss with every wire load doubled, and the table of each row's margin |
| `make worst-part CORNER=ss` | the lane with both receivers at the worst mismatch seed of each sign, trained on that part |
| `make gate-step CORNER=ss` | the lane with the gate one fine tap off each way |
| `make gate-window CORNER=ss` | the model's gate sweep: every gate code's opening against the preamble |
| `make line-mismatch CORNER=ss` | mismatch of the strobe line, `clkbuf` and the sampler over fixed seeds |
| `make signoff` | `signoff run` on the whole configuration |

The IP needs `t_wake` = 3 ns from `pd_n` rising to the DRAM's first preamble
edge. The lane uses it at every corner.

## 4. Tools

The project needs the machine's `signoff` command, ngspice 45 with the
BSIM-CMG OSDI model, xschem, Verilator 5, Icarus Verilog, Yosys with
`read_slang`, Python 3.11, the ASAP7 kit under `PDK_ROOT`, and
OpenROAD-flow-scripts with its ASAP7 platform under `FLOW_HOME` (OpenROAD,
its Yosys and KLayout). The flow's `make lvs` fails as installed, so no LVS
of the logic's layout is claimed.
`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending`, which CI prints.
