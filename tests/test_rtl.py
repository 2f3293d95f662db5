# =============================================================================
# test_rtl.py : logic lint, synthesis and the parameter reader
# =============================================================================
import gzip
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rx_deser", "prbs7", "pd_ctrl", "train_seq", "regs", "jardq_ctrl"]
SOURCES = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
# The clock gate cell: the benches' model of it, and the flow's own map file,
# which makes it the library's integrated clock gate under its define
GATE_MODEL = str(ROOT / "tb" / "model" / "OPENROAD_CLKGATE.sv")
GATE_MAP = "platforms/asap7/yoSys/cells_clkgate_L.v"
BENCH = ROOT / "build" / "tb" / "obj" / "jardq_tb"
PARAMS = ROOT / "tb" / "params" / "tt.txt"
LIBRARIES = ("SEQ", "SIMPLE", "INVBUF", "AO", "OA")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# ------------------------------------------------------------------- lint ----
def test_lint_clean():
    run = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "jardq_ctrl", GATE_MODEL,
                          *SOURCES],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr and "%Error" not in run.stderr, run.stderr


# -------------------------------------------------------------- synthesis ----
def liberty_files(work):
    """The LVT typical libraries of the kit, unzipped into the build folder."""
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set"
    folder = Path(flow) / "platforms" / "asap7" / "lib" / "NLDM"
    assert folder.is_dir(), f"no ASAP7 libraries under {folder}"
    files = []
    for group in LIBRARIES:
        found = sorted(folder.glob(f"asap7sc7p5t_{group}_LVT_TT_nldm_*.lib*"))
        assert found, f"no {group} LVT TT library in {folder}"
        source = found[-1]
        target = work / f"{group}.lib"
        if source.suffix == ".gz":
            with gzip.open(source, "rb") as packed, open(target, "wb") as plain:
                shutil.copyfileobj(packed, plain)
        else:
            shutil.copyfile(source, target)
        files.append(target)
    return files


def test_synthesis_maps_without_latches():
    work = ROOT / "build" / "rtl"
    work.mkdir(parents=True, exist_ok=True)
    libraries = liberty_files(work)
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    gate_map = Path(os.environ["FLOW_HOME"]) / GATE_MAP
    assert gate_map.is_file(), f"no clock gate map file {gate_map}"
    script = "; ".join([
        f"read_liberty -lib {libraries[0]}",
        f"read_slang -D OPENROAD_CLKGATE {' '.join(SOURCES)} {gate_map} --top jardq_ctrl",
        "synth -top jardq_ctrl",
        f"dfflibmap -liberty {libraries[0]}",
        f"abc {' '.join(f'-liberty {path}' for path in libraries[1:])}",
        "opt_clean",
        f"stat {liberty}",
    ])
    run = subprocess.run([tool("yosys"), "-q", "-l", str(work / "synth.log"), "-p", script],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr[-2000:]
    log = (work / "synth.log").read_text()

    cells = re.findall(r"^\s+(\d+)\s+(?:[\d.]+\s+)?(\S+)\s*$", log.split("Printing statistics")[-1], re.M)
    names = [name for _, name in cells]
    assert names, "stat printed no cells"
    assert not [name for name in names if "latch" in name.lower() or "DHL" in name or "DLL" in name], names
    assert not [name for name in names if name.startswith("$")], [name for name in names if name.startswith("$")]
    assert any("ASAP7" in name for name in names)
    # the FIFO rows, the demux's low group and the checkers' two banks
    gates = dict((name, int(count)) for count, name in cells).get("ICGx1_ASAP7_75t_L", 0)
    assert gates == 7, f"{gates} clock gates mapped, 7 expected"


# -------------------------------------------------------- parameter reader ----
@pytest.fixture(scope="module")
def bench():
    make = subprocess.run([tool("make"), "-s", "-f", "mk/logic.mk", "build/tb/obj/jardq_tb"],
                          capture_output=True, text=True, cwd=ROOT)
    assert make.returncode == 0, make.stdout[-2000:] + make.stderr[-2000:]
    assert BENCH.is_file()
    return BENCH


def run_bench(bench, params, tmp_path):
    return subprocess.run([str(bench), "+verilator+quiet", f"+params={params}", f"+codes={tmp_path / 'codes.txt'}"],
                          capture_output=True, text=True, cwd=ROOT)


def edited(tmp_path, name, change):
    lines = PARAMS.read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_reader_takes_the_tt_file(bench, tmp_path):
    run = run_bench(bench, PARAMS, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "failures = 0" in run.stdout
    codes = (tmp_path / "codes.txt").read_text()
    assert re.search(r"^train_fail 0 0$", codes, re.M)
    assert re.search(r"^dqs_code 0 \d+$", codes, re.M)


@pytest.mark.parametrize("name, change, message", [
    ("missing", lambda lines: [l for l in lines if l.split()[:2] != ["deskew_ps", "7"]], "deskew_ps 7 missing"),
    ("garbled", lambda lines: lines + ["strobe_duty_ps 0 -2.6x"], "bad value"),
    ("short", lambda lines: lines + ["aperture_ps 0"], "expected name index value"),
    ("repeated", lambda lines: lines + ["q_delay_ps 0 80"], "given twice"),
    ("unknown", lambda lines: lines + ["jitter_ps 0 1.0"], "unknown key"),
    ("range", lambda lines: lines + ["spine_ps 8 1.0"], "out of range"),
])
def test_reader_rejects(bench, tmp_path, name, change, message):
    run = run_bench(bench, edited(tmp_path, f"{name}.txt", change), tmp_path)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert "failures = " not in run.stdout


def test_reader_needs_a_file(bench, tmp_path):
    run = run_bench(bench, tmp_path / "none.txt", tmp_path)
    assert run.returncode != 0
    assert "cannot open" in run.stdout + run.stderr


# ------------------------------------------------------ gate start sweep ----
@pytest.mark.parametrize("corner, name", [
    ("ff", "start_0_1450_ff"),
    ("ff", "start_0_-100_ff"),
    ("ff", "start_48_-350_ff"),
    ("ff", "start_63_0_ff"),
    ("tt", "start_0_650_tt"),
    ("ss_wire2x", "start_60_-350_ss_wire2x"),
])
def test_gate_search_trains_from_a_range_end(bench, corner, name):
    run = subprocess.run([str(bench), "+verilator+quiet", "+dir=tb/params", f"+sweep={corner}", f"+case={name}"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.search(rf"^case {name}\s+pass\b", run.stdout, re.M), run.stdout
    assert re.search(r"^cases = 1$", run.stdout, re.M), run.stdout
    assert re.search(r"^failures = 0$", run.stdout, re.M), run.stdout
