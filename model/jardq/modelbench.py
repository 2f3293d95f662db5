# =============================================================================
# modelbench.py : link model of the byte at one corner
# =============================================================================
"""Measure the blocks in ngspice at a corner, then compute the link model.

Usage: python -m jardq.modelbench [--corner NAME] [--work DIR] [--params FILE] [--budget]

Under signoff the corner, header and netlist come from the environment and
the run folder is $SIGNOFF_DIR.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from . import blocks, channel, clocking, dram, eye, front, lanedeck, link, mismatch, params, prbs, spice, waveform

ROOT = Path(__file__).resolve().parents[2]
UI = link.UI
WORKERS = 2
SDC_FILE = ROOT / "flow" / "constraint.sdc"

# =============================================================================
# Run settings
# =============================================================================
PATH_BITS      = 16
PATH_CODE      = 64          # strobe code of the path-level transient
PATH_TAIL      = 0.0         # the run ends with the burst, once the gate has closed
PATH_STEP      = 2.5e-12     # moves the sampling point by under 0.1 ps against 1 ps
MODEL_SEEDS    = range(1, 17)     # the DQ receiver of bit i carries seed i + 1
DQS_SEED       = 101
EYE_PERIODS    = 3
SKIP_BITS      = 24          # pulse tails build up over these before the eye is read
RANDOM_JITTER  = 1e-12
NOISE_INPUT    = 1e-3
TARGET_RATE    = 1e-12
APERTURE_SPAN  = 15e-12
APERTURE_COARSE = 3e-12
APERTURE_FINE  = 0.75e-12
APERTURE_TIME_STEP = 2.5e-12  # coarse sweep, which only places the fine one
SAMPLER_STEP   = 1e-12       # fine sweep, clock to q and minimum input
OFFSET_STEP    = 5e-12       # sampler offset, read from decisions 2 UI after the clock
GATE_STEP      = 5e-12       # gate opening, a slow ramp

# The logic's clk_div4 leaves the byte at the spine root, not at a slice
LOGIC_CLOCK    = "v(div4)"
DEMUXES        = {"rising": range(0, 4), "falling": range(4, 8)}


class BenchError(Exception):
    pass


# =============================================================================
# Measurements
# =============================================================================
def run_path(folder, this, bias, gate_delay):
    """The lane deck at 16 bits with its bias settled, one strobe code."""
    header, cells = spice.prepare(folder, this)
    codes = {"dqs": PATH_CODE, "dsk": 0, "gf": 0, "gate_delay": gate_delay}
    sent = prbs.prbs7(PATH_BITS)
    saves = lanedeck.spine_saves() + ["v(xdqs.xgate.arm)", "v(xdqs.gated)", "v(div4)", "v(xdqs.cm_p)",
                                      "v(xdqs.cm_n)"]
    text, table, victim, stop = lanedeck.lane_deck(folder, header, cells, this, codes, sent, True, bias=bias,
                                                   extra_saves=saves, tail=PATH_TAIL)
    deck = folder / "path.sp"
    deck.write_text(longer_step(text, PATH_STEP))
    _, cpu = spice.run_timed(deck, folder, timeout_minutes=120)
    waves = waveform.read_wrdata(table, stop=stop)
    check_path_end(waves, this, victim)
    return waves, victim, sent, cpu


def check_path_end(waves, this, victim):
    """BenchError unless the gate closed and the last strobe edge at the pads reached its input within the run.

    The gate's close count and the pad-to-gate delay read the postamble, so a
    run that ends before either is complete would give them short.
    """
    time, half = waves["time"], this.vdd / 2
    closed = waveform.crossings(time, waves["v(gate_open)"], half, -1)
    if not np.any(closed > victim.first_bit):
        raise BenchError(f"the gate had not closed when the path run ended at {time[-1] * 1e9:.3f} ns")
    pads = waveform.crossings(time, waves["v(pad_t)"] - waves["v(pad_c)"], 0.0)
    inputs = waveform.crossings(time, waves["v(xdqs.cm_p)"] - waves["v(xdqs.cm_n)"], 0.0)
    if pads.size == 0 or inputs.size == 0 or inputs[-1] < pads[-1]:
        raise BenchError(f"the last strobe edge at the pads had not reached the gate input when the path run "
                         f"ended at {time[-1] * 1e9:.3f} ns")


def longer_step(text, step):
    """The deck with the maximum step of its one .tran card set to step."""
    card = re.compile(r"(?im)^(\s*\.?tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)")
    if len(card.findall(text)) != 1:
        raise BenchError("the path deck does not hold exactly one .tran card")
    return card.sub(lambda match: f"{match[1]}{step:g}{match[3]}{step:g}", text)


def run_parts(folder, this):
    """Offsets of the 16 DQ receivers, the nominal one and the DQS receiver."""
    cells_used = mismatch.CELLS + [cell for cell in [mismatch.STROBE_CELL] if cell in spice.LEAVES]
    header, cells = spice.prepare(folder, this, cells=cells_used)
    parts = mismatch.receiver_blocks(cells)
    start = {strobe: mismatch.start_point(folder, header, parts, strobe)[0] for strobe in (False, True)}
    # A part whose DC sweep does not converge (at the fold of a hysteresis) is kept as its
    # error; the model then gives that bit the worst offset of the others and fails at the end.
    found = {"dq": []}
    for seed in MODEL_SEEDS:
        try:
            found["dq"].append(mismatch.receiver_part(folder, header, parts, seed, False, this.vdd, start[False]))
        except (spice.SimulationError, mismatch.OffsetError) as error:
            found["dq"].append(error)
    if sum(isinstance(part, Exception) for part in found["dq"]) > len(MODEL_SEEDS) // 4:
        raise BenchError(f"more than a quarter of the receiver parts failed: {found['dq']}")
    found["nominal"] = mismatch.receiver_part(folder, header, parts, None, False, this.vdd, start[False])
    found["dqs"] = mismatch.receiver_part(folder, header, parts, DQS_SEED, True, this.vdd, start[True])
    return found


def run_front(folder, this):
    """rx_af gain, poles and noise, and a short transient of rx_af into d2c."""
    header, cells = spice.prepare(folder, this, cells=front.CELLS)
    (folder / "front_ac.cir").write_text(front.ac_deck(header, cells))
    log = spice.run(folder / "front_ac.cir", folder)
    found = front.measure_ac(folder)
    noise = spice.measures(log).get("onoise_total")
    if noise is None or not noise > 0:
        raise BenchError("the noise run printed no output noise")
    found["noise_out"] = noise
    (folder / "front_powerup.cir").write_text(front.model_powerup_deck(header, cells))
    spice.run(folder / "front_powerup.cir", folder)
    text, stop = front.model_tran_deck(header, cells, start=front.model_nodeset(folder / "model_start.dat"))
    (folder / "front_model.cir").write_text(text)
    spice.run(folder / "front_model.cir", folder)
    found["waves"] = waveform.read_wrdata(folder / "model_tran.dat", stop=stop)
    return found


def run_sampler(folder, this):
    rise, fall = clocking.aperture(folder, this, span=APERTURE_SPAN, coarse_step=APERTURE_COARSE,
                                   fine_step=APERTURE_FINE, coarse_time_step=APERTURE_TIME_STEP,
                                   time_step=SAMPLER_STEP)
    to_q = clocking.clock_to_q(folder, this, [None] * 4, "clock_to_q", step=SAMPLER_STEP)
    amplitudes = [value * 1e-3 for value in clocking.MIN_INPUT_MV for _ in (0, 1)]
    times = clocking.clock_to_q(folder, this, amplitudes, "min_input", undecided=True, step=SAMPLER_STEP)
    worst = [max(times[2 * index], times[2 * index + 1]) for index in range(len(clocking.MIN_INPUT_MV))]
    return {"aperture_rise": rise, "aperture_fall": fall, "clk_to_q": max(to_q),
            "min_input": clocking.minimum_input(worst, full=(max(to_q), this.vdd)),
            "offsets": blocks.sampler_offsets(folder, this, step=OFFSET_STEP)}


FRONT_JOBS = ("channel", "front", "parts")

# Block runs that more than one job needs, and the jobs that need them
COMMON_RUNS = {"bias": ("path", "duty"), "gate_arm_0": ("path", "gate")}


def common_run(folder, this, name):
    if name == "bias":
        header, cells = spice.prepare(folder / "bias", this, cells=["bias"])
        return lanedeck.bias_point(folder / "bias", header, cells, this)
    return clocking.gate_arm_run(folder / "gate", this, 0, step=GATE_STEP)


def measure_corner(folder, this, workers=WORKERS, only=None):
    """Every block measurement of the model (or those named in only), at most two ngspice runs at a time.

    Returns {job: result} and {job: ngspice CPU seconds}. The runs that
    several jobs need go first and are passed to each of them. The
    path-level transient is the longest run, so it goes first of the jobs.
    """
    folder = Path(folder)
    names = ["path", "channel", "front", "parts", "deskew", "line", "gate", "sampler", "duty"]
    if only is not None:
        unknown = sorted(set(only) - set(names))
        if unknown:
            raise BenchError(f"no block measurement is named {', '.join(unknown)}")
        names = [name for name in names if name in only]
    for name in names:
        (folder / name).mkdir(parents=True, exist_ok=True)
    if "line" in names:
        (folder / "line" / "low").mkdir(exist_ok=True)
        (folder / "line" / "high").mkdir(exist_ok=True)
    common_names = [name for name, users in COMMON_RUNS.items() if set(users) & set(names)]

    def common_job(name):
        thread = threading.current_thread().name
        before = spice.CPU_BY_THREAD.get(thread, 0.0)
        result = common_run(folder, this, name)
        return name, result, spice.CPU_BY_THREAD.get(thread, 0.0) - before

    found, cpu, common = {}, {}, {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for name, result, seconds in pool.map(common_job, common_names):
            common[name], cpu[f"common_{name}"] = result, seconds
        jobs = {
            "path":    lambda: run_path(folder / "path", this, common["bias"], common["gate_arm_0"][0]),
            "channel": lambda: channel.measure_responses(folder / "channel", this)[0],
            "front":   lambda: run_front(folder / "front", this),
            "parts":   lambda: run_parts(folder / "parts", this),
            "deskew":  lambda: blocks.deskew_delays(folder / "deskew", this),
            "line":    lambda: blocks.line_delays(folder / "line", this),
            "gate":    lambda: clocking.gate_tap(folder / "gate", this, known={0: common["gate_arm_0"]},
                                                         step=GATE_STEP),
            "sampler": lambda: run_sampler(folder / "sampler", this),
            "duty":    lambda: front.measure_strobe_duty(folder / "duty", this, bias=common["bias"]),
        }

        # A failed path run is kept as its error, so that the amplitude rows,
        # which do not need it, are still computed and printed.
        def run(name):
            thread = threading.current_thread().name
            before = spice.CPU_BY_THREAD.get(thread, 0.0)
            try:
                result = jobs[name]()
            except ERRORS as error:
                if name != "path":
                    raise
                result = error
            return name, result, spice.CPU_BY_THREAD.get(thread, 0.0) - before

        for name, result, seconds in pool.map(run, names):
            found[name], cpu[name] = result, seconds
    return found, cpu


# =============================================================================
# Model
# =============================================================================
def receiver_stages(front_found, parts, vdd):
    """The rx_af saturation and the d2c limiter, fitted to the front-end transient."""
    waves = front_found["waves"]
    time_axis = waves["time"]
    dt = 0.5e-12
    grid = np.arange(time_axis[0], time_axis[-1], dt)
    pad = np.interp(grid, time_axis, waves["v(pad)"] - waves["v(vref)"])
    amplified = np.interp(grid, time_axis, waves["v(rxp)"] - waves["v(rxn)"])
    limited = np.interp(grid, time_axis, waves["v(outp)"] - waves["v(outn)"])
    gain = 10 ** (front_found["gain_db"] / 20)
    linear = link.pulse_response(pad, dt, gain, front_found["fn_ghz"] * 1e9, front_found["damping"])

    # The filter starts from zero, so the fit leaves out the first data edge's lead-in
    keep = grid > front.MODEL_START
    saturation = fit_saturation(linear[keep], amplified[keep])

    # d2c: swing from its output, gain from its DC transfer, pole from its edge rate
    swing = float(np.percentile(np.abs(limited[keep]), 95))
    reach = min(MIN_INPUT_SWING_FRACTION * vdd / swing, 0.99)
    stage_gain = swing * np.arctanh(reach) / parts["nominal"]["d2c_min_input"]
    sharp = link.Limiter(stage_gain, swing, 0.0, 0.0).apply(amplified, dt)
    edge_out = link.transition_time(grid[keep], limited[keep])
    edge_in = link.transition_time(grid[keep], sharp[keep])
    tau = np.sqrt(max(edge_out ** 2 - edge_in ** 2, 0.0)) / np.log(4)
    return {"gain": gain, "saturation": saturation, "d2c": link.Limiter(stage_gain, swing, tau, 0.0),
            "d2c_edge": edge_out, "fit_error": fit_error(linear[keep], amplified[keep], saturation)}


MIN_INPUT_SWING_FRACTION = mismatch.MIN_INPUT_SWING


def fit_saturation(linear, measured):
    """Saturation level of the soft limit that best maps the linear model onto the measured output."""
    candidates = np.linspace(0.02, 1.0, 197)
    errors = [np.mean((link.compress(linear, level) - measured) ** 2) for level in candidates]
    return float(candidates[int(np.argmin(errors))])


def fit_error(linear, measured, saturation):
    return float(np.sqrt(np.mean((link.compress(linear, saturation) - measured) ** 2)) / np.ptp(measured))


def path_timing(waves, victim, sent, this, line, deskew, aperture):
    """Insertions, duty, spine, gate close count and q delay from the path-level transient."""
    time_axis, half = waves["time"], this.vdd / 2
    rising, falling = lanedeck.strobe_edges(waves, this, victim, len(sent))
    diff = waves["v(xbit.smp_p)"] - waves["v(xbit.smp_n)"]
    found = eye.burst_eye(time_axis, diff, rising, falling, UI, bits=sent)

    # Strobe at the root and each slice, edge k against DQS pad edge k of the burst
    root = waveform.crossings(time_axis, waves["v(clk)"], half, +1)
    root_b = waveform.crossings(time_axis, waves["v(clkb)"], half, +1)
    pads = waveform.crossings(time_axis, waves["v(pad_t)"] - waves["v(pad_c)"], 0.0, +1)
    pads = pads[pads > victim.first_bit - UI]
    opened = rising[0] - (rising[1] - rising[0]) / 2
    roots = root[root > opened - 200e-12]
    roots = roots[roots < rising[-1]]
    count = min(roots.size, pads.size, len(sent) // 2)
    if count < 4:
        raise BenchError(f"only {count} strobe edges pair between the pads and the spine root")
    roots, pads = roots[1:count], pads[1:count]
    strobe_delay = float(np.median(roots - pads))
    strobe_insertion = strobe_delay - line[PATH_CODE]
    duty = float(np.median([root_b[root_b > edge][0] - edge for edge in roots])) - UI
    spine = {}
    for branch, side in (("left", "a"), ("right", "b")):
        for index in range(link.SLICES):
            node = f"v(clk_{side}{index + 1})"
            taps = waveform.crossings(time_axis, waves[node], half, +1)
            spine[(branch, index)] = float(np.median([taps[taps > edge][0] - edge for edge in roots]))

    # Both branches carry the same load, so each slice takes the mean of the two, as the parameter file does
    for index in range(link.SLICES):
        mean = 0.5 * (spine[("left", index)] + spine[("right", index)])
        spine[("left", index)] = spine[("right", index)] = mean

    # The eye centre on the far slice places the data insertion
    far_slice = spine[link.bit_slice(link.LANE_BIT)]
    data_insertion = (strobe_insertion + line[PATH_CODE] + far_slice + found.rising.centre
                      - link.trace_skew(link.LANE_BIT) - UI / 2)

    # DQS pad to the gate input, both edges, so that the gate insertion can be taken from the pad
    gate_input = waves["v(xdqs.cm_p)"] - waves["v(xdqs.cm_n)"]
    pad_diff = waves["v(pad_t)"] - waves["v(pad_c)"]
    pad_to_gate = []
    for direction in (+1, -1):
        inputs = waveform.crossings(time_axis, gate_input, 0.0, direction)
        for edge in waveform.crossings(time_axis, pad_diff, 0.0, direction):
            later = inputs[(inputs > edge) & (inputs < edge + UI)]
            if later.size:
                pad_to_gate.append(later[0] - edge)
    if len(pad_to_gate) < 4:
        raise BenchError(f"only {len(pad_to_gate)} gate input edges follow a DQS pad edge within a UI")

    # Gate: strobe rising edges through the gate after the delayed gate_en falls
    arm_fall = waveform.crossings(time_axis, waves["v(xdqs.xgate.arm)"], half, -1)
    gated = waveform.crossings(time_axis, waves["v(xdqs.gated)"], half, +1)
    if arm_fall.size != 1:
        raise BenchError(f"arm fell {arm_fall.size} times in the path run, not once")
    close_edges = int(np.sum(gated > arm_fall[0]))

    # q against div4 at the far slice. The demuxes hand a group on 0.2 to 0.35 ns after
    # div4 falls, before the div4 rising edge at which the real-number model hands it on, so
    # the delay is taken from div4 falling. The deserializer then takes the group at the same
    # div4 falling edge in both. The two demuxes hand on about 0.1 ns apart, and the later
    # one is kept because it sets the deserializer's setup.
    div4 = waveform.crossings(time_axis, waves["v(div4_a8)"], half, -1)
    q_edges = np.sort(np.concatenate([waveform.crossings(time_axis, waves[f"v(q{index})"], half) for index in range(8)]))
    q_delays = [edge - div4[div4 < edge][-1] for edge in q_edges if np.any(div4 < edge)]
    if not q_delays:
        raise BenchError("no q edge follows a div4 falling edge in the path run")

    # q window at the logic's clk_div4
    skew = spine[("left", link.SLICES - 1)] - spine[("left", 0)]
    window = q_window(waves, half, opened, skew)

    return {"eye": found, "strobe_insertion": strobe_insertion, "duty": duty, "spine": spine,
            "data_insertion": data_insertion, "close_edges": close_edges, "q_delay": float(np.max(q_delays)),
            "strobe_delay": strobe_delay, "pad_to_gate": float(np.median(pad_to_gate)), "q_window": window}


def q_window(waves, level, start, skew):
    """Earliest and latest q edge of each demux after the preceding clk_div4 falling edge, seconds.

    Edges before the first clk_div4 falling edge after start (power-up) are
    left out. The demuxes are those of the far slice, the only slice that
    carries a bit in the path deck. The near slice takes its strobe earlier
    by the spine skew and hands q on that much sooner, so the byte's earliest
    edge is the far slice's less skew. The far slice sets the latest.
    """
    time_axis = waves["time"]
    clock = waveform.crossings(time_axis, waves[LOGIC_CLOCK], level, -1)
    clock = clock[clock > start]
    if clock.size == 0:
        raise BenchError(f"clk_div4 ({LOGIC_CLOCK}) does not fall after the gate opens in the path run")
    window = {}
    for name, bits in DEMUXES.items():
        edges = np.concatenate([waveform.crossings(time_axis, waves[f"v(q{bit})"], level) for bit in bits])
        edges = edges[edges > clock[0]]
        if edges.size == 0:
            raise BenchError(f"the {name} demux hands on no q edge after a clk_div4 falling edge in the path run")
        delays = [edge - clock[clock < edge][-1] for edge in edges]
        window[name] = (float(min(delays)), float(max(delays)))
    window["early"] = min(window[name][0] for name in DEMUXES) - skew
    window["late"] = max(window[name][1] for name in DEMUXES)
    return window


# =============================================================================
# q input delays of the logic
# =============================================================================
Q_DELAY_COMMAND = re.compile(r"set_input_delay\s+-clock\s+clk_div4\s+-clock_fall\s+-(min|max)\s+(\S+)"
                             r"\s+\[get_ports\s+\{q\[\*\]\}\]")


def q_input_delays(path=SDC_FILE):
    """The -min and -max input delays of q after the clk_div4 falling edge in the logic's constraints, ps.

    Exactly one command of each is read. Any other set_input_delay that names
    clk_div4 or q fails, so that a bound written in another form is never
    left out of the check.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    bounds = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line.startswith("set_input_delay") or not ("clk_div4" in line or "q[" in line):
            continue
        match = Q_DELAY_COMMAND.fullmatch(line)
        if match is None:
            raise BenchError(f"{path}:{number}: unparsed input delay of q in {line!r}")
        bound, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = None
        if value is None or not np.isfinite(value):
            raise BenchError(f"{path}:{number}: unparsed -{bound} value {text!r}")
        if bound in bounds:
            raise BenchError(f"{path}:{number}: the -{bound} input delay of q is given twice")
        bounds[bound] = value
    missing = [f"-{bound}" for bound in ("min", "max") if bound not in bounds]
    if missing:
        raise BenchError(f"{path} lacks the {' and '.join(missing)} input delay of q against clk_div4 falling")
    if bounds["min"] > bounds["max"]:
        raise BenchError(f"{path}: the -min input delay of q, {bounds['min']:g} ps, exceeds its -max, "
                         f"{bounds['max']:g} ps")
    return bounds


def check_q_window(window, bounds, corner, source=SDC_FILE):
    """BenchError unless the byte's q edges lie within the input delays of q."""
    early, late = window["early"] * 1e12, window["late"] * 1e12
    if not (np.isfinite(early) and np.isfinite(late)):
        raise BenchError(f"corner {corner}: the q window was not measured ({early} to {late} ps)")
    faults = []
    if early < bounds["min"]:
        faults.append(f"the earliest q edge, {early:.2f} ps, lies below the -min of {bounds['min']:g} ps")
    if late > bounds["max"]:
        faults.append(f"the latest q edge, {late:.2f} ps, lies above the -max of {bounds['max']:g} ps")
    if faults:
        raise BenchError(f"corner {corner}: {' and '.join(faults)} after the clk_div4 falling edge ({source})")


# =============================================================================
# Eyes and budgets
# =============================================================================
def patterns(count):
    """Victim and aggressor bits of the eye: PRBS7 from the lane's seeds, several periods."""
    return (prbs.prbs7(count, dram.VICTIM_SEED),) + tuple(prbs.prbs7(count, seed) for seed in dram.AGGRESSOR_SEEDS)


def front_waves(responses, stages, offset=0.0, crosstalk=True):
    """Pad, rx_af output and d2c output of a PRBS7 burst, on the response grid."""
    count = EYE_PERIODS * prbs.PERIOD
    victim_bits, first, second = patterns(count)
    if not crosstalk:
        first, second = [0] * count, [0] * count
    dt = responses.time[1] - responses.time[0]
    pad = link.pattern_waveform(responses.victim, responses.aggressor1, responses.aggressor2, dt,
                                victim_bits, first, second) - dram.VREF
    front_found = stages["front"]
    linear = link.pulse_response(pad, dt, stages["gain"], front_found["fn_ghz"] * 1e9, front_found["damping"])
    amplified = link.compress(linear, stages["saturation"])
    d2c = stages["d2c"]
    limited = link.Limiter(d2c.gain, d2c.swing, d2c.tau, d2c.delay, offset).apply(amplified, dt)
    return {"pad": pad, "rx": amplified, "limited": limited, "bits": victim_bits, "dt": dt}


def receiver_waves(responses, stages, offset=0.0, crosstalk=True):
    """The front end's waveforms and the sampler input behind deskew."""
    waves = front_waves(responses, stages, offset, crosstalk)
    waves["sampler"] = stages["deskew"].apply(waves.pop("limited"), waves["dt"])
    return waves


def eye_reference(responses, dt):
    """Edge of bit 0 on the waveform grid: the peak of the victim pulse, less half a UI."""
    return float(np.argmax(responses.victim) * dt - UI / 2)


def rx_eye(waves, reference):
    return link.superposition_eye(waves["rx"], waves["dt"], waves["bits"], reference, SKIP_BITS)


def sampler_eye(waves, reference, duty, stage_delay):
    return link.strobe_eye(waves["sampler"], waves["dt"], waves["bits"], reference + stage_delay, SKIP_BITS, duty)


def stage_lag(waves):
    """Delay of the sampler input behind the rx_af output on the model's own waveforms."""
    dt = waves["dt"]
    time_axis = np.arange(waves["rx"].size) * dt
    return lanedeck.path_lag(time_axis, waves["rx"], waves["sampler"])


def bathtub_margin(waves, reference, duty, lag, slope_input):
    """Opening at TARGET_RATE of the sampler-input eye of a waveform, seconds."""
    dt = waves["dt"]
    time_axis = np.arange(waves["sampler"].size) * dt
    found = sampler_eye(waves, reference, duty, lag)
    count = len(waves["bits"]) - len(waves["bits"]) % 2
    rising = reference + lag + 2 * UI * np.arange(count // 2)
    edges = np.sort(np.concatenate([rising, rising + UI + duty]))
    edges = edges[(edges > (SKIP_BITS + 1) * UI) & (edges < time_axis[-1] - UI)]
    left, right = link.eye_crossings(time_axis, waves["sampler"], edges, UI, found.every.centre)
    sigma = np.hypot(RANDOM_JITTER, NOISE_INPUT / slope_input)
    return link.bathtub_opening(left, right, sigma, TARGET_RATE), sigma


def offset_timing(responses, stages, reference, lag, slope_input, offset, duty):
    """Sampler eye and (opening at TARGET_RATE, sigma) of a part whose DQ receiver has offset (VREF - DQ at its trip)."""
    shifted = receiver_waves(responses, stages, offset=offset * stages["gain"])
    return (sampler_eye(shifted, reference, duty, lag),
            bathtub_margin(shifted, reference, duty, lag, slope_input))


def timing_margin(opening, aperture_window, strobe_step, deskew_step):
    return opening - aperture_window - strobe_step / 2 - deskew_step / 2


def part_margin(model, dq_offset, dqs_offset):
    """margin_1e12 of one part: its DQ receiver offset and its DQS receiver offset, both signed, volts.

    The sign of the DQS offset is kept: a positive offset widens the high
    phase of clk by the measured duty sensitivity, because clk follows DQS_t
    through the gate, the line and clkbuf.
    """
    responses, stages = model["responses"], model["stages"]
    reference = eye_reference(responses, responses.time[1] - responses.time[0])
    duty = model["timing"].strobe_duty if model["timing"] is not None else 0.0
    duty_part = duty + strobe_duty_error(model, dqs_offset)
    found_eye, (opening, sigma) = offset_timing(responses, stages, reference, model["lag"], model["slope_input"],
                                                dq_offset, duty_part)
    margin = timing_margin(opening, model["aperture_window"], model["strobe_step"], model["deskew_step"])
    return {"margin_1e12": margin, "margin_1e12_ui": margin / UI, "opening": opening, "sigma": sigma,
            "duty": duty_part, "eye": found_eye, "pwd": link.pulse_width_distortion(-dq_offset, model["slope_input"])}


def part_parameters(model, dq_offset, dqs_offset, bit=link.LANE_BIT):
    """Parameter values of the model with one bit and the strobe carrying a part's receiver offsets."""
    values = parameter_values(model)
    values["pwd_ps"][bit] = link.pulse_width_distortion(-dq_offset, model["slope_input"]) * 1e12
    values["strobe_duty_ps"] = values["strobe_duty_ps"] + strobe_duty_error(model, dqs_offset) * 1e12
    return values


def strobe_duty_error(model, dqs_offset):
    """Change of the clk high time for a DQS receiver offset (DQS_c - DQS_t at its trip), seconds."""
    return dqs_offset * model["duty_sensitivity"]


def worst_duties(duty, error):
    """The nominal strobe duty moved away from zero by the offset's duty error, then moved the other way."""
    away = np.sign(duty) if duty else 1.0
    return duty + away * abs(error), duty - away * abs(error)


def compute(found, this):
    """The model's figures, budget lines and timing from the block measurements."""
    responses = found["channel"]
    front_found = found["front"]
    parts = found["parts"]
    vdd = this.vdd

    # Stages fitted to the block runs
    stages = receiver_stages(front_found, parts, vdd)
    stages["front"] = front_found
    deskew_delays, deskew_edge = found["deskew"]
    deskew_tau = np.sqrt(max(deskew_edge ** 2 - stages["d2c_edge"] ** 2 / 4, 0.0)) / np.log(4)
    stages["deskew"] = link.Limiter(DESKEW_GAIN, vdd, deskew_tau, 0.0)

    # Nominal eyes, with and without the aggressors
    waves = receiver_waves(responses, stages)
    quiet = receiver_waves(responses, stages, crosstalk=False)
    reference = eye_reference(responses, waves["dt"])
    rx_found, rx_quiet = rx_eye(waves, reference), rx_eye(quiet, reference)
    lag = stage_lag(waves)

    # Strobe line, gate, timing from the path run
    line_delays, line_note = blocks.line_table(found["line"])
    line = line_delays - line_delays[0]
    deskew = deskew_delays - deskew_delays[0]
    sampler = found["sampler"]
    aperture = 0.5 * (sampler["aperture_rise"] + sampler["aperture_fall"])
    path_error = found["path"] if isinstance(found["path"], Exception) else None
    timing_found = None
    if path_error is None:
        path_waves, victim, sent, _ = found["path"]
        try:
            timing_found = path_timing(path_waves, victim, sent, this, line, deskew, aperture)
        except ERRORS as error:
            path_error = error
    duty = timing_found["duty"] if timing_found else 0.0
    smp_found = sampler_eye(waves, reference, duty, lag)

    # Offsets of the parts and the budget at the rx_af output
    offsets = part_offsets(parts)
    total_offsets, worst = offsets["total"], offsets["worst_bit"]
    gain = stages["gain"]
    noise = front_found["noise_out"]
    vref_error, lines, margin = rx_budget(responses, stages, parts, offsets, rx_found, rx_quiet)

    # Budget at the sampler inputs
    sampler_noise = noise * limiter_gain_at(stages["d2c"], waves, reference, rx_found.centre)
    sampler_offset = link.worst(sampler["offsets"])
    sampler_margin = link.budget_margin(smp_found.every.height, sampler_noise, sampler["min_input"], [sampler_offset])

    # Timing of a worst-offset part, each sign, and the bathtub. Each sampler's own eye
    # width goes to the timing, because the duty error is applied apart from it.
    slope_input = link.crossing_slope(waves["pad"], waves["dt"])
    pwd = [link.pulse_width_distortion(-offset, slope_input) for offset in total_offsets]

    # The DQS receiver's offset moves the two trips of the strobe apart in time. Both
    # strobe duties are tried, because an eye that is not symmetric can lose more
    # on the side that brings a small nominal duty through zero.
    duty_sensitivity = found["duty"]["sensitivity"]
    duty_error = abs(parts["dqs"]["offset"]) * duty_sensitivity
    duty_worst, duty_other = worst_duties(duty, duty_error)
    worst_eyes, worst_tubs = [], []
    for strobe_duty in (duty_worst, duty_other):
        for sign in (+1, -1):
            found_eye, tub = offset_timing(responses, stages, reference, lag, slope_input,
                                           sign * abs(total_offsets[worst]), strobe_duty)
            worst_eyes.append(found_eye)
            worst_tubs.append(tub)
    opening, sigma = min(worst_tubs)
    strobe_step = float(np.max(np.diff(line)))
    deskew_step = float(np.max(np.diff(deskew)))
    aperture_window = abs(sampler["aperture_rise"] - sampler["aperture_fall"])
    margin_1e12 = timing_margin(opening, aperture_window, strobe_step, deskew_step)

    timing = steps = need = latest = earliest = predicted = None
    edges, outside = {}, 0
    if timing_found:
        timing = link.Timing(strobe_insertion=timing_found["strobe_insertion"], strobe_line=line, strobe_duty=duty,
                             spine=timing_found["spine"], data_insertion=timing_found["data_insertion"],
                             deskew=deskew, aperture=aperture,
                             eye_width=min(smp_found.rising.width, smp_found.falling.width))
        steps, need, latest, earliest = link.deskew_margin_steps(timing, pwd)
        edges = {bit: link.eye_edges_in_codes(timing, bit, 0, pwd[bit]) for bit in range(link.BITS)}
        outside = sum(1 for codes in edges.values() for code in codes.values() if not 0 <= code <= 127)
        predicted = link.sampling_error(timing, link.LANE_BIT, PATH_CODE, 0)

    return {
        "stages": stages, "rx": rx_found, "rx_quiet": rx_quiet, "sampler": smp_found, "worst_eyes": worst_eyes,
        "budget_lines": lines, "budget_margin": margin, "sampler_margin": sampler_margin,
        "sampler_noise": sampler_noise, "sampler_offset": sampler_offset, "sampler_min_input": sampler["min_input"],
        "margin_1e12": margin_1e12, "opening": opening, "sigma": sigma, "slope_input": slope_input,
        "strobe_step": strobe_step, "deskew_step": deskew_step, "aperture_window": aperture_window,
        "timing": timing, "timing_found": timing_found, "pwd": pwd, "offsets": total_offsets, "worst_bit": worst,
        "deskew_steps": steps, "deskew_need": need, "deskew_latest": latest, "deskew_earliest": earliest,
        "edges": edges, "outside": outside, "predicted": predicted, "line_note": line_note,
        "gate": found["gate"], "vref_error": vref_error, "gain": gain, "noise": noise, "lag": lag,
        "clk_to_q": sampler["clk_to_q"], "dqs_offset": parts["dqs"]["offset"], "responses": responses,
        "duty_worst": duty_worst, "duty_sensitivity": duty_sensitivity, "duty_found": found["duty"],
        "path_error": path_error, "failed_parts": offsets["failed"],
        "stuck_parts": offsets["stuck"], "hysteresis": offsets["hysteresis"],
    }


DESKEW_GAIN = 4.0     # the inverter chain restores CMOS levels; its gain only sharpens the edge


def part_offsets(parts):
    """Offsets of the DQ receiver parts, volts at the pads, and the parts that failed or stuck.

    A part whose run failed takes the worst offset of the others.
    """
    measured = [part for part in parts["dq"] if not isinstance(part, Exception)]
    worst_total = link.worst([part["offset"] for part in measured])
    total = np.array([worst_total if isinstance(part, Exception) else part["offset"] for part in parts["dq"]])
    # A part that never switched over its ramp carries the ramp end as an rx_af offset
    return {
        "rx": np.array([part.get("rx_offset", part["offset"]) for part in measured]),
        "d2c": np.array([part.get("d2c_offset", 0.0) for part in measured]),
        "total": total,
        "worst_bit": int(np.argmax(np.abs(total))),
        "failed": [seed for seed, part in zip(MODEL_SEEDS, parts["dq"]) if isinstance(part, Exception)],
        "stuck": [seed for seed, part in zip(MODEL_SEEDS, parts["dq"]) if isinstance(part, dict) and part["stuck"]],
        "hysteresis": max(part["hysteresis"] for part in measured),
    }


def rx_budget(responses, stages, parts, offsets, rx_found, rx_quiet):
    """VREF error, and the lines and margin of the amplitude budget at the rx_af output."""
    vref_error = dram.VREF - responses.swing / 2
    lines, margin = link.amplitude_budget(rx_quiet.height, rx_found.height, stages["front"]["noise_out"],
                                          parts["nominal"]["d2c_min_input"], link.worst(offsets["d2c"]),
                                          link.worst(offsets["rx"]), vref_error, stages["gain"])
    return vref_error, lines, margin


def front_budget(found, this):
    """The budget at the rx_af output from the channel, front-end and receiver-part runs alone."""
    responses, front_found, parts = found["channel"], found["front"], found["parts"]
    stages = receiver_stages(front_found, parts, this.vdd)
    stages["front"] = front_found
    waves = front_waves(responses, stages)
    quiet = front_waves(responses, stages, crosstalk=False)
    reference = eye_reference(responses, waves["dt"])
    rx_found, rx_quiet = rx_eye(waves, reference), rx_eye(quiet, reference)
    offsets = part_offsets(parts)
    vref_error, lines, margin = rx_budget(responses, stages, parts, offsets, rx_found, rx_quiet)
    return {"lines": lines, "margin": margin, "rx": rx_found, "vref_error": vref_error, "gain": stages["gain"],
            "failed_parts": offsets["failed"], "stuck_parts": offsets["stuck"]}


def limiter_gain_at(stage, waves, reference, centre):
    """Small-signal gain of a limiting stage at the eye centre, for the bit nearest its threshold.

    Noise reaches the sampler inputs through this gain. A stage held in
    saturation by every bit passes almost none of it.
    """
    dt = waves["dt"]
    count = len(waves["bits"])
    instants = reference + centre + UI * np.arange(SKIP_BITS, count)
    levels = np.interp(instants, np.arange(waves["rx"].size) * dt, waves["rx"])
    nearest = float(np.min(np.abs(levels + stage.offset)))
    argument = min(stage.gain * nearest / stage.swing, 300.0)
    return stage.gain / np.cosh(argument) ** 2


# =============================================================================
# Parameter file
# =============================================================================
def parameter_values(model):
    timing = model["timing"]
    gate_delays, _ = model["gate"]
    spine = [timing.spine[("left", index)] for index in range(link.SLICES)]
    return {
        "ui_ps": UI * 1e12,
        "strobe_insertion_ps": timing.strobe_insertion * 1e12,
        "strobe_line_ps": [value * 1e12 for value in timing.strobe_line],
        "strobe_duty_ps": timing.strobe_duty * 1e12,
        "spine_ps": [value * 1e12 for value in spine],
        "gate_insertion_ps": (gate_delays[0] - model["timing_found"]["pad_to_gate"]) * 1e12,
        "gate_code_ps": [(value - gate_delays[0]) * 1e12 for value in gate_delays] +
                        [0.0] * (64 - len(gate_delays)),
        "gate_close_edges": model["timing_found"]["close_edges"],
        "data_insertion_ps": timing.data_insertion * 1e12,
        "deskew_ps": [value * 1e12 for value in timing.deskew],
        "eye_width_ps": timing.eye_width * 1e12,
        "aperture_ps": timing.aperture * 1e12,
        "q_delay_ps": model["timing_found"]["q_delay"] * 1e12,
        "trace_skew_ps": list(link.TRACE_SKEW_PS),
        "pwd_ps": [value * 1e12 for value in model["pwd"]],
    }


# =============================================================================
# Training through the logic's bench
# =============================================================================
def training_figures(codes_file):
    """model.train_time_us and model.train_fails from the codes file of one cold training.

    The file holds `name index value` lines. A bit counts as failed when its
    bit_fail is set; train_fail with no bit flagged still counts one.
    """
    path = Path(codes_file)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"{path}:{number}: expected name, index and value, got {raw!r}")
        try:
            values[(words[0], int(words[1]))] = float(words[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed index or value in {raw!r}") from None
    needed = [("train_time_us", 0), ("train_fail", 0)] + [("bit_fail", bit) for bit in range(link.BITS)]
    missing = [f"{name} {index}" for name, index in needed if (name, index) not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    failed = sum(1 for bit in range(link.BITS) if values[("bit_fail", bit)])
    if values[("train_fail", 0)] and not failed:
        failed = 1
    codes = {"dqs": int(values.get(("dqs_code", 0), -1)), "gate": int(values.get(("gate_code", 0), -1)),
             "gate_cycle": int(values.get(("gate_cycle", 0), -1)),
             "dsk": [int(values.get(("dsk", bit), -1)) for bit in range(link.BITS)],
             "bit_fail": [int(values[("bit_fail", bit)]) for bit in range(link.BITS)],
             "gate_lead_ps": values.get(("gate_lead_ps", 0), float("nan"))}
    return {"train_time_us": values[("train_time_us", 0)], "train_fails": failed, "codes": codes}


def cold_training(params_file, codes_file, trace_file=None):
    """One cold training on a parameter file through `make train-run`, then its figures."""
    if not (ROOT / "rtl" / "train_seq.sv").is_file():
        raise BenchError("the logic is not in the tree, so no training can run")
    command = ["make", "-C", str(ROOT), "--no-print-directory", "train-run", f"PARAMS={params_file}",
               f"CODES={codes_file}"] + ([f"TRACE={trace_file}"] if trace_file else [])
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"make train-run failed: {(done.stderr or done.stdout).strip()[-400:]}")
    return training_figures(codes_file)


def predicted_errors(model, codes):
    """Sampling point minus eye centre of every bit for the trained codes, both samplers, seconds."""
    return {bit: link.sampling_error(model["timing"], bit, codes["dqs"], codes["dsk"][bit]) for bit in range(link.BITS)}


# =============================================================================
# Report
# =============================================================================
def budget_table(model):
    """Lines of the amplitude and timing budget with their measured values."""
    rows = [("amplitude at the rx_af output", "mV", None)]
    rows += [(line.name, "mV", line.value * 1e3) for line in model["budget_lines"]]
    rows += [("margin (model.budget_margin_mv)", "mV", model["budget_margin"] * 1e3),
             ("amplitude at the sampler inputs", "mV", None),
             ("eye at the sampler inputs (half height)", "mV", model["sampler"].every.height / 2 * 1e3),
             (f"rx_af noise through d2c at the eye centre, {link.NOISE_SIGMAS:g} sigma", "mV",
              -link.NOISE_SIGMAS * model["sampler_noise"] * 1e3),
             ("sampler minimum input", "mV", -model["sampler_min_input"] * 1e3),
             ("sampler offset before trim, worst part", "mV", -abs(model["sampler_offset"]) * 1e3),
             ("margin (model.budget_sampler_mv)", "mV", model["sampler_margin"] * 1e3),
             ("timing at the sampler inputs", "ps", None),
             ("UI", "ps", UI * 1e12),
             ("eye width, nominal part, folded on the strobe", "ps", model["sampler"].every.width * 1e12),
             ("eye width, worst-offset part", "ps", min(found.every.width for found in model["worst_eyes"]) * 1e12),
             (f"opening at 1e-12, random jitter {model['sigma'] * 1e12:.2f} ps rms", "ps", model["opening"] * 1e12),
             ("sampler aperture window", "ps", -model["aperture_window"] * 1e12),
             ("half a strobe step", "ps", -model["strobe_step"] / 2 * 1e12),
             ("half a deskew step", "ps", -model["deskew_step"] / 2 * 1e12),
             ("margin at 1e-12, estimate (model.margin_1e12_ui x UI)", "ps", model["margin_1e12"] * 1e12)]
    return rows


def print_budget(model, out=sys.stdout):
    width = max(len(name) for name, _, _ in budget_table(model))
    for name, unit, value in budget_table(model):
        if value is None:
            print(f"budget: {name}", file=out)
        else:
            print(f"budget:   {name:<{width}s} {value:9.2f} {unit}", file=out)


def path_free(model, cpu, out):
    """The figures that do not need the path-level transient."""
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}", file=out)
    for name, value in figures(model, cpu).items():
        if name not in ("deskew_margin_steps", "eye_edges_outside"):
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", file=out)


def figures(model, cpu):
    return {
        "budget_margin_mv": model["budget_margin"] * 1e3,
        "budget_sampler_mv": model["sampler_margin"] * 1e3,
        "margin_1e12_ui": model["margin_1e12"] / UI,
        "eye_height_mv": model["sampler"].every.height * 1e3,
        "eye_width_ui": model["sampler"].every.width_ui,
        "rx_eye_height_mv": model["rx"].height * 1e3,
        "rx_eye_width_ui": model["rx"].width_ui,
        "deskew_margin_steps": model["deskew_steps"] if model["deskew_steps"] is not None else float("nan"),
        "eye_edges_outside": model["outside"],
        "receiver_parts_failed": len(model["failed_parts"]),
        "receiver_parts_stuck": len(model["stuck_parts"]),
        "receiver_hysteresis_max_mv": model["hysteresis"] * 1e3,
        "cpu_s": sum(cpu.values()),
    }


def report(model, cpu, this, out=sys.stdout):
    timing, found = model["timing"], model["timing_found"]
    print(f"corner = {this.name}", file=out)
    print_budget(model, out)
    if model["path_error"] is not None:
        print(f"note: the path-level transient gave no timing ({model['path_error']}), so the figures that "
              f"need it are not given and the strobe duty is taken as zero", file=out)
        path_free(model, cpu, out)
        return
    print(f"note: margin_1e12_ui is an estimate: {RANDOM_JITTER * 1e12:g} ps rms random jitter and "
          f"{NOISE_INPUT * 1e3:g} mV rms input noise, Gaussian, on the worst-offset part of "
          f"{len(MODEL_SEEDS)} seeds, over {EYE_PERIODS * prbs.PERIOD - SKIP_BITS} bits of PRBS7 by superposition",
          file=out)
    print(f"note: strobe line {model['line_note']}", file=out)
    print(f"note: gate tap {model['gate'][1]}", file=out)
    for bit in range(link.BITS):
        codes = model["edges"][bit]
        print(f"edges_bit{bit} = rising {codes[('rising', 'left')]:.1f} to {codes[('rising', 'right')]:.1f}, "
              f"falling {codes[('falling', 'left')]:.1f} to {codes[('falling', 'right')]:.1f}", file=out)
    values = {
        "rx_gain_db": 20 * np.log10(model["gain"]),
        "rx_fn_ghz": model["stages"]["front"]["fn_ghz"],
        "rx_damping": model["stages"]["front"]["damping"],
        "rx_saturation_mv": model["stages"]["saturation"] * 1e3,
        "rx_fit_error_pct": model["stages"]["fit_error"] * 100,
        "rx_noise_out_mv": model["noise"] * 1e3,
        "vref_error_mv": model["vref_error"] * 1e3,
        "pad_slope_mv_ps": model["slope_input"] * 1e-9,
        "worst_offset_mv": abs(model["offsets"][model["worst_bit"]]) * 1e3,
        "dqs_offset_mv": model["dqs_offset"] * 1e3,
        "dq_flight_ps": model["responses"].dq_flight * 1e12,
        "dqs_flight_ps": model["responses"].dqs_flight * 1e12,
        "strobe_insertion_ps": timing.strobe_insertion * 1e12,
        "strobe_duty_ps": timing.strobe_duty * 1e12,
        "strobe_duty_worst_ps": model["duty_worst"] * 1e12,
        "dqs_duty_ps_per_mv": model["duty_sensitivity"] * 1e9,
        "dqs_d2c_duty_ps": model["duty_found"]["nominal"] * 1e12,
        "data_insertion_ps": timing.data_insertion * 1e12,
        "spine_far_ps": timing.spine[("left", link.SLICES - 1)] * 1e12,
        "spine_skew_ps": (timing.spine[("left", link.SLICES - 1)] - timing.spine[("left", 0)]) * 1e12,
        "line_span_ps": timing.strobe_line[-1] * 1e12,
        "deskew_range_ps": timing.deskew[-1] * 1e12,
        "deskew_need_ps": model["deskew_need"] * 1e12,
        "deskew_latest_bit": model["deskew_latest"],
        "deskew_earliest_bit": model["deskew_earliest"],
        "aperture_ps": timing.aperture * 1e12,
        "clk_to_q_ps": model["clk_to_q"] * 1e12,
        "q_delay_ps": found["q_delay"] * 1e12,
        "q_early_ps": found["q_window"]["early"] * 1e12,
        "q_late_ps": found["q_window"]["late"] * 1e12,
        "q_rising_early_ps": found["q_window"]["rising"][0] * 1e12,
        "q_rising_late_ps": found["q_window"]["rising"][1] * 1e12,
        "q_falling_early_ps": found["q_window"]["falling"][0] * 1e12,
        "q_falling_late_ps": found["q_window"]["falling"][1] * 1e12,
        "pad_to_gate_ps": found["pad_to_gate"] * 1e12,
        "gate_insertion_ps": (model["gate"][0][0] - found["pad_to_gate"]) * 1e12,
        "gate_close_edges": found["close_edges"],
        "path_code": PATH_CODE,
        "path_centre_rising_ps": found["eye"].rising.centre * 1e12,
        "path_centre_falling_ps": found["eye"].falling.centre * 1e12,
        "path_eye_width_ui": found["eye"].every.width_ui,
        "path_eye_height_mv": found["eye"].every.height * 1e3,
        "predicted_error_rising_ps": model["predicted"][0] * 1e12,
        "predicted_error_falling_ps": model["predicted"][1] * 1e12,
    }
    for name, value in values.items():
        print(f"{name} = {value:.4g}", file=out)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}", file=out)
    for name, value in figures(model, cpu).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", file=out)



def q_window_verdict(model, this, out=sys.stdout):
    """BenchError when the measured q edges leave the logic's q input delays, which are printed first.

    Called after the figures are written, so that a failing corner still
    prints them.
    """
    bounds = q_input_delays()
    print("note: q edges are timed from clk_div4 at the spine root, and q_early_ps takes the near slice "
          "as the far slice's earliest edge less the spine skew", file=out)
    print(f"note: the logic's constraints allow q from {bounds['min']:g} to {bounds['max']:g} ps after "
          f"clk_div4 falls", file=out)
    check_q_window(model["timing_found"]["q_window"], bounds, this.name)


# =============================================================================
# Entry
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="link model of the byte at one corner")
    parser.add_argument("--corner")
    parser.add_argument("--work")
    parser.add_argument("--params", help="write the parameter file of the real-number models here")
    parser.add_argument("--budget", action="store_true", help="print the budget table alone")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2), help="ngspice runs at a time")
    arguments = parser.parse_args(argv)

    this = spice.corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.work or ROOT / "build" / "model" / this.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found, cpu = measure_corner(folder, this, arguments.workers)
    model = compute(found, this)
    if arguments.budget:
        print(f"corner = {this.name}")
        print_budget(model)
        print(f"cpu_s = {sum(cpu.values()):.1f}")
    else:
        report(model, cpu, this)
    if model["path_error"] is None:
        q_window_verdict(model, this)
    if model["failed_parts"]:
        print(f"modelbench: the mismatch run of seeds {model['failed_parts']} did not converge; "
              f"those bits took the worst offset of the others", file=sys.stderr)
    if model["path_error"] is not None:
        print(f"modelbench: the path-level transient failed: {model['path_error']}", file=sys.stderr)
        return 1
    if arguments.params:
        header = [f"generated by model/jardq/modelbench.py at corner {this.name} from its block runs; do not edit",
                  f"strobe line: {model['line_note']}", f"gate tap: {model['gate'][1]}"]
        params.write_params(arguments.params, parameter_values(model), header)
        print(f"params = {arguments.params}")
    if model["outside"]:
        print(f"modelbench: {model['outside']} eye edges lie outside strobe codes 0 to 127", file=sys.stderr)
        return 1
    return 1 if model["failed_parts"] else 0


ERRORS = (BenchError, link.ModelError, blocks.BlockError, channel.ChannelError, clocking.ClockingError,
          front.FrontError, lanedeck.LaneError, mismatch.OffsetError, params.ParamsError, spice.SimulationError,
          waveform.WaveformError, eye.EyeError, dram.BurstError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        sys.exit(f"modelbench: {error}")
