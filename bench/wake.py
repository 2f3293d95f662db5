#!/usr/bin/env python3
# =============================================================================
# wake.py : settling after power-down exit against t_wake
# =============================================================================
"""The wake bench: the lane deck with the strobe running through the wake.

Usage: wake.py [--corner NAME] [--work DIR] [--bias-only]

The timed case leaves power-down as a part does: the supplies come up with
pd_n low, and pd_n rises 5 ns later, with the bias core settled. This is a
transient, because the lane's operating point with pd_n low does not
converge, not even from a .nodeset of the settled state. The DRAM
drives DQ high 2.1 ns before pd_n, so that the pad has left most of its
step behind, holds the aggressors low and toggles DQS. Each block's
settling is then read: bias within 5 mV, the rx_af output within 5 mV, the
d2c output at its rail, and the strobe at the samplers within 2 ps of its
final delay from the pad. The slowest of them is held against t_wake of
the lane.

The second case is power-up, with pd_n rising 1.5 ns after the supplies
while the core is still starting. It is printed under powerup_ names and
is not held against t_wake.

The bias is read against its own operating point. Every other final value
is read at the end of the run and must agree with the same stretch 1 ns
earlier to a tenth of its tolerance, or the bench fails. --bias-only
prints the bias cell's operating point and power, pd_n high and low, and
the time its core takes to settle in power-down from zero supply.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import clocking, spice, waveform  # noqa: E402
from jardq import lanedeck as lane           # noqa: E402

# DQ is held high for 10 ns, so that the rx_af output has followed the
# pad's slow step to a steady final value by the end of the run.
BITS          = 100
DQS_CODE      = 64
SETTLE_V      = 5e-3
SETTLE_T      = 2e-12
STEADY_SPAN   = 1e-9
STEADY_PART   = 0.1
EXIT_PD_RISE  = 5.0e-9                   # power-down time of the timed case
EXIT_START    = EXIT_PD_RISE - 2.5e-9    # DQ high 2.1 ns before pd_n
UP_PD_RISE    = 1.5e-9                   # pd_n of the power-up case
UP_START      = UP_PD_RISE - 1.0e-9      # the strobe runs before pd_n rises
CORE_STOP     = 8e-9
SAVES         = ("v(vbp)", "v(vbn)", "v(pad_t)", "v(pad_c)", "v(xbit.cm_p)")


class WakeError(Exception):
    pass


def settle_time(time, values, after, tolerance, until=None, final=None):
    """Last time after `after` that values lie outside tolerance of their final value.

    Without a given final value it is read at the end of the window, which
    must then be steady. None where the values never settle.
    """
    window = time >= after
    if until is not None:
        window &= time <= until
    if window.sum() < 10:
        raise WakeError("too few points to judge settling")
    span_time, span = time[window], values[window]
    if final is None:
        final = steady_final(span_time, span, tolerance)
    outside = np.nonzero(np.abs(span - final) > tolerance)[0]
    if not outside.size:
        return after
    if outside[-1] + 1 >= span.size:
        return None
    return span_time[outside[-1] + 1]


def steady_final(time, values, tolerance):
    """Median of the last 2 % of values, which must agree with the same stretch STEADY_SPAN earlier."""
    tail = max(10, values.size // 50)
    final = np.median(values[-tail:])
    earlier = time <= time[-tail] - STEADY_SPAN
    if earlier.sum() < tail:
        raise WakeError(f"the run ends less than {STEADY_SPAN * 1e9:g} ns after pd_n, too short to judge settling")
    before = np.median(values[earlier][-tail:])
    if abs(final - before) > STEADY_PART * tolerance:
        raise WakeError(f"the final value still moved by {abs(final - before) * 1e3:.2f} mV in the last "
                        f"{STEADY_SPAN * 1e9:g} ns of the run")
    return final


def strobe_settle(time, pad_diff, clk, vdd, after, until):
    """Time of the first strobe edge from which the pad-to-clk delay stays within SETTLE_T of its final value."""
    pad_edges = waveform.crossings(time, pad_diff, 0.0, +1)
    clk_edges = waveform.crossings(time, clk, vdd / 2, +1)
    clk_edges = clk_edges[(clk_edges > after) & (clk_edges < until)]
    if clk_edges.size < 12 or pad_edges.size < 12:
        raise WakeError(f"the strobe gave {clk_edges.size} clock edges after pd_n, too few to judge")
    index = np.searchsorted(pad_edges, clk_edges) - 1
    valid = index >= 0
    delays = clk_edges[valid] - pad_edges[index[valid]]
    final = np.median(delays[-8:])
    earlier = clk_edges[valid] <= clk_edges[valid][-8] - STEADY_SPAN
    if earlier.sum() < 8:
        raise WakeError("the strobe runs for too few edges to judge its final delay")
    before = np.median(delays[earlier][-8:])
    if abs(final - before) > STEADY_PART * SETTLE_T:
        raise WakeError(f"the strobe delay still moved by {abs(final - before) * 1e12:.2f} ps in the last "
                        f"{STEADY_SPAN * 1e9:g} ns of the run")
    bad = np.nonzero(np.abs(delays - final) > SETTLE_T)[0]
    first_good = bad[-1] + 1 if bad.size else 0
    if first_good >= delays.size - 4:
        raise WakeError("the strobe delay never settles")
    return clk_edges[valid][first_good], final


def settling(waves, this, burst, bias):
    """Settling of every block after pd_n rises, in seconds, and the strobe's final delay."""
    time = waves["time"]
    pd_cross = waveform.crossings(time, waves["v(pd_n)"], this.vdd / 2, +1)
    if pd_cross.size != 1:
        raise WakeError(f"pd_n crossed vdd/2 upwards {pd_cross.size} times, not once")
    pd_time = pd_cross[0]
    data_end = burst.first_bit + BITS * lane.UI

    found = {}
    for name, values in (("bias_vbp", waves["v(vbp)"]), ("bias_vbn", waves["v(vbn)"]),
                         ("rx_af", waves["v(xbit.rx_p)"] - waves["v(xbit.rx_n)"])):
        settled = settle_time(time, values, pd_time, SETTLE_V, data_end, bias.get(name))
        if settled is None:
            raise WakeError(f"{name} never settles within {SETTLE_V * 1e3:g} mV")
        found[name] = settled - pd_time
    d2c_cross = waveform.crossings(time[time < data_end], waves["v(xbit.cm_p)"][time < data_end], this.vdd / 2)
    d2c_cross = d2c_cross[d2c_cross > pd_time]
    if not d2c_cross.size:
        raise WakeError("d2c never crossed vdd/2 after pd_n rose, so its wake cannot be read")
    found["d2c"] = d2c_cross[-1] - pd_time
    if waves["v(xbit.cm_p)"][np.searchsorted(time, data_end) - 1] < this.vdd / 2:
        raise WakeError("d2c ends low with DQ held high")
    strobe_time, strobe_delay = strobe_settle(time, waves["v(pad_t)"] - waves["v(pad_c)"], waves["v(clk_a8)"],
                                              this.vdd, pd_time, data_end)
    found["strobe"] = strobe_time - pd_time
    return found, strobe_delay


def run_case(folder, header, cells, this, codes, case):
    """One wake run in its own folder: "exit" from a settled power-down, or "power_up"."""
    folder.mkdir(parents=True, exist_ok=True)
    pd_rise, start = (EXIT_PD_RISE, EXIT_START) if case == "exit" else (UP_PD_RISE, UP_START)
    text, table, burst, stop = lane.lane_deck(folder, header, cells, this, codes, [1] * BITS, False, start=start,
                                              extra_saves=SAVES, quiet=True, pd_rise=pd_rise)
    deck = folder / "wake.sp"
    deck.write_text(text)
    spice.run(deck, folder, timeout_minutes=120)
    waves = waveform.read_wrdata(table, stop=stop)
    if case == "exit":
        lane.check_start(waves, lane.bias_state(folder, header, cells, this, False)["vnc"], pd_rise)
    return waves, burst


def core_settle(folder, header, cells, this, core):
    """Time from zero supply until the core node vnc stays within CORE_MATCH of core, pd_n low."""
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "core_wave.txt"
    deck = folder / "core_start.cir"
    deck.write_text("\n".join([f"* bias core start-up in power-down at {this.name}", f'.include "{header}"',
                                f'.include "{cells}"', f"Vdd vdd 0 pwl(0 0 {lane.T_POWER:g} {{vdd}})", "Vpd pd_n 0 0",
                                "xbias pd_n vbp vbn vdd 0 bias", ".control", waveform.WRDATA_SETUP,
                                f"tran 1p {CORE_STOP:g} 0 {lane.STEP:g} uic", f"wrdata {table} {lane.CORE_NODE}",
                                ".endc", ".end", ""]))
    spice.run(deck, folder)
    waves = waveform.read_wrdata(table, stop=CORE_STOP)
    settled = settle_time(waves["time"], waves[lane.CORE_NODE], 0.0, lane.CORE_MATCH, final=core)
    if settled is None:
        raise WakeError(f"the core does not settle within {lane.CORE_MATCH * 1e3:g} mV of vnc "
                        f"in {CORE_STOP * 1e9:g} ns of power-down")
    return settled


def bias_figures(folder, header, cells, this):
    """Print the bias cell's operating point and power; return (vbp, vbn) with pd_n high."""
    on = lane.bias_state(folder, header, cells, this, True)
    off = lane.bias_state(folder, header, cells, this, False)
    print(f"bias_vbp_mv = {on['vbp'] * 1e3:.2f}")
    print(f"bias_vbn_mv = {on['vbn'] * 1e3:.2f}")
    print(f"bias_vnc_mv = {on['vnc'] * 1e3:.2f}")
    print(f"bias_vnc_pd_mv = {off['vnc'] * 1e3:.2f}")
    print(f"bias_power_uw = {on['power'] * 1e6:.2f}")
    print(f"bias_power_pd_uw = {off['power'] * 1e6:.2f}")
    settled = core_settle(folder, header, cells, this, off["vnc"])
    print(f"core_settle_pd_ns = {settled * 1e9:.3f}")
    if settled > lane.T_PD_RISE - lane.EDGE:
        raise WakeError(f"the core settles {settled * 1e9:.3f} ns after the supplies, later than the lane "
                        f"raises pd_n ({lane.T_PD_RISE * 1e9:g} ns)")
    return on["vbp"], on["vbn"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner")
    parser.add_argument("--work")
    parser.add_argument("--bias-only", action="store_true")
    arguments = parser.parse_args(argv)

    this = spice.corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ROOT / "build" / "wake" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = spice.prepare(folder, this)
    bias = dict(zip(("bias_vbp", "bias_vbn"), bias_figures(folder / "bias", header, cells, this)))
    if arguments.bias_only:
        return 0

    gate_folder = folder / "gate_tap"
    gate_folder.mkdir(exist_ok=True)
    gate_delay = clocking.gate_arm_run(gate_folder, this, 0)[0]
    codes = {"dqs": DQS_CODE, "dsk": 0, "gf": 0, "gate_delay": gate_delay}

    # the two cases side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {case: pool.submit(run_case, folder / case, header, cells, this, codes, case)
                for case in ("exit", "power_up")}
        results = {case: future.result() for case, future in runs.items()}

    waves, burst = results["exit"]
    found, strobe_delay = settling(waves, this, burst, bias)
    wake = max(found.values())
    print(f"bias_settle_ns = {max(found['bias_vbp'], found['bias_vbn']) * 1e9:.3f}")
    print(f"rx_af_settle_ns = {found['rx_af'] * 1e9:.3f}")
    print(f"d2c_settle_ns = {found['d2c'] * 1e9:.3f}")
    print(f"strobe_settle_ns = {found['strobe'] * 1e9:.3f}")
    print(f"strobe_delay_ps = {strobe_delay * 1e12:.2f}")
    print(f"wake_ns = {wake * 1e9:.3f}")
    print(f"t_wake_ns = {lane.T_WAKE * 1e9:.2f}")
    print(f"wake_margin_ns = {(lane.T_WAKE - wake) * 1e9:.3f}")

    waves, burst = results["power_up"]
    found, strobe_delay = settling(waves, this, burst, bias)
    print(f"powerup_bias_settle_ns = {max(found['bias_vbp'], found['bias_vbn']) * 1e9:.3f}")
    print(f"powerup_rx_af_settle_ns = {found['rx_af'] * 1e9:.3f}")
    print(f"powerup_d2c_settle_ns = {found['d2c'] * 1e9:.3f}")
    print(f"powerup_strobe_settle_ns = {found['strobe'] * 1e9:.3f}")
    print(f"powerup_strobe_delay_ps = {strobe_delay * 1e12:.2f}")
    print(f"powerup_wake_ns = {max(found.values()) * 1e9:.3f}")
    print(f"wake_cpu_s = {sum(spice.CPU_BY_THREAD.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WakeError, lane.LaneError, clocking.ClockingError, spice.SimulationError, waveform.WaveformError) as error:
        sys.exit(f"wake.py: {error}")
