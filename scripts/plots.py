#!/usr/bin/env python3
# =============================================================================
# plots.py : lane eyes, training trace, bathtub and layout plots
# =============================================================================
"""Datasheet plots from a sign-off run folder and the routed logic.

Usage: plots.py [--run DIR] [--layout GDS|none] [--lyp FILE] [--out DIR]

The lane's eye at every locked corner is redrawn from the lane's waveforms,
the training trace at tt is drawn by tb/plot_trace.py, the bathtub at ss
comes from the model's own bathtub on its block runs in the run folder, and
the routed logic is drawn by scripts/layout_png.py under $PYTHON_EXE.
"""

import argparse
import contextlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import plot_trace  # noqa: E402
from jardq import dram, lanedeck, link, modelbench, params, prbs, spice, waveform  # noqa: E402

CORNERS        = ("tt", "ss", "ff", "ss_wire2x")
TRACE_CORNER   = "tt"
BATHTUB_CORNER = "ss"
LIMIT_BYTES    = 150_000
PNG_SIGNATURE  = b"\x89PNG\r\n\x1a\n"
LAYOUT_SCRIPT  = ROOT / "scripts" / "layout_png.py"
LAYOUT_PIXELS  = 860
UI             = link.UI
RATES          = 10.0 ** -np.arange(2.0, 16.01, 0.25)

# the figures a redrawn eye must give again, with their printed rounding
EYE_FIGURES = (("bits", 0.5), ("errors", 0.5), ("eye_height_mv", 0.005), ("eye_width_ui", 0.00005))


class PlotError(Exception):
    pass


# =============================================================================
# Run folder
# =============================================================================
def corner_folder(run, corner):
    folder = Path(run) / "spec" / "lane" / corner
    if not Path(run).is_dir():
        raise PlotError(f"the run folder {run} is missing")
    if not folder.is_dir():
        raise PlotError(f"the run folder has no lane folder for corner {corner} ({folder})")
    return folder


def read_figures(path):
    """{name: text} of the key = value lines of a bench's command.log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S.*)$", line)
        if match:
            found[match[1]] = match[2].strip()
    return found


def figure(figures, name, source):
    if name not in figures:
        raise PlotError(f"{source} holds no {name}")
    try:
        return float(figures[name])
    except ValueError:
        raise PlotError(f"{source}: {name} = {figures[name]} is not a number") from None


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def check_png(path, limit=LIMIT_BYTES):
    """The size of a written PNG; a missing, unreadable or oversized file fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    with open(path, "rb") as handle:
        if handle.read(8) != PNG_SIGNATURE:
            raise PlotError(f"{path} is not a PNG")
    try:
        with Image.open(path) as image:
            image.verify()
    except Exception as error:
        raise PlotError(f"{path} is not a readable PNG: {error}") from None
    size = path.stat().st_size
    if limit is not None and size >= limit:
        raise PlotError(f"{path} is {size} bytes, over the {limit} byte limit")
    return size


def shrink_to_palette(path):
    """Rewrite a PNG with an 8-bit palette, which keeps flat plots and layouts small."""
    with Image.open(path) as image:
        quantized = image.convert("RGB").quantize(colors=256, dither=Image.Dither.NONE)
    quantized.save(path, optimize=True)


# =============================================================================
# Lane eye
# =============================================================================
def lane_eye(folder, corner, out):
    """Redraw the lane's eye from its waveforms, or copy its own PNG where they are absent."""
    folder = Path(folder)
    table = folder / "lane" / "lane_wave.txt"
    if table.is_file():
        return redraw_eye(folder, corner, out)
    picture = folder / "lane_eye.png"
    if not picture.is_file():
        raise PlotError(f"{folder} holds neither the lane's waveforms ({table.name}) nor its lane_eye.png")
    print(f"note: {folder} holds no lane waveforms, so its lane_eye.png is copied")
    return copy_png(picture, out)


def lane_burst(folder):
    """Bits sent and the victim's burst, as the lane bench placed them, checked on its deck."""
    figures = read_figures(folder / "command.log")
    bits = int(figure(figures, "bits_simulated", folder / "command.log"))
    try:
        sent = prbs.burst_bits(bits)
        victim = dram.burst(sent, lanedeck.T_PD_RISE + lanedeck.T_WAKE)
    except (prbs.PatternError, dram.BurstError) as error:
        raise PlotError(f"{folder / 'command.log'}: bits_simulated = {bits}: {error}") from None
    stop = victim.end + lanedeck.TAIL
    deck = need_file(folder / "lane" / "lane.sp").read_text(errors="replace")
    card = re.search(r"(?im)^\s*\.tran\s+\S+\s+(\S+)", deck)
    if card is None:
        raise PlotError(f"{folder / 'lane' / 'lane.sp'} holds no .tran card")
    if abs(float(card[1]) - stop) > 1e-15:
        raise PlotError(f"the lane deck stops at {card[1]} s, not at the {stop:.6e} s of a {bits}-bit burst")
    return figures, sent, victim, stop


def redraw_eye(folder, corner, out):
    figures, sent, victim, stop = lane_burst(folder)
    aperture = read_parameters(folder / "params.txt")["aperture_ps"] * 1e-12
    try:
        this = spice.corner(corner)
        waves = waveform.read_wrdata(folder / "lane" / "lane_wave.txt", stop=stop)
        found = lanedeck.measure(waves, this, victim, sent, aperture)
        rising, falling = lanedeck.strobe_edges(waves, this, victim, len(sent))
    except (*modelbench.ERRORS, ValueError) as error:
        raise PlotError(f"{folder}: {error}") from None

    # the waveforms must give the bench's own figures again
    again = {"bits": found["bits"], "errors": found["errors"], "eye_height_mv": found["eye"].every.height * 1e3,
             "eye_width_ui": found["eye"].every.width_ui}
    for name, tolerance in EYE_FIGURES:
        printed = figure(figures, name, folder / "command.log")
        if abs(again[name] - printed) > tolerance + 1e-9:
            raise PlotError(f"{folder}: the lane waveforms give {name} = {again[name]:.4f}, "
                            f"the bench printed {printed}")

    time = waves["time"]
    edges = np.ravel(np.column_stack((rising, falling)))
    panels = [(waves["v(xbit.rx_p)"] - waves["v(xbit.rx_n)"], found["rx_lag"], 1e3,
               "rx_af output, differential (mV)", None),
              (waves["v(xbit.smp_p)"] - waves["v(xbit.smp_n)"], 0.0, 1.0,
               "sampler input, differential (V)", found["eye"].every)]
    title = (f"lane at {corner} on trained codes: {found['bits']} bits, {found['errors']} errors, "
             f"eye {found['eye'].every.height * 1e3:.0f} mV by {found['eye'].every.width_ui:.3f} UI")
    draw_eye(time, edges, panels, title, out)
    return check_png(out)


def read_parameters(path):
    try:
        return params.read_params(path)
    except params.ParamsError as error:
        raise PlotError(str(error)) from None


def draw_eye(time, edges, panels, title, out):
    """Overlay one trace of two UI around every sampling edge, a panel for each signal.

    panels are (signal, lag, scale, label, opening): the signal is looked at
    lag after each edge, and opening, where given, marks the eye's edges.
    """
    time = np.asarray(time, float)
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise PlotError("the eye has no sampling edges")
    figure_, axes = plt.subplots(1, len(panels), figsize=(7.5, 3.0), dpi=90, squeeze=False)
    for axis, (signal, lag, scale, label, opening) in zip(axes[0], panels):
        signal = np.asarray(signal, float)
        if signal.shape != time.shape:
            raise PlotError(f"{label}: the signal and time differ in length")
        for edge in edges:
            window = (time > edge - lag - UI) & (time < edge - lag + UI)
            axis.plot((time[window] - edge + lag) * 1e12, signal[window] * scale, color="tab:blue", alpha=0.15, lw=0.6)
        axis.axvline(0, color="k", lw=0.5)
        if opening is not None:
            for phase in (opening.left, opening.right):
                axis.axvline(phase * 1e12, color="tab:red", lw=0.7, ls=":")
        axis.set_xlim(-UI * 1e12, UI * 1e12)
        axis.set_xlabel("time from sampling edge (ps)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
    figure_.suptitle(title, fontsize=9)
    figure_.tight_layout()
    figure_.savefig(out)
    plt.close(figure_)


def copy_png(source, out):
    """Copy a PNG after reading it, downsampled until it is under the size limit."""
    source = Path(source)
    with open(source, "rb") as handle:
        if handle.read(8) != PNG_SIGNATURE:
            raise PlotError(f"{source} is not a PNG")
    try:
        with Image.open(source) as image:
            image.load()
            picture = image.copy()
    except Exception as error:
        raise PlotError(f"{source} is not a readable PNG: {error}") from None
    if source.stat().st_size < LIMIT_BYTES:
        shutil.copyfile(source, out)
        return check_png(out)
    scale = 1.0
    for _ in range(8):
        scale *= 0.8
        size = (max(1, round(picture.width * scale)), max(1, round(picture.height * scale)))
        picture.resize(size, Image.Resampling.LANCZOS).save(out, optimize=True)
        if Path(out).stat().st_size < LIMIT_BYTES:
            print(f"note: {source} was downsampled to {size[0]} x {size[1]} pixels")
            return check_png(out)
    raise PlotError(f"{source} stays over {LIMIT_BYTES} bytes down to {size[0]} x {size[1]} pixels")


# =============================================================================
# Training trace
# =============================================================================
def training_trace(folder, out):
    path = Path(folder) / "trace.csv"
    try:
        rows = plot_trace.read_trace(path)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None
    except ValueError as error:
        raise PlotError(str(error)) from None
    plot_trace.plot(rows, out)
    plt.close("all")
    return check_png(out)


# =============================================================================
# Bathtub
# =============================================================================
MODEL_BLOCKS = ("path", "channel", "front", "parts", "deskew", "line", "gate", "sampler", "duty")


@contextlib.contextmanager
def replayed_runs(saved, work):
    """ngspice is replaced by the saved outputs of each block run.

    Every deck is still written under work, but its run copies the files of
    the same folder under saved and returns the saved log, so the model reads
    exactly what the sign-off run measured.
    """
    original = spice.run_timed

    def replay(deck, folder, timeout_minutes=60):
        folder, deck = Path(folder), Path(deck)
        source = saved / folder.relative_to(work)
        log = source / f"{deck.stem}.log"
        if not log.is_file():
            raise PlotError(f"the run folder holds no {log.relative_to(saved.parent)}, the log of {deck.name}")
        for path in source.iterdir():
            if path.is_file() and path.name != deck.name:
                shutil.copyfile(path, folder / path.name)
        return log.read_text(errors="replace"), 0.0

    spice.run_timed = replay
    try:
        yield
    finally:
        spice.run_timed = original


@contextlib.contextmanager
def recorded_bathtubs(calls):
    """Keep the crossings and sigma of every bathtub the model computes."""
    original = link.bathtub_opening

    def record(left_edges, right_edges, sigma, probability=1e-12):
        opening = original(left_edges, right_edges, sigma, probability)
        calls.append({"left": np.asarray(left_edges, float), "right": np.asarray(right_edges, float),
                      "sigma": sigma, "probability": probability, "opening": opening})
        return opening

    link.bathtub_opening = record
    try:
        yield
    finally:
        link.bathtub_opening = original


@contextlib.contextmanager
def signoff_files(header, netlist):
    """The run's own header and netlist stand for the block runs', so nothing is netlisted again."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    before = {name: os.environ.get(name) for name in names}
    os.environ.update(dict(zip(names, (str(header), str(netlist)))))
    try:
        yield
    finally:
        for name, value in before.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def worst_bathtub(folder, corner):
    """The model at a corner from its saved block runs, and its worst part's bathtub."""
    folder = Path(folder)
    saved = folder / "model"
    missing = [name for name in MODEL_BLOCKS if not (saved / name).is_dir()]
    if missing:
        raise PlotError(f"{saved} lacks the block runs of {', '.join(missing)}")
    header, netlist = need_file(folder / "header.spice"), need_file(folder / "cells.spice")
    figures = read_figures(folder / "command.log")
    printed = figure(figures, "margin_1e12_ui", folder / "command.log")

    calls = []
    with tempfile.TemporaryDirectory(prefix="bathtub_") as scratch:
        work = Path(scratch)
        try:
            this = spice.corner(corner)
            with signoff_files(header, netlist), replayed_runs(saved, work), recorded_bathtubs(calls):
                found, _ = modelbench.measure_corner(work, this, workers=1)
                model = modelbench.compute(found, this)
        except modelbench.ERRORS as error:
            raise PlotError(f"{saved}: the model did not compute from the saved runs: {error}") from None

    if not calls:
        raise PlotError("the model computed no bathtub")
    worst = min(calls, key=lambda call: call["opening"])
    if worst["opening"] != model["opening"]:
        raise PlotError("the worst recorded bathtub is not the one the model's margin took")
    margin_ui = model["margin_1e12"] / UI
    if abs(margin_ui - printed) > 0.00005 + 1e-9:
        raise PlotError(f"the replayed model gives margin_1e12_ui = {margin_ui:.4f}, the run printed {printed}")
    return model, worst


def bathtub_walls(left, right, sigma, rates=RATES):
    """Phase of each wall of the bathtub at each rate, seconds from the strobe edge."""
    # bathtub_opening gives only the width between the walls, and a lone
    # crossing at zero sets its own wall exactly Q sigma from zero, so the
    # width against one such crossing gives each wall of the eye on its own.
    lefts, rights = [], []
    for rate in rates:
        spread = link.q_function_inverse(rate) * sigma
        lefts.append(-spread - link.bathtub_opening(left, [0.0], sigma, rate))
        rights.append(spread + link.bathtub_opening([0.0], right, sigma, rate))
    return np.array(lefts), np.array(rights)


def draw_bathtub(left, right, sigma, title, out, rates=RATES):
    walls = bathtub_walls(left, right, sigma, rates)
    opening = link.bathtub_opening(left, right, sigma, modelbench.TARGET_RATE)
    figure_, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axis.semilogy(walls[0] * 1e12, rates, color="tab:blue", label="left wall")
    axis.semilogy(walls[1] * 1e12, rates, color="tab:orange", label="right wall")
    axis.axhline(modelbench.TARGET_RATE, color="k", lw=0.6, ls="--")
    low, high = (wall[0] for wall in bathtub_walls(left, right, sigma, [modelbench.TARGET_RATE]))
    axis.annotate("", xy=(low * 1e12, modelbench.TARGET_RATE), xytext=(high * 1e12, modelbench.TARGET_RATE),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red", "lw": 0.8})
    axis.text(0.5 * (low + high) * 1e12, modelbench.TARGET_RATE * 3, f"{opening * 1e12:.1f} ps at 1e-12",
              ha="center", fontsize=8, color="tab:red")
    for crossings, colour, label in ((left, "tab:blue", "zero crossings"), (right, "tab:orange", None)):
        axis.plot(np.asarray(crossings) * 1e12, np.full(len(crossings), rates[0] * 2), "|", color=colour, ms=6,
                  label=label)
    axis.set_ylim(rates[-1], rates[0] * 4)
    axis.set_xlabel("sampling phase from the strobe edge (ps)", fontsize=8)
    axis.set_ylabel("bit error rate", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(title, fontsize=9)
    figure_.tight_layout()
    figure_.savefig(out)
    plt.close(figure_)
    return opening


def bathtub(folder, corner, out):
    model, worst = worst_bathtub(folder, corner)
    title = (f"bathtub at {corner}, worst-offset part, {worst['sigma'] * 1e12:.2f} ps rms: "
             f"margin {model['margin_1e12'] / UI:.4f} UI at 1e-12")
    opening = draw_bathtub(worst["left"], worst["right"], worst["sigma"], title, out)
    print(f"bathtub_{corner}_opening_1e12_ps = {opening * 1e12:.2f}")
    print(f"bathtub_{corner}_margin_1e12_ui = {model['margin_1e12'] / UI:.4f}")
    print(f"bathtub_{corner}_sigma_ps = {worst['sigma'] * 1e12:.3f}")
    return check_png(out)


# =============================================================================
# Routed logic
# =============================================================================
def default_lyp():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlotError("PDK_ROOT is not set, so the ASAP7 layer properties cannot be found")
    return Path(root) / "asap7" / "klayout" / "asap7.lyp"


def layout(gds, lyp, out, pixels=LAYOUT_PIXELS):
    """Plan view of the routed logic with its metals in the PDK's colours, axes in micrometres."""
    gds, lyp = Path(gds), Path(lyp)
    if not gds.is_file():
        raise PlotError(f"the GDS {gds} is missing; give LAYOUT=<gds>, or LAYOUT=none to leave the layout out")
    need_file(lyp)
    interpreter = os.environ.get("PYTHON_EXE")
    if not interpreter:
        raise PlotError("PYTHON_EXE is not set, so there is no interpreter with the klayout module")

    with tempfile.TemporaryDirectory(prefix="layout_") as scratch:
        picture = Path(scratch) / "plan.png"
        done = subprocess.run([interpreter, str(LAYOUT_SCRIPT), str(gds), str(lyp), str(picture), "--width", str(pixels)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise PlotError(f"layout_png.py failed (exit {done.returncode}): {done.stderr.strip() or done.stdout.strip()}")
        figures, layers = {}, []
        for line in done.stdout.splitlines():
            match = re.match(r"^layer = (\S+) (\S+) (#[0-9a-fA-F]{6})$", line)
            if match:
                layers.append(match.groups())
            elif " = " in line:
                name, value = line.split(" = ", 1)
                figures[name.strip()] = value.strip()
        width = figure(figures, "layout_width_um", "layout_png.py")
        height = figure(figures, "layout_height_um", "layout_png.py")
        if not layers:
            raise PlotError("layout_png.py named no layer that it drew")
        check_png(picture, limit=None)
        with Image.open(picture) as image:
            plan = np.asarray(image.convert("RGB"))

    # The axes are sized to the rendered pixels so that the plan is not resampled.
    dpi = 100
    rows, columns = plan.shape[:2]
    left, right, bottom, top = 70, 110, 50, 30
    figure_ = plt.figure(figsize=((columns + left + right) / dpi, (rows + bottom + top) / dpi), dpi=dpi)
    total_width, total_height = columns + left + right, rows + bottom + top
    axis = figure_.add_axes((left / total_width, bottom / total_height, columns / total_width, rows / total_height))
    axis.imshow(plan, extent=(0, width, 0, height), interpolation="nearest", origin="upper")
    axis.set_xlabel("x (µm)", fontsize=9)
    axis.set_ylabel("y (µm)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.set_title(f"{figures.get('layout_top', 'top cell')}, routed: {width:.1f} µm by {height:.1f} µm", fontsize=9)
    figure_.legend(handles=[Patch(color=colour, label=name) for name, _, colour in layers],
                   loc="center right", fontsize=8, frameon=False)
    figure_.savefig(out, dpi=dpi)
    plt.close(figure_)
    shrink_to_palette(out)
    print(f"layout_width_um = {width:.2f}")
    print(f"layout_height_um = {height:.2f}")
    return check_png(out)


# =============================================================================
# Entry
# =============================================================================
def jobs(run, layout_gds, lyp):
    """(file name, drawing into a given path) of every plot."""
    planned = [(f"lane_eye_{corner}.png",
                lambda path, corner=corner: lane_eye(corner_folder(run, corner), corner, path))
               for corner in CORNERS]
    planned.append((f"training_trace_{TRACE_CORNER}.png",
                    lambda path: training_trace(corner_folder(run, TRACE_CORNER), path)))
    planned.append((f"bathtub_{BATHTUB_CORNER}.png",
                    lambda path: bathtub(corner_folder(run, BATHTUB_CORNER), BATHTUB_CORNER, path)))
    if layout_gds != "none":
        planned.append(("layout_logic.png", lambda path: layout(layout_gds, lyp or default_lyp(), path)))
    return planned


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "jardq"))
    parser.add_argument("--layout", required=True, help="GDS of the routed logic, or none to leave it out")
    parser.add_argument("--lyp")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    if not Path(arguments.out).is_dir():
        print(f"plots.py: the output folder {arguments.out} is missing", file=sys.stderr)
        return 1

    print(f"run = {Path(arguments.run).resolve()}")
    if arguments.layout == "none":
        print("note: LAYOUT=none, so the layout plot was not drawn")
    # Each plot is drawn beside its file and moved over it only when whole,
    # so a failed plot leaves the previous file as it was.
    failed = 0
    for name, draw in jobs(arguments.run, arguments.layout, arguments.lyp):
        path = Path(arguments.out) / name
        partial = path.with_name(f".{path.stem}.partial.png")
        try:
            size = draw(partial)
            os.replace(partial, path)
        except PlotError as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        finally:
            partial.unlink(missing_ok=True)
        print(f"plot = {path}, {size} bytes")
    if failed:
        print(f"plots.py: {failed} plot(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
