#!/usr/bin/env python3
# =============================================================================
# crossed.py : block benches at the crossed corners
# =============================================================================
"""Run the block benches of bench/crossed.toml at its crossed corners.

Usage: crossed.py [--group NAME] [--corner NAME] [--run NAME] [--slots N] [--summary] [--dry-run]
"""

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jardq import spice  # noqa: E402

PLAN     = ROOT / "bench" / "crossed.toml"
WORK     = ROOT / "build" / "crossed"
SLOTS    = 2                 # ngspice processes at one time
GROUPS   = ("settled", "strobe")
FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class CrossedError(Exception):
    pass


@dataclass
class Job:
    run: str
    corner: str
    group: str
    script: Path
    args: list
    slots: int
    folder: Path

    def command(self):
        return [sys.executable, str(self.script), "--corner", self.corner, "--work", str(self.folder)] + self.args


@dataclass
class Limit:
    run: str
    figures: list
    low: float = None
    high: float = None
    absolute: bool = False
    source: str = ""

    def bound(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f">= {self.low:g}" if self.low is not None else f"<= {self.high:g}"


@dataclass
class Plan:
    corners: list
    jobs: list = field(default_factory=list)
    limits: list = field(default_factory=list)


# =============================================================================
# Plan
# =============================================================================
def locked_rows():
    if not spice.LIMITS.is_file():
        raise CrossedError(f"{spice.LIMITS} is missing")
    data = tomllib.loads(spice.LIMITS.read_text())
    return {row["name"]: row for row in data.get("spec", [])}


def load_plan(path=PLAN):
    if not Path(path).is_file():
        raise CrossedError(f"{path} is missing")
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path}: {error}") from None
    locked = spice.corners()
    corners = [entry.get("name") for entry in data.get("corner", [])]
    if not corners:
        raise CrossedError(f"{path} names no corner")
    for entry in data["corner"]:
        missing = {"name", "process", "vdd", "temp", "params", "reason"} - set(entry)
        if missing:
            raise CrossedError(f"corner {entry.get('name')!r} has no {', '.join(sorted(missing))}")
        if entry["name"] in locked:
            raise CrossedError(f"corner {entry['name']} is a locked corner")
    plan = Plan(corners)

    # runs
    names = set()
    for entry in data.get("run", []):
        name, script, group = entry.get("name"), entry.get("script"), entry.get("group")
        if not name or not script or group not in GROUPS:
            raise CrossedError(f"run {entry} needs a name, a script and a group of {', '.join(GROUPS)}")
        if name in names:
            raise CrossedError(f"run {name} is given twice")
        names.add(name)
        if not (ROOT / script).is_file():
            raise CrossedError(f"run {name}: {script} is missing")
        slots = int(entry.get("slots", 1))
        if not 1 <= slots <= SLOTS:
            raise CrossedError(f"run {name}: slots must be 1 to {SLOTS}")
        chosen = entry.get("corners", corners)
        unknown = sorted(set(chosen) - set(corners))
        if unknown:
            raise CrossedError(f"run {name}: {', '.join(unknown)} is not a crossed corner")
        for corner in corners:
            if corner in chosen:
                arguments = [str(word) for word in entry.get("args", [])]
                plan.jobs.append(Job(name, corner, group, ROOT / script, arguments, slots, WORK / corner / name))
    if not plan.jobs:
        raise CrossedError(f"{path} gives no run")

    # limits
    rows = None
    for entry in data.get("limit", []):
        run = entry.get("run")
        if run not in names:
            raise CrossedError(f"a limit names run {run!r}, which is not given")
        figures = entry.get("figures") or [entry.get("figure")]
        if not all(figures):
            raise CrossedError(f"a limit of run {run} names no figure")
        limit = Limit(run, figures, entry.get("min"), entry.get("max"), bool(entry.get("absolute")),
                      entry.get("source", ""))
        if "row" in entry:
            rows = rows if rows is not None else locked_rows()
            row = rows.get(entry["row"])
            if row is None:
                raise CrossedError(f"row {entry['row']} is not in {spice.LIMITS}")
            limit.low, limit.high = row.get("min"), row.get("max")
            limit.source = f"specification, row {entry['row']}"
        if limit.low is None and limit.high is None:
            raise CrossedError(f"the limit on {run} {', '.join(figures)} has no bound")
        plan.limits.append(limit)
    return plan


# =============================================================================
# Netlists and tree state
# =============================================================================
def digests():
    found = {}
    for cell in spice.LEAVES:
        path = spice.NETLIST_DIR / f"{cell}.spice"
        found[cell] = hashlib.sha256(path.read_bytes()).hexdigest()[:12] if path.is_file() else "missing"
    return found


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossedError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def make_netlist(group):
    done = subprocess.run(["make", "--no-print-directory", "netlist"], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise CrossedError("make netlist failed")
    state = {"group": group, "netlisted_utc": time.strftime("%H:%M", time.gmtime()),
             "head": git("rev-parse", "--short", "HEAD"),
             "changed": git("status", "--porcelain", "--", "design", "spice").splitlines(),
             "netlists": digests()}
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / f"netlist_{group}.json").write_text(json.dumps(state, indent=1) + "\n")
    print(f"netlists of group {group}: {state['head']} at {state['netlisted_utc']} UTC, "
          f"{len(state['changed'])} design or spice files differ from it")
    return state


# =============================================================================
# One run
# =============================================================================
def parse_figures(text):
    """name = value lines, and tables whose header starts with code, as code-suffixed figures."""
    figures, columns = {}, None
    for line in text.splitlines():
        words = line.split()
        if columns and words and len(words) == len(columns) + 1:
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                columns = None
            else:
                for name, value in zip(columns, numbers[1:]):
                    figures[f"{name}_code{int(numbers[0])}"] = value
                continue
        columns = words[1:] if len(words) > 1 and words[0] == "code" and "=" not in line else None
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match[1].lower(), match[2]
        token = rest.split()[0] if rest.split() else ""
        try:
            figures[name] = int(token) if re.fullmatch(r"[-+]?\d+", token) else float(token)
        except ValueError:
            figures[name] = rest
    return figures


def run_job(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "model")
    before, head = digests(), git("rev-parse", "--short", "HEAD")
    log = job.folder / "run.log"
    with open(log, "w") as output:
        process = subprocess.Popen(job.command(), cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    last = [line.strip() for line in text.splitlines() if line.strip()]
    result = {"run": job.run, "corner": job.corner, "group": job.group,
              "command": " ".join([Path(job.command()[0]).name] + [str(Path(word).relative_to(ROOT))
                                   if word.startswith(str(ROOT)) else word for word in job.command()[1:]]),
              "head": head, "exit": code, "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
              "error": (last[-1] if last else "no output") if code else "",
              "netlists": before, "netlists_moved": sorted(cell for cell, digest in digests().items()
                                                           if digest != before[cell]),
              "figures": parse_figures(text)}
    (job.folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def report(result):
    head = f"--- {result['corner']} {result['run']}: exit {result['exit']}, {result['cpu_s']:.0f} CPU s"
    lines = [head] + [f"    {name} = {value}" for name, value in result["figures"].items()]
    if result["error"]:
        lines.append(f"    failed: {result['error']}")
    if result["netlists_moved"]:
        lines.append(f"    netlists changed during the run: {', '.join(result['netlists_moved'])}")
    print("\n".join(lines), flush=True)


# =============================================================================
# Scheduling
# =============================================================================
def run_all(jobs, slots=SLOTS):
    """Start the jobs in order whenever their slots are free, slots at most."""
    results, free = [], [slots]
    turn = threading.Condition()

    def worker(job):
        try:
            result = run_job(job)
        except Exception as error:  # noqa: BLE001, a runner fault becomes that run's failure
            result = {"run": job.run, "corner": job.corner, "group": job.group, "command": "", "exit": -1,
                      "cpu_s": 0.0, "error": f"runner: {error}", "netlists": {}, "netlists_moved": [],
                      "figures": {}}
        with turn:
            results.append(result)
            report(result)
            free[0] += job.slots
            turn.notify_all()

    threads = []
    for job in jobs:
        with turn:
            turn.wait_for(lambda: free[0] >= job.slots)
            free[0] -= job.slots
        thread = threading.Thread(target=worker, args=(job,), name=f"{job.corner}/{job.run}")
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    return results


# =============================================================================
# Summary
# =============================================================================
def misses(plan, results):
    found = []
    for result in results:
        if result["exit"] != 0:
            found.append((result["corner"], result["run"], "run", result["error"], "", "ran"))
        figures = result["figures"]
        for name, value in figures.items():
            if name.startswith("check_") and value != "pass":
                found.append((result["corner"], result["run"], name, value, "pass", "bench check"))
        for limit in (limit for limit in plan.limits if limit.run == result["run"]):
            for name in limit.figures:
                value = figures.get(name)
                if not isinstance(value, (int, float)):
                    if result["exit"] == 0:
                        found.append((result["corner"], result["run"], name, "not printed", limit.bound(),
                                      limit.source))
                    continue
                judged = abs(value) if limit.absolute else value
                if (limit.low is not None and judged < limit.low) or (limit.high is not None and judged > limit.high):
                    found.append((result["corner"], result["run"], name, value, limit.bound(), limit.source))
    return found


def summary(plan, results):
    print("\n=== crossed corners summary")
    print(f"{'corner':<18s} {'run':<16s} {'exit':>4s} {'cpu_s':>8s}")
    for result in results:
        print(f"{result['corner']:<18s} {result['run']:<16s} {result['exit']:>4d} {result['cpu_s']:>8.1f}")
    found = misses(plan, results)
    print(f"\nmisses: {len(found)}")
    for corner, run, name, value, bound, source in found:
        limit = f" (limit {bound}, {source})" if bound else ""
        print(f"  {corner} {run} {name} = {value}{limit}")
    print(f"\ncpu_total_s = {sum(result['cpu_s'] for result in results):.1f}")
    return found


def stored(jobs):
    results = []
    for job in jobs:
        path = job.folder / "result.json"
        if not path.is_file():
            results.append({"run": job.run, "corner": job.corner, "group": job.group, "command": "", "exit": -1,
                            "cpu_s": 0.0, "error": "not run", "netlists": {}, "netlists_moved": [], "figures": {}})
            continue
        results.append(json.loads(path.read_text()))
    return results


# =============================================================================
# Entry
# =============================================================================
def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--group", choices=GROUPS, help="run one group only")
    parser.add_argument("--corner", action="append", help="crossed corner to run, repeatable")
    parser.add_argument("--run", action="append", help="run of the plan to make, repeatable")
    parser.add_argument("--slots", type=int, choices=range(1, SLOTS + 1), default=SLOTS,
                        help=f"ngspice processes at one time (default {SLOTS})")
    parser.add_argument("--summary", action="store_true", help="judge the stored results, run nothing")
    parser.add_argument("--dry-run", action="store_true", help="print the commands, run nothing")
    options = parser.parse_args(arguments)

    plan = load_plan()
    jobs = plan.jobs
    for chosen, key, known in ((options.corner, "corner", plan.corners),
                               (options.run, "run", sorted({job.run for job in plan.jobs}))):
        if chosen:
            unknown = sorted(set(chosen) - set(known))
            if unknown:
                raise CrossedError(f"unknown {key} {', '.join(unknown)}: choose from {', '.join(known)}")
            jobs = [job for job in jobs if getattr(job, key) in chosen]
    if options.group:
        jobs = [job for job in jobs if job.group == options.group]
    if not jobs:
        raise CrossedError("the choice leaves no run")

    wide = sorted({job.run for job in jobs if job.slots > options.slots})
    if wide:
        raise CrossedError(f"{', '.join(wide)} can hold more than {options.slots} ngspice processes")

    if options.dry_run:
        for job in jobs:
            print(f"{job.group:<8s} {job.slots}  {' '.join(job.command())}")
        return 0
    if options.summary:
        found = summary(plan, stored(jobs))
        return 1 if found else 0

    results = []
    for group in GROUPS:
        batch = [job for job in jobs if job.group == group]
        if batch:
            make_netlist(group)
            results += run_all(batch, options.slots)
    found = summary(plan, results)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossedError, spice.SimulationError) as error:
        sys.exit(f"crossed.py: {error}")
