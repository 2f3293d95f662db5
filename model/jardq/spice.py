# =============================================================================
# spice.py : corner headers and ngspice runs for the benches
# =============================================================================
"""Corners, headers and batch ngspice runs shared by every bench script.

Under signoff the header and the netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Run by hand (make lane, make dqs_delay ...) the same text is
made here from signoff/jardq.limits.toml and build/netlist.
"""

import os
import re
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "jardq.limits.toml"
CONFIG = ROOT / "signoff" / "jardq.toml"
CROSSED = ROOT / "bench" / "crossed.toml"
WIRE2X = ROOT / "bench" / "wire2x.toml"
NETLIST_DIR = ROOT / "build" / "netlist"
SPICE_DIR = ROOT / "spice"

PORTS = ROOT / "design" / "ports.txt"


def leaf_cells(path=PORTS):
    """Every leaf that the port list of the design names, in its order."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing")
    cells = []
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            cells.append(words[0])
    return cells


LEAVES = leaf_cells()

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"Timestep too small|no such command|Unable to open input file|"
                        r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


class SimulationError(Exception):
    pass


# ngspice CPU seconds of the runs each thread has waited for
CPU_BY_THREAD = {}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)


def corners(path=LIMITS):
    if not Path(path).is_file():
        raise SimulationError(f"{path} is missing")
    data = tomllib.loads(Path(path).read_text())
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), dict(entry.get("params", {})))
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def corner(name=None):
    """The corner under signoff, or the one named, default tt."""
    name = name or os.environ.get("SIGNOFF_CORNER") or "tt"
    table = corners()
    for extra in (CROSSED, WIRE2X):
        if not extra.is_file():
            continue
        found = corners(extra)
        both = sorted(set(table) & set(found))
        if both:
            raise SimulationError(f"{extra} repeats the corner {', '.join(both)}")
        table.update(found)
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(table)}")
    return table[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7", "models").is_dir():
        raise SimulationError("PDK_ROOT does not hold asap7/models")
    return Path(root)


def spice_options(path=CONFIG):
    """The simulator options of the sign-off configuration's [spice] table, as one string."""
    if not Path(path).is_file():
        raise SimulationError(f"{path} is missing")
    options = tomllib.loads(Path(path).read_text()).get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise SimulationError(f"{path}: [spice] options is not a string")
    return options


def header_text(this):
    """Models, temperature and corner parameters, as signoff writes them."""
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{this.process.upper()}.pm"
    if not model.is_file():
        raise SimulationError(f"{model} is missing")
    lines = [f"* {this.name}", f".include {model}", f".option seed=1 {spice_options()}".rstrip(),
             f".temp {this.temp:g}",
             f".param vdd={this.vdd}"]
    lines += [f".param {key}={value}" for key, value in this.params.items()]
    return "\n".join(lines) + "\n"


def netlist_text(cells=LEAVES):
    parts = []
    for cell in cells:
        path = NETLIST_DIR / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make netlist")
        parts.append(f'.include "{path}"')
    return "\n".join(parts) + "\n"


def prepare(folder, this=None, cells=LEAVES):
    """Write header.spice and cells.spice into folder and return their paths.

    Under signoff the given files are used as they are, so that the circuit
    judged is the one that signoff configured.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given_header, given_netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if given_header and given_netlist:
        for path in (given_header, given_netlist):
            if not Path(path).is_file():
                raise SimulationError(f"{path} from signoff is missing")
        return Path(given_header), Path(given_netlist)
    this = this or corner()
    header, cells_file = folder / "header.spice", folder / "cells.spice"
    header.write_text(header_text(this))
    cells_file.write_text(netlist_text(cells))
    return header, cells_file


def spiceinit(folder):
    """A start-up file with the BSIM-CMG model and one thread a run."""
    folder = Path(folder)
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"{osdi} is missing")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n")
    return folder


def run(deck, folder, timeout_minutes=60):
    """Run a deck in batch mode and return its log. Any error line fails."""
    return run_timed(deck, folder, timeout_minutes)[0]


def run_timed(deck, folder, timeout_minutes=60):
    """Run a deck in batch mode and return its log and ngspice's CPU seconds."""
    folder = Path(folder)
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"deck {deck} is missing")
    return simulate(deck, folder, timeout_minutes)


def simulate(deck, folder, timeout_minutes):
    log = folder / (deck.stem + ".log")
    environment = dict(os.environ)
    if not os.environ.get("SIGNOFF_HEADER"):
        environment["SPICE_USERINIT_DIR"] = str(spiceinit(folder))
    environment["OPENBLAS_NUM_THREADS"] = "1"
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", str(deck.name)], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    limit = time.monotonic() + timeout_minutes * 60
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > limit:
            process.kill()
            os.wait4(process.pid, 0)
            raise SimulationError(f"{deck.name} ran past {timeout_minutes} minutes")
        time.sleep(0.2)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    thread = threading.current_thread().name
    CPU_BY_THREAD[thread] = CPU_BY_THREAD.get(thread, 0.0) + cpu
    with open(folder / "cpu.txt", "a") as record:
        record.write(f"{deck.name} {cpu:.2f} exit {code}\n")
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if code != 0 or bad:
        raise SimulationError(f"{deck.name} failed (exit {code}): {'; '.join(bad[:3]) or 'see ' + str(log)}")
    return text, cpu


def measures(text):
    """name = value lines of a log, as floats; a failed measure is an error."""
    failed = re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", text) + \
        re.findall(r"(?im)^\s*error: measure\s+(\S+)", text)
    if failed:
        raise SimulationError(f"measure {', '.join(sorted(set(failed)))} failed")
    values = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", text):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            continue
    return values
