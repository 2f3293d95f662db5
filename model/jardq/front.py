# =============================================================================
# front.py : measurements of bias, rx_af and d2c
# =============================================================================
"""Decks and measurements of the receiver front end at one corner.

The DQ receiver under test is driven from a 40 ohm source with 25 ps edges
into the termination, against VREF. It drives d2c, which drives a stand-in for
the deskew input. The bias cell feeds it and 16 quiet receivers.
"""

import re

import numpy as np

from . import dram, spice, waveform
from .channel import CHANNEL, DRAM
from .lanedeck import BIAS_LOAD_N, BIAS_LOAD_P, T_POWER, T_SETTLED, T_SETTLED_PD, bias_point, connect, leaf_ports
from .mismatch import flatten, subcircuits

# =============================================================================
# Bench settings
# =============================================================================
UI          = 100e-12
EDGE        = 25e-12 / 0.8      # 0 to 100 % ramp of a 25 ps 10-90 edge
DRIVE_HIGH  = 0.5
VREF        = 0.125
T_PD_RISE   = 1.0e-9
PD_EDGE     = 20e-12
T_DATA      = 6.0e-9            # first data edge, after the wake window
PATTERN     = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0]
TAIL        = 0.4e-9
STEP        = 1e-12
T_RAMP      = 1.0e-9            # supply ramp of the start-up run
T_START     = 20e-9
QUIET       = 16                # other receivers on the same bias
SETTLE_MV   = 5.0
CELLS       = ["term", "bias", "rx_af", "d2c"]


class FrontError(Exception):
    pass


# =============================================================================
# Decks
# =============================================================================
SCALED_TERMS = ("nfin", "asej", "adej", "psej", "pdej")


def scaled_device(line, count):
    """A transistor line with its fins and junction areas and perimeters multiplied by count."""
    for term in SCALED_TERMS:
        pattern = rf"(?i)(?<!\S)({term}=)(\S+)"
        found = re.findall(pattern, line)
        if len(found) != 1:
            raise FrontError(f"{line.split()[0]}: {len(found)} {term} terms, not one to scale")
        if term == "nfin":
            if not re.fullmatch(r"\d+", found[0][1]):
                raise FrontError(f"{line.split()[0]}: nfin={found[0][1]} is not a whole number")
            line = re.sub(pattern, lambda match: f"{match[1]}{int(match[2]) * count}", line)
        else:
            try:
                value = float(found[0][1])
            except ValueError:
                raise FrontError(f"{line.split()[0]}: {term}={found[0][1]} is not a number") from None
            line = re.sub(pattern, lambda match: f"{match[1]}{value * count:.10g}", line)
    return line


def parallel_copy(lines, count):
    """A subcircuit standing for count identical copies of itself in parallel.

    Fins, junction areas and perimeters and capacitors are multiplied and
    resistors divided, so the quiet receivers on the bias lines cost one
    instance instead of count.
    """
    out = []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            out.append(line)
        elif words[0].lower() == ".subckt":
            out.append(" ".join([words[0], f"{words[1]}_x{count}"] + words[2:]))
        elif words[0][0] in "Nn":
            out.append(scaled_device(line, count))
        elif words[0][0] in "RrCc":
            value = words[3].strip("{}")
            operator = "/" if words[0][0] in "Rr" else "*"
            out.append(" ".join(words[:3] + [f"{{({value}){operator}{count}}}"] + words[4:]))
        elif words[0].lower().startswith(".ends"):
            out.append(line)
        else:
            raise FrontError(f"cannot scale the line {line!r}")
    return out


def quiet_cells(cells):
    blocks = subcircuits(flatten(cells), ["rx_af", "d2c"])
    lines = []
    for block in blocks.values():
        lines += parallel_copy(block, QUIET)
    return lines


def receiver_lines(supply="{vdd}"):
    """Bias, the receiver under test, its load and the quiet receivers."""
    lines = [f"Vbias vdd_bias 0 {supply}", f"Vrx vdd_rx 0 {supply}", f"Vd2c vdd_d2c 0 {supply}",
             f"Vload vdd_load 0 {supply}", f"Vquiet vdd_quiet 0 {supply}",
             "Vvref vref_src 0 {:g}".format(VREF), "Rvref vref_src vref 50", "Cvref vref 0 {1p*cscale}",
             "xterm pad 0 term",
             "xbias pd_n vbp vbn vdd_bias 0 bias",
             "xrx pad vref rxp rxn vbp vbn pd_n vdd_rx 0 rx_af",
             "xd2c rxp rxn outp outn vbp vbn pd_n vdd_d2c 0 d2c",
             "* deskew input stand-in",
             "Nloadpp loadp outp vdd_load vdd_load pmos_lvt l=20n nfin=3",
             "Nloadpn loadp outp 0 0 nmos_lvt l=20n nfin=2",
             "Nloadnp loadn outn vdd_load vdd_load pmos_lvt l=20n nfin=3",
             "Nloadnn loadn outn 0 0 nmos_lvt l=20n nfin=2",
             "* quiet receivers: pads idle at 0 V",
             f"xquietrx 0 vref quietp quietn vbp vbn pd_n vdd_quiet 0 rx_af_x{QUIET}",
             f"xquietd2c quietp quietn quietop quieton vbp vbn pd_n vdd_quiet 0 d2c_x{QUIET}"]
    return lines


def ac_deck(header, cells):
    lines = ["* front_tb ac", f'.include "{header}"', f'.include "{cells}"'] + quiet_cells(cells) + [
             "Vpd pd_n 0 {vdd}",
             "Vdrv drive 0 {:g} ac 1".format(VREF * 2),
             "Rdrv drive pad 40"]
    lines += receiver_lines()
    lines += [".control", waveform.WRDATA_SETUP, "op",
              "wrdata op.dat v(rxp) v(rxn) v(pad) v(vref)",
              "ac dec 40 100meg 200g",
              "let hre = real((v(rxp)-v(rxn))/(v(pad)-v(vref)))",
              "let him = imag((v(rxp)-v(rxn))/(v(pad)-v(vref)))",
              "wrdata ac.dat hre him",
              "noise v(rxp,rxn) Vdrv dec 20 100meg 100g",
              "setplot noise2",
              "print onoise_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_points(start):
    """PWL (time, volts) of the DRAM pad drive: idle low, then PATTERN."""
    points, level, when = [(0.0, 0.0)], 0, start
    for bit in PATTERN:
        if bit != level:
            points += [(when - EDGE / 2, level * DRIVE_HIGH), (when + EDGE / 2, bit * DRIVE_HIGH)]
            level = bit
        when += UI
    if level:
        points += [(when - EDGE / 2, DRIVE_HIGH), (when + EDGE / 2, 0.0)]
    return points, when


def tran_deck(header, cells):
    points, end = data_points(T_DATA)
    stop = end + TAIL
    drive = " ".join(f"{when:.6e} {volts:g}" for when, volts in points)
    lines = ["* front_tb tran", f'.include "{header}"', f'.include "{cells}"'] + quiet_cells(cells) + [
             f"Vpd pd_src 0 pwl(0 0 {T_PD_RISE - PD_EDGE / 2:.6e} 0 {T_PD_RISE + PD_EDGE / 2:.6e} {{vdd}})",
             "Rpd pd_src pd_n 200",
             f"Vdrv drive 0 pwl({drive})",
             "Rdrv drive pad 40"]
    lines += receiver_lines()
    lines += [f".tran 0.5p {stop:.6e} 0 {STEP:.1e}", ".control", waveform.WRDATA_SETUP, "run",
              "wrdata tran.dat v(pd_n) v(pad) v(vref) v(rxp) v(rxn) v(outp) v(outn) v(vbp) v(vbn) "
              "i(Vbias) i(Vrx) i(Vd2c) i(Vquiet)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def startup_deck(header, cells):
    """The bias alone, from every node at 0 V as the supply ramps up."""
    lines = ["* front_tb start-up", f'.include "{header}"', f'.include "{cells}"',
             f"Vbias vdd_bias 0 pwl(0 0 {T_RAMP:.3e} {{vdd}})",
             "xbias vdd_bias vbp vbn vdd_bias 0 bias",
             f".tran 1p {T_START:.3e} 0 {STEP:.1e} uic", ".control", waveform.WRDATA_SETUP, "run",
             "wrdata start.dat v(vbp) v(vbn) i(Vbias)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# =============================================================================
# Measurements
# =============================================================================
def fit_two_pole(frequency, response, f_max):
    """Gain, natural frequency and damping of A / (1 + 2 zeta s/wn + (s/wn)^2).

    1/H is fitted as a0 + a1 s + a2 s^2 with real coefficients, up to f_max.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    keep = frequency <= f_max
    if keep.sum() < 5:
        raise FrontError("too few points to fit the two-pole response")
    scale = 2 * np.pi * f_max
    s = 2j * np.pi * frequency[keep] / scale
    inverse = 1 / response[keep]
    basis = np.stack([np.ones_like(s), s, s * s], axis=1)
    matrix = np.concatenate([basis.real, basis.imag])
    target = np.concatenate([inverse.real, inverse.imag])
    (a0, a1, a2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if a0 <= 0 or a1 <= 0 or a2 <= 0:
        raise FrontError(f"the response is not a damped two-pole one (a0 {a0:.3g}, a1 {a1:.3g}, a2 {a2:.3g})")
    natural = np.sqrt(a0 / a2) * scale
    return 1 / a0, natural / (2 * np.pi), a1 / (2 * np.sqrt(a0 * a2))


def bandwidth(frequency, magnitude):
    """First frequency where magnitude falls 3 dB below its first point."""
    decibels = 20 * np.log10(np.asarray(magnitude, float))
    below = np.nonzero(decibels < decibels[0] - 3.0)[0]
    if below.size == 0:
        raise FrontError("the response never falls 3 dB inside the sweep")
    k = below[0]
    if k == 0:
        raise FrontError("the response starts below its own -3 dB level")
    level = decibels[0] - 3.0
    low, high = np.log10(frequency[k - 1]), np.log10(frequency[k])
    part = (level - decibels[k - 1]) / (decibels[k] - decibels[k - 1])
    return 10 ** (low + part * (high - low))


def settle_time(time, values, start, end, tolerance):
    """Time after start from which values stay within tolerance of their value at end."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    window = (time >= start) & (time <= end)
    if window.sum() < 2:
        raise FrontError("the settling window holds no samples")
    final = values[window][-1]
    outside = np.nonzero(window & (np.abs(values - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= end:
        raise FrontError("the signal has not settled by the end of its window")
    return time[last + 1] - start


def paired_delays(early, late, limit):
    """Delay from each crossing in early to the first crossing in late after it."""
    late = np.asarray(late, float)
    delays = []
    for when in early:
        after = late[late > when]
        if after.size == 0 or after[0] - when > limit:
            raise FrontError(f"no output edge within {limit * 1e12:.0f} ps of the input edge at {when * 1e9:.4f} ns")
        delays.append(after[0] - when)
    return np.array(delays)


def edges(waves, positive, negative, start, count):
    difference = waves[positive] - waves[negative]
    found = waveform.crossings(waves["time"], difference, 0.0)
    found = found[found > start]
    if found.size != count:
        raise FrontError(f"{positive} - {negative} crosses zero {found.size} times in the data, not {count}")
    return found


def operating_point(path, names):
    """Values of the named vectors in a one-row wrdata table of an op."""
    if not path.is_file():
        raise FrontError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header, values = lines[0].split(), lines[1].split() if len(lines) > 1 else []
    if len(values) != len(header):
        raise FrontError(f"{path} holds no operating point")
    row = dict(zip([name.lower() for name in header], values))
    missing = [name for name in names if name not in row]
    if missing:
        raise FrontError(f"{path} lacks {', '.join(missing)}")
    return np.array([float(row[name]) for name in names])


def measure_ac(folder):
    table = np.loadtxt(folder / "ac.dat", skiprows=1, ndmin=2)
    if table.shape[0] < 20 or table.shape[1] < 3:
        raise FrontError("ac.dat holds no response")
    frequency, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
    if not np.all(np.isfinite(response)):
        raise FrontError("the ac response is not finite")
    gain = abs(response[0])
    if response[0].real <= 0:
        raise FrontError("the receiver inverts: outp - outn falls as the pad rises")
    f3 = bandwidth(frequency, abs(response))
    _, natural, damping = fit_two_pole(frequency, response, 1.5 * f3)
    peaking = 20 * np.log10(abs(response).max() / gain)
    common = operating_point(folder / "op.dat", ("v(rxp)", "v(rxn)")).mean()
    return {"gain_db": 20 * np.log10(gain), "bw_ghz": f3 / 1e9, "fn_ghz": natural / 1e9,
            "damping": damping, "peaking_db": peaking, "out_cm_mv": common * 1e3}


def measure_startup(folder, vdd):
    """Time from the supply reaching 95 % until the bias current is within 5 % of its final value."""
    waves = waveform.read_wrdata(folder / "start.dat", stop=T_START)
    time, current = waves["time"], -waves["i(vbias)"]
    final = current[time >= 0.95 * T_START].mean()
    if final < 10e-6:
        raise FrontError(f"the bias did not start: {final * 1e6:.3f} uA after {T_START * 1e9:.0f} ns")
    settled = settle_time(time, current, T_RAMP * 0.95, T_START, 0.05 * final)
    return {"bias_start_ns": settled * 1e9, "bias_start_current_ua": final * 1e6}


def measure_tran(folder, stop, vdd):
    waves = waveform.read_wrdata(folder / "tran.dat", stop=stop)
    time = waves["time"]
    count = sum(1 for previous, bit in zip([0] + PATTERN, PATTERN + [0]) if previous != bit)

    pad = edges(waves, "v(pad)", "v(vref)", T_DATA - UI, count)
    amplified = edges(waves, "v(rxp)", "v(rxn)", T_DATA - UI, count)
    limited = edges(waves, "v(outp)", "v(outn)", T_DATA - UI, count)
    rx_delay = paired_delays(pad, amplified, UI)
    d2c_delay = paired_delays(amplified, limited, UI)

    pd_rise = waveform.crossings(time, waves["v(pd_n)"], vdd / 2, +1)
    if pd_rise.size != 1:
        raise FrontError("pd_n does not rise exactly once")
    wake_end = T_DATA - UI
    tolerance = SETTLE_MV * 1e-3
    rx_settle = max(settle_time(time, waves[name], pd_rise[0], wake_end, tolerance) for name in ("v(rxp)", "v(rxn)"))
    bias_settle = max(settle_time(time, waves[name], pd_rise[0], wake_end, tolerance) for name in ("v(vbp)", "v(vbn)"))

    # d2c is valid once outn is high and outp low for the rest of the idle pad
    window = (time >= pd_rise[0]) & (time <= wake_end)
    good = (waves["v(outn)"] > 0.9 * vdd) & (waves["v(outp)"] < 0.1 * vdd)
    bad = np.nonzero(window & ~good)[0]
    if bad.size and time[bad[-1]] >= wake_end:
        raise FrontError("d2c is not valid by the end of the wake window")
    d2c_valid = (time[bad[-1] + 1] - pd_rise[0]) if bad.size else 0.0

    data = (time >= T_DATA) & (time <= T_DATA + len(PATTERN) * UI)
    off = time < T_PD_RISE - PD_EDGE

    def power(name, mask):
        return -np.trapezoid(waves[name][mask], time[mask]) / (time[mask][-1] - time[mask][0]) * vdd

    return {"rx_af_delay_ps": rx_delay.mean() * 1e12, "rx_af_delay_spread_ps": np.ptp(rx_delay) * 1e12,
            "d2c_delay_ps": d2c_delay.mean() * 1e12, "d2c_delay_spread_ps": np.ptp(d2c_delay) * 1e12,
            "rx_af_power_uw": power("i(vrx)", data) * 1e6, "d2c_power_uw": power("i(vd2c)", data) * 1e6,
            "bias_power_uw": power("i(vbias)", data) * 1e6,
            "bias_pd_power_uw": power("i(vbias)", off) * 1e6,
            "receiver_pd_power_uw": (power("i(vrx)", off) + power("i(vd2c)", off)) * 1e6,
            "bias_settle_ns": bias_settle * 1e9, "rx_af_settle_ns": rx_settle * 1e9,
            "d2c_valid_ns": d2c_valid * 1e9}


# =============================================================================
# Short transient for the link model
# =============================================================================
MODEL_START   = 0.3e-9
MODEL_POWER   = 100e-12         # supply ramp of the power-up run
MODEL_SETTLE  = 3e-9            # power-up run length


def model_powerup_deck(header, cells):
    """The deck's circuit powered up from zero with the pad idle low."""
    ramp = f"pwl(0 0 {MODEL_POWER:g} {{vdd}})"
    lines = ["* front end power-up for the link model", f'.include "{header}"', f'.include "{cells}"']
    lines += quiet_cells(cells) + [f"Vpd pd_n 0 {ramp}", "Vdrv drive 0 0", "Rdrv drive pad 40"]
    lines += receiver_lines(ramp)
    lines += [".control", waveform.WRDATA_SETUP,
              f"tran 0.5p {MODEL_SETTLE:.3e} {MODEL_SETTLE - 20 * STEP:.3e} {STEP:.1e} uic",
              "wrdata model_start.dat all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_nodeset(path, held=("drive", "pd_n")):
    """.nodeset lines for every circuit node at the end of the power-up run."""
    waves = waveform.read_wrdata(path, stop=MODEL_SETTLE)
    fixed = set(held) | {line.split()[1].lower() for line in receiver_lines() if line.startswith("V")}
    values = {name: wave[-1] for name, wave in waves.items()
              if name != "time" and "#" not in name and name not in fixed}
    if "vbp" not in values or "vbn" not in values:
        raise FrontError(f"{path} holds no bias lines")
    return [f".nodeset v({name})={value:.6g}" for name, value in sorted(values.items())]


def model_tran_deck(header, cells, bits=None, start=()):
    """rx_af into d2c on a PRBS7 pattern, powered from the operating point.

    No wake is simulated and the data starts at MODEL_START. The operating
    point is searched from the .nodeset lines in start, taken from the
    power-up run, because from all nodes at zero ngspice does not find it at
    ff_slow_passives.
    """
    from .prbs import prbs7
    pattern = list(bits) if bits is not None else prbs7(40, 0x15)
    points, level, when = [(0.0, 0.0)], 0, MODEL_START
    for bit in pattern:
        if bit != level:
            points += [(when - EDGE / 2, level * DRIVE_HIGH), (when + EDGE / 2, bit * DRIVE_HIGH)]
            level = bit
        when += UI
    stop = when + TAIL / 2
    drive = " ".join(f"{time:.6e} {volts:g}" for time, volts in points)
    lines = ["* front end for the link model", f'.include "{header}"', f'.include "{cells}"'] + quiet_cells(cells) + [
             "Vpd pd_n 0 {vdd}", f"Vdrv drive 0 pwl({drive})", "Rdrv drive pad 40"]
    lines += receiver_lines() + list(start)
    lines += [".control", waveform.WRDATA_SETUP, f"tran 0.5p {stop:.6e} 0 {STEP:.1e}",
              "wrdata model_tran.dat v(pad) v(vref) v(rxp) v(rxn) v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# =============================================================================
# Strobe duty against a DQS receiver offset
# =============================================================================
DUTY_OFFSET   = 5e-3            # in series with DQS_t, each sign
DUTY_BITS     = 16
DUTY_SKIP     = 2               # strobe periods left out after the preamble
DUTY_TAIL     = 0.3e-9
DUTY_STEP     = 5e-12           # moves each run's duty by under 0.1 ps against 2.5 ps
DUTY_CELLS    = ["term", "bias", "rx_af", "d2c_dqs", "dqs_gate"]
DUTY_RUNS     = {"plus": DUTY_OFFSET, "minus": -DUTY_OFFSET}
DUTY_SAVES    = ["v(pad_t)", "v(pad_c)", "v(rx_p)", "v(rx_n)", "v(cm_p)", "v(cm_n)"]


def strobe_duty_deck(header, cells, bias, bits=DUTY_BITS):
    """The strobe receiver on the DQS channel, run once per offset of DUTY_RUNS.

    rx_af and d2c_dqs sit on the bias cell with the lane's bias loads, and
    d2c_dqs drives the read gate, held cleared, as its load. The offset
    source is in series with DQS_t, so a positive value stands for a part
    whose offset (DQS_c - DQS_t at its trip) is positive.
    """
    burst = dram.burst([0] * bits, T_SETTLED)
    stop = burst.first_bit + (bits + dram.POSTAMBLE_UI) * UI + DUTY_TAIL
    gate_ports = leaf_ports("dqs_gate")
    gate_nets = {"inp": "cm_p", "inn": "cm_n", "gate_en": "0", "gate_clr": "vdd", "pd_n": "pd_n",
                 "out": "gated", "open": "gate_open", "rstn": "rstn", "vdd": "vdd", "vss": "0"}
    gate_nets.update({port: "0" for port in gate_ports if re.fullmatch(r"gf\d+", port)})
    lines = ["* strobe duty against a DQS receiver offset", f'.include "{header}"', f'.include "{cells}"',
             f'.include "{CHANNEL}"', f'.include "{DRAM}"',
             f"Vdd vdd 0 pwl(0 0 {T_POWER:g} {{vdd}})",
             f"Vpd pd_n 0 pwl(0 0 {T_SETTLED_PD:g} 0 {T_SETTLED_PD + T_POWER:g} {{vdd}})",
             dram.pwl_source("en", "ctl_en", burst.en),
             dram.pwl_source("dqs_t", "ctl_t", burst.dqs_t), dram.pwl_source("dqs_c", "ctl_c", burst.dqs_c),
             "xdrv_t ctl_t ctl_en dram_t 0 dram_pin", "xdrv_c ctl_c ctl_en dram_c 0 dram_pin",
             "xch_dqs dram_t dram_c pad_t pad_c 0 channel_dqs",
             "xterm_t pad_t 0 term", "xterm_c pad_c 0 term",
             "Voffset in_t pad_t dc 0",
             "xbias pd_n vbp vbn vdd 0 bias",
             f"Cbias_p vbp vdd {{{BIAS_LOAD_P}*cscale}}", f"Cbias_n vbn 0 {{{BIAS_LOAD_N}*cscale}}",
             "xrx in_t pad_c rx_p rx_n vbp vbn pd_n vdd 0 rx_af",
             "xd2c rx_p rx_n cm_p cm_n vbp vbn pd_n vdd 0 d2c_dqs",
             connect("xgate", "dqs_gate", gate_ports, gate_nets)]

    # The operating point of the two latches does not always converge, so each run
    # starts from zero with the bias lines at their own operating point, as the lane does.
    lines += [f".ic v(vbp)={bias[0]:.6f} v(vbn)={bias[1]:.6f}", ".control", waveform.WRDATA_SETUP]
    for name, offset in DUTY_RUNS.items():
        lines += [f"alter Voffset dc = {offset:g}", f"tran {DUTY_STEP:g} {stop:.6e} 0 {DUTY_STEP:g} uic",
                  f"wrdata duty_{name}.dat " + " ".join(DUTY_SAVES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", stop, burst


def high_time_error(time, difference, start, end, ui=UI):
    """Median high time less one UI of a differential clock, rising edges from start to end."""
    rising = waveform.crossings(time, difference, 0.0, +1)
    falling = waveform.crossings(time, difference, 0.0, -1)
    rising = rising[(rising >= start) & (rising <= end)]
    widths = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
    if len(widths) < 4:
        raise FrontError(f"only {len(widths)} strobe periods lie between {start:.4g} s and {end:.4g} s")
    return float(np.median(widths)) - ui


def strobe_duty(tables, burst, bits=DUTY_BITS):
    """Duty error of each run at the d2c_dqs output, their mean, and its change per volt of offset.

    tables maps each name of DUTY_RUNS to its waveforms. The first periods
    after the static preamble are left out, and the last rising edge kept
    is the one before the final postamble period.
    """
    missing = [name for name in DUTY_RUNS if name not in tables]
    if missing:
        raise FrontError(f"no strobe duty run {', '.join(missing)}")
    flight = {}
    for name in DUTY_RUNS:
        waves = tables[name]
        absent = [vector for vector in ("v(pad_t)", "v(pad_c)", "v(cm_p)", "v(cm_n)") if vector not in waves]
        if absent:
            raise FrontError(f"the {name} run lacks {', '.join(absent)}")
        pads = waveform.crossings(waves["time"], waves["v(pad_t)"] - waves["v(pad_c)"], 0.0, +1)
        pads = pads[pads > burst.first_bit - UI / 2]
        if pads.size == 0:
            raise FrontError(f"the {name} run has no rising strobe at the pads")
        flight[name] = pads[0] - burst.first_bit
    duty = {}
    for name in DUTY_RUNS:
        waves = tables[name]
        start = burst.first_bit + flight[name] + (2 * DUTY_SKIP - 0.5) * UI
        end = burst.first_bit + flight[name] + (bits + dram.POSTAMBLE_UI - 2.5) * UI
        duty[name] = high_time_error(waves["time"], waves["v(cm_p)"] - waves["v(cm_n)"], start, end)
    span = DUTY_RUNS["plus"] - DUTY_RUNS["minus"]
    return {"duty": duty, "nominal": (duty["plus"] + duty["minus"]) / 2,
            "sensitivity": (duty["plus"] - duty["minus"]) / span}


def measure_strobe_duty(folder, this, bias=None):
    """Strobe duty sensitivity of the DQS receiver at a corner, and ngspice CPU seconds.

    bias, the (vbp, vbn) operating point, is solved here unless it is given.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for path in (CHANNEL, DRAM):
        if not path.is_file():
            raise FrontError(f"{path} is missing")
    header, cells = spice.prepare(folder, this, cells=DUTY_CELLS)
    if bias is None:
        bias = bias_point(folder / "bias", header, cells, this)
    text, stop, burst = strobe_duty_deck(header, cells, bias)
    deck = folder / "strobe_duty.cir"
    deck.write_text(text)
    for name in DUTY_RUNS:
        (folder / f"duty_{name}.dat").unlink(missing_ok=True)
    _, cpu = spice.run_timed(deck, folder)
    tables = {name: waveform.read_wrdata(folder / f"duty_{name}.dat", stop=stop) for name in DUTY_RUNS}
    found = strobe_duty(tables, burst)
    found["cpu"] = cpu
    return found
