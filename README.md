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
| `deskew` | per-bit switched-load delay and the fixed strobe-matching delay | `design/deskew.sch` |
| `sampler` | StrongARM latch with SR latch | `design/sampler.sch` |
| `demux4` | 1:4 of one sampler, retimed to div4 | `design/demux4.sch` |
| `dqs_gate` | read gate with tap delay, `gate_open` and divider reset | `design/dqs_gate.sch` |
| `dly_coarse` | 16 inverter-pair taps and a balanced tap mux | `design/dly_coarse.sch` |
| `dly_fine` | 3-bit switched gate-capacitance loads | `design/dly_fine.sch` |
| `clkbuf` | complementary clk and clkb onto the spine | `design/clkbuf.sch` |
| `clkdiv` | div2 and div4 for the demuxes and the RTL | `design/clkdiv.sch` |

The hierarchy above the leaves is hand-written SPICE in `spice/`. The DRAM
bench model, the coupled channel and the benches are in `bench/`, the
project's own measurements in `model/jardq/`.

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands do all the set-up on a fresh machine. `make test` makes a Python
virtual environment, netlists every leaf from its schematic with xschem and
runs the tests (pytest). `make lane CORNER=tt` runs the lane bench at one
corner and plots its eye in `doc/`. `.ci/run` calls `make test` and then
`signoff run signoff/jardq.toml`.

| Command | What it does |
|---|---|
| `make test` | set-up, netlists and the tests |
| `make lane CORNER=tt` | the lane: power-down exit and 128 bits of PRBS7 |
| `make wake CORNER=ss_wire2x` | settling of each block after `pd_n` rises, against `t_wake` |
| `make dqs_delay CORNER=ss` | the strobe delay line over all 128 codes |
| `make rx_offset` | the receiver offset over 50 fixed mismatch seeds |
| `make signoff` | `signoff run` on the whole configuration |

The IP needs `t_wake` = 3 ns from `pd_n` rising to the DRAM's first preamble
edge. The lane uses it at every corner.

## 4. Tools

The project needs the machine's `signoff` command, ngspice 45 with the
BSIM-CMG OSDI model, xschem, Python 3.11 and the ASAP7 kit under `PDK_ROOT`.
`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending`, which CI prints.
