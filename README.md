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

The table gives the figures of the `signoff run` of this release, made by
`.ci/run` on a clean clone and copied from the logs of its benches. Every
figure is from schematics (transistors with junction areas and estimated wire
loads); none is from the model, which is not built yet. The lane figures come
from one transient of 128 bits at each corner, so they prove no low error
rate. The strobe code was chosen by the lane bench from its own probe runs,
not by training logic.

| Figure | Unit | tt | ss | ff | ss_wire2x | Limit | Bench |
|---|---|---|---|---|---|---|---|
| PRBS7 errors | bits | 0 | 0 | 0 | 0 | 0 | `lane` |
| bits compared | bits | 128 | 128 | 128 | 128 | ≥ 127 | `lane` |
| eye height at the sampler inputs | mV | 1391 | 1313 | 1447 | 1312 | ≥ 100 | `lane` |
| eye width at the sampler inputs | UI | 0.837 | 0.777 | 0.771 | 0.732 | ≥ 0.55 | `lane` |
| sampling point from the eye centre | UI | 0.0447 | 0.0632 | 0.0127 | 0.0837 | ≤ 0.08 | `lane` |
| power-down exit to the first correct bit | ns | 3.78 | 3.85 | 3.73 | 3.92 | ≤ 10 | `lane` |
| receive energy | pJ/bit | 0.0495 | 0.0449 | 0.0602 | 0.0495 | ≤ 0.3 at tt | `lane` |
| rx_af output eye height | mV | 604 | 492 | 628 | 471 |  | `lane` |
| rx_af output eye width | UI | 0.841 | 0.787 | 0.779 | 0.744 |  | `lane` |
| strobe code used |  | 57 | 46 | 68 | 40 |  | `lane` |
| spine skew, slice 1 to slice 8 | ps | 8.93 | 9.52 | 8.51 | 13.7 |  | `lane` |
| CPU seconds a bit of the lane run | s | 8.37 | 7.82 | 8.03 | 8.68 |  | `lane` |
| DQ receiver offset, worst of 50 seeds | mV | 6.76 | 7.46 | 6.61 | 7.46 | ≤ 25 | `rx_offset` |
| DQS receiver offset, worst of 50 seeds | mV | 7.76 | 9.19 | 7.52 | 9.19 |  | `rx_offset` |
| DQS delay span | ps | 191 | 255 | 154 | 308 | ≥ 100 | `dqs_delay` |
| largest DQS delay step | ps | 1.92 | 2.63 | 1.48 | 3.31 | ≤ 3 | `dqs_delay` |
| DQS delay reversals | codes | 0 | 0 | 0 | 0 | 0 | `dqs_delay` |
| largest carry step | ps | 1.92 | 2.63 | 1.28 | 3.31 |  | `dqs_delay` |

Rows that are not met, and every part that is not built yet, are listed in
`signoff/pending` with their reasons. The eye of the lane at tt, from the same
run, is in `doc/lane_eye_tt.png`.

## 3. Use

Two commands do all the set-up on a fresh machine. `make test` makes a Python
virtual environment, netlists every leaf from its schematic with xschem and
runs the tests (pytest, including Verilator lint and a Yosys synthesis of the
logic to ASAP7 cells). `make lane CORNER=tt` measures the blocks, trains the
logic on the model and runs the transistor lane on the trained codes.
`.ci/run` calls `make test`, builds the logic bench and then runs
`signoff run signoff/jardq.toml`, and prints its CPU and wall minutes at the
end.

| Command | What it does |
|---|---|
| `make test` | set-up, netlists and the tests |
| `make lane CORNER=tt` | model, training, then the lane: power-down exit and 128 bits of PRBS7 on the trained codes |
| `make train CORNER=ss` | model and training alone; writes the trained codes and `doc/training_trace_ss.png` |
| `make budget CORNER=ss` | the link budget with every line's measured value |
| `make params CORNER=ss` | the model's parameter file for the logic bench, `tb/params/ss.txt` |
| `make logic` | the self-checking logic bench on the four corners' parameters |
| `make reset` | the Icarus reset test of `jardq_ctrl` |
| `make wake CORNER=ss_wire2x` | settling of each block after `pd_n` rises, against `t_wake` |
| `make dqs_delay CORNER=ss` | the strobe delay line over all 128 codes |
| `make rx_offset` | the receiver offset over 50 fixed mismatch seeds |
| `make crossed` | each block's shortest bench at the crossed corners |
| `make signoff` | `signoff run` on the whole configuration |

The IP needs `t_wake` = 3 ns from `pd_n` rising to the DRAM's first preamble
edge. The lane uses it at every corner.

## 4. Tools

The project needs the machine's `signoff` command, ngspice 45 with the
BSIM-CMG OSDI model, xschem, Verilator 5, Icarus Verilog, Yosys with
`read_slang`, Python 3.11, the ASAP7 kit under `PDK_ROOT` and the ASAP7
Liberty files of OpenROAD-flow-scripts under `FLOW_HOME`.
`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending`, which CI prints.
