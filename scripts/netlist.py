#!/usr/bin/env python3
# =============================================================================
# netlist.py : xschem leaves to SPICE, with wire loads added
# =============================================================================
"""Netlist each leaf schematic with xschem and put {0.15f*wirek} on every net.

Usage: netlist.py OUT_DIR CELL [CELL ...]

Each leaf is checked against design/ports.txt, every resistor must scale with
rscale, every capacitor with cscale, and every transistor must be an ASAP7 LVT
device written in the N form.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
WIRE_LOAD = "{0.15f*wirek}"

# Junction estimate for each fin: the fin pitch of 27 nm across a source or
# drain of 34 nm (a contacted gate pitch of 54 nm less the 20 nm gate).
FIN_PITCH = 27e-9
DIFFUSION = 34e-9
DEVICE_MODELS = {"nmos_lvt", "pmos_lvt"}


class NetlistError(Exception):
    pass


def read_ports(path=DESIGN / "ports.txt"):
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    ports = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) < 2:
            raise NetlistError(f"{path}:{number}: a cell needs at least one port")
        ports[words[0]] = words[1:]
    return ports


def run_xschem(cell, folder):
    schematic = DESIGN / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"{schematic} is missing")
    # xschem can exit 1 with no netlist where HOME has no .xschem folder
    home = Path(os.environ.get("HOME") or folder)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(DESIGN / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(folder), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "HOME": str(home)})
    produced = folder / f"{cell}.spice"
    if done.returncode != 0 or not produced.is_file():
        raise NetlistError(f"xschem gave no netlist for {cell} (exit {done.returncode}): {done.stderr.strip()[:400]}")
    return produced.read_text()


def subckt_body(cell, text):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise NetlistError(f"the netlist of {cell} has no .subckt {cell}")
    return match[1].split(), [line for line in match[2].splitlines() if line.strip()]


def with_junctions(line):
    """The device line with source and drain junction areas and perimeters."""
    words = line.split()
    size = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if any(key in size for key in ("asej", "adej", "psej", "pdej")):
        raise NetlistError(f"junctions are added here, not in the schematic: {line}")
    fins = int(size["nfin"]) * int(size.get("nf", "1"))
    area, perimeter = fins * FIN_PITCH * DIFFUSION, fins * 2 * DIFFUSION
    return f"{line} asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def device_nets(cell, lines):
    nets = []
    for line in lines:
        if line.startswith(("*", ".")):
            continue
        words = line.split()
        name = words[0]
        kind = name[0].upper()
        if kind == "N":
            if len(words) < 6 or words[5] not in DEVICE_MODELS:
                raise NetlistError(f"{cell}: {name} is not an nmos_lvt or pmos_lvt device: {line}")
            if "l=20n" not in words or not any(word.startswith("nfin=") for word in words):
                raise NetlistError(f"{cell}: {name} needs l=20n and nfin: {line}")
            nets += words[1:5]
        elif kind == "R":
            if "rscale" not in line:
                raise NetlistError(f"{cell}: resistor {name} does not scale with rscale: {line}")
            nets += words[1:3]
        elif kind == "C":
            if "cscale" not in line:
                raise NetlistError(f"{cell}: capacitor {name} does not scale with cscale: {line}")
            nets += words[1:3]
        elif kind == "X":
            raise NetlistError(f"{cell}: a leaf holds no subcircuit instance: {line}")
        else:
            raise NetlistError(f"{cell}: device {name} is not a transistor, resistor or capacitor; "
                               "no ideal source, switch or amplifier belongs in a leaf")
    return nets


def netlist(cell, ports, folder):
    text = run_xschem(cell, folder)
    found, lines = subckt_body(cell, text)
    if found != ports:
        raise NetlistError(f"{cell}: ports are {' '.join(found)}, design/ports.txt has {' '.join(ports)}")
    nets = device_nets(cell, lines)
    lines = [with_junctions(line) if line[:1] in "Nn" else line for line in lines]
    ground = "vss" if "vss" in ports else None
    if ground is None:
        raise NetlistError(f"{cell}: a leaf needs a vss port for its wire loads")
    unique = [net for net in dict.fromkeys(nets) if net.lower() not in (ground, "0")]
    for port in ports:
        if port not in nets and port != ground:
            raise NetlistError(f"{cell}: port {port} reaches no device")
    wires = [f"Cwire_{index} {net} {ground} {WIRE_LOAD}" for index, net in enumerate(unique)]
    banner = [f"* {cell}.spice: netlisted from design/{cell}.sch by scripts/netlist.py",
              f"* generated file, junction areas and {len(wires)} wire loads of {WIRE_LOAD} added"]
    return "\n".join(banner + [f".subckt {cell} {' '.join(ports)}"] + lines + ["* wire loads"] + wires + [".ends", ""])


def main(arguments):
    if len(arguments) < 2:
        raise NetlistError("usage: netlist.py OUT_DIR CELL [CELL ...]")
    out = Path(arguments[0])
    out.mkdir(parents=True, exist_ok=True)
    ports = read_ports()
    for cell in arguments[1:]:
        if cell not in ports:
            raise NetlistError(f"{cell} is not in design/ports.txt")
        with tempfile.TemporaryDirectory(prefix="xschem_") as folder:
            text = netlist(cell, ports[cell], Path(folder))
        (out / f"{cell}.spice").write_text(text)
        print(f"netlisted {cell}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"netlist.py: {error}")
