# =============================================================================
# test_flow_stats.py : the reader of a flow run's cells, stage CPU and passes
# =============================================================================
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_stats.py"

STAT = """
    13000  2.0E+03 cells
     2500  900.000   DFFHQx4_ASAP7_75t_L
        7    1.837   ICGx1_ASAP7_75t_L
     3000  100.000   INVx1_ASAP7_75t_L
"""

CPU = """synth          88.1
floorplan      61.6
place         194.0
cts           190.0
grt           300.0
route        1800.0
finish        200.0
total        2833.7
"""

ROUTE = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 0 violations.
[INFO DRT-0199]   Number of violations = 2000.
[INFO DRT-0267] cpu time = 00:20:05, elapsed time = 00:05:00, memory = 1.0 (MB), peak = 1.0 (MB)
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 150.
[INFO DRT-0267] cpu time = 00:10:00, elapsed time = 00:02:30, memory = 1.0 (MB), peak = 1.0 (MB)
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0267] cpu time = 00:01:01, elapsed time = 00:00:20, memory = 1.0 (MB), peak = 1.0 (MB)
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0267] cpu time = 00:00:11, elapsed time = 00:00:07, memory = 1.0 (MB), peak = 1.0 (MB)
"""


def folder(tmp_path, stat=STAT, cpu=CPU, route=ROUTE):
    base = Path("asap7") / "jardq_ctrl" / "base"
    for sub, name, text in (("reports", "synth_stat.txt", stat), ("logs", "5_2_route.log", route)):
        if text is not None:
            (tmp_path / sub / base).mkdir(parents=True, exist_ok=True)
            (tmp_path / sub / base / name).write_text(text)
    if cpu is not None:
        (tmp_path / "cpu.txt").write_text(cpu)
    return tmp_path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_reads_a_whole_run(tmp_path):
    done = run(folder(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines["synth_cells"] == "13000"
    assert lines["flip_flops"] == "2500"
    assert lines["clock_gates"] == "7"
    assert lines["route_cpu_s"] == "1800.0"
    assert lines["total_cpu_s"] == "2833.7"
    assert lines["route_passes"] == "4"
    assert lines["route_pass0_markers"] == "2000"
    assert lines["route_pass0_cpu_s"] == "1205"
    assert lines["route_pass2_markers"] == "8"
    assert lines["route_pass3_markers"] == "0"


def test_fails_on_a_flow_ended_at_global_routing(tmp_path):
    cpu = "\n".join(line for line in CPU.splitlines() if not line.startswith(("route", "finish")))
    done = run(folder(tmp_path, cpu=cpu + "\n"))
    assert done.returncode != 0
    assert "did not run whole" in done.stderr


def test_fails_on_a_missing_router_log(tmp_path):
    done = run(folder(tmp_path, route=None))
    assert done.returncode != 0
    assert "5_2_route.log" in done.stderr


def test_fails_on_a_pass_without_its_count(tmp_path):
    route = ROUTE.replace("[INFO DRT-0199]   Number of violations = 150.\n", "")
    done = run(folder(tmp_path, route=route))
    assert done.returncode != 0
    assert "pass 1" in done.stderr


def test_fails_on_an_unparsed_cpu_line(tmp_path):
    done = run(folder(tmp_path, cpu=CPU.replace("cts           190.0", "cts  about 190")))
    assert done.returncode != 0
    assert "unparsed line" in done.stderr
