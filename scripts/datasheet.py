#!/usr/bin/env python3
# =============================================================================
# datasheet.py : the datasheet from the sign-off run and records
# =============================================================================
"""Write doc/datasheet.rst from its hand-written part and the runs' own figures.

Usage: datasheet.py [--build DIR] [--source FILE] [--out FILE] [--records DIR]

The hand-written part (doc/datasheet.rst.in) holds the prose and names every
figure by its source and key. A source is one of:

    run/BENCH/CORNER   a bench log of the sign-off run, BUILD/signoff/jardq/spec
    spec/ROW           a row of that run's spec/values.csv, keyed by corner
    rec/NAME           a recorded run, doc/runs/NAME.txt (scripts/record.py)
    csv/NAME           a recorded table, doc/runs/NAME.csv
    fault/NAME         a planted fault of that run's report.json
    report             that run's verdict and row counts
    ci                 BUILD/ci_run.txt, the commit and cost that .ci/run wrote
    flow               BUILD/flow/cpu.txt, the flow's CPU by stage

A figure is written {{SOURCE:KEY|FORMAT}} in the text, and {{SOURCE@}} gives
the run that made a source. A table of figures is the directive

    .. figures::
       :columns: tt ss ff ss_wire2x
       :source: run/lane/{column}

       label | S | key [tt ff] | .2f | limit

whose rows name a key of the column's source, or SOURCE:KEY, or a cell
built of several <KEY|FORMAT> parts (SOURCE:<KEY|FORMAT> text <KEY> takes
its parts from SOURCE), with format "-". {column} in a source or key is the
column's name, and {c0}, {c1} its dot-separated parts. S, M or L marks a
schematic, model or layout figure. Options :titles: (separated by "|"),
:first: and :sum: yes change the header and add a sum. The directive
".. records:: csv/NAME" writes one line a row of a recorded CSV, each body
line "title | field | format". Each table is followed by the runs that made
it. A missing source, key or unparsed value stops the generator.
"""

import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE_FILE = ROOT / "doc" / "datasheet.rst.in"
OUT_FILE = ROOT / "doc" / "datasheet.rst"
RECORDS = ROOT / "doc" / "runs"
BUILD = ROOT / "build"
LIMITS = [ROOT / "signoff" / "jardq.limits.toml", ROOT / "signoff" / "jardq.toml"]

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.\-\[\]]*)\s+=\s+(.*?)\s*$")
PLACEHOLDER = re.compile(r"\{\{([^{}]+)\}\}")
PART = re.compile(r"<([^<>]+)>")
COLUMN_BAR = re.compile(r"(?<!\S)\|(?!\S)")
MARKS = {"S": "S", "M": "M", "L": "L", "": ""}
MINUS = "\u2212"
CAUGHT = re.compile(r"caught by spec:(\w+): (-?[\d.]+(?:e-?\d+)?) (\S+) \(.*?\) at (\w+)")


class DatasheetError(Exception):
    pass


# =============================================================================
# Sources
# =============================================================================
@dataclass
class Source:
    name: str
    origin: str
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)

    def get(self, key):
        if key not in self.figures:
            raise DatasheetError(f"{self.name} has no figure {key!r} ({self.origin})")
        value = self.figures[key]
        if isinstance(value, set):
            raise DatasheetError(f"{self.name} prints {key!r} more than once with different values")
        return value


def read_figures(path, name):
    if not path.is_file():
        raise DatasheetError(f"{name}: {path} is missing")
    figures = {}
    header = {}
    for line in path.read_text().splitlines():
        if line.startswith("# ") and ": " in line:
            label, _, text = line[2:].partition(": ")
            header.setdefault(label.strip(), text.strip())
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        key, value = found.groups()
        if key in figures and figures[key] != value:
            previous = figures[key]
            figures[key] = (previous if isinstance(previous, set) else {previous}) | {value}
        else:
            figures[key] = value
    return figures, header


def record_origin(header, path):
    """The run of a record: its script or make target without timer, interpreter or run folder."""
    for label in ("command", "commit", "exit status"):
        if label not in header:
            raise DatasheetError(f"{path} has no '# {label}:' line, so it is not a record of record.py")
    words = shlex.split(header["command"])
    scripts = [index for index, word in enumerate(words) if word.endswith(".py") or word == "make"]
    if scripts:
        words = words[scripts[0]:]
    corner = ""
    kept = []
    index = 0
    while index < len(words):
        if words[index] in ("--work", "--corner") and index + 1 < len(words):
            corner = words[index + 1] if words[index] == "--corner" else corner
            index += 2
            continue
        kept.append(words[index])
        index += 1
    commit = header["commit"].split(",")[0]
    run = f"``{' '.join(kept)}`` at commit {commit}"
    return f"{run}, corner {corner}" if corner else run


class Store:
    def __init__(self, build, records):
        self.build = Path(build)
        self.records = Path(records)
        self.run = self.build / "signoff" / "jardq"
        self.loaded = {}
        self.commit = None

    def run_commit(self):
        if self.commit is None:
            self.commit = self.source("ci").get("commit")
        return self.commit

    def source(self, name):
        if name not in self.loaded:
            self.loaded[name] = self.load(name)
        return self.loaded[name]

    def load(self, name):
        kind, _, rest = name.partition("/")
        if kind == "run":
            parts = rest.split("/")
            if len(parts) != 2:
                raise DatasheetError(f"bad source {name!r}: run/BENCH/CORNER")
            path = self.run / "spec" / parts[0] / parts[1] / "command.log"
            figures, _ = read_figures(path, name)
            if not figures:
                raise DatasheetError(f"{path} holds no figure")
            origin = f"the sign-off run of commit {self.run_commit()}, bench ``{parts[0]}``"
            return Source(name, origin, figures)
        if kind == "spec":
            return self.load_spec(name, rest)
        if kind == "rec":
            path = self.records / f"{rest}.txt"
            figures, header = read_figures(path, name)
            origin = record_origin(header, path)
            figures.setdefault("exit_status", header["exit status"])
            return Source(name, origin, figures)
        if kind == "csv":
            return self.load_csv(name, self.records / f"{rest}.csv")
        if kind == "fault":
            return self.load_fault(name, rest)
        if name == "report":
            return self.load_report(name)
        if name == "ci":
            path = self.build / "ci_run.txt"
            figures, _ = read_figures(path, name)
            return Source(name, f"``.ci/run`` ({path.name})", figures)
        if name == "flow":
            return self.load_flow_cpu(name)
        raise DatasheetError(f"unknown source {name!r}")

    def load_spec(self, name, row):
        path = self.run / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{name}: {path} is missing")
        figures = {}
        with path.open() as handle:
            for entry in csv.DictReader(handle):
                if entry.get("row") == row:
                    figures[entry["where"]] = entry["value"]
        return Source(name, f"the sign-off run of commit {self.run_commit()}", figures)

    def load_csv(self, name, path):
        if not path.is_file():
            raise DatasheetError(f"{name}: {path} is missing")
        lines = path.read_text().splitlines()
        header = {}
        for line in lines:
            if line.startswith("# ") and ": " in line:
                label, _, text = line[2:].partition(": ")
                header.setdefault(label.strip(), text.strip())
        body = [line for line in lines if not line.startswith("#")]
        rows = list(csv.DictReader(body))
        if not rows:
            raise DatasheetError(f"{path} holds no row")
        return Source(name, record_origin(header, path), {}, rows)

    def report(self):
        path = self.run / "report.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        try:
            return json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path} is not JSON: {error}") from error

    def load_fault(self, name, fault):
        faults = self.report().get("checks", {}).get("faults")
        if not faults:
            raise DatasheetError("report.json has no faults check")
        for item in faults.get("items", []):
            if item.get("name") != fault:
                continue
            found = CAUGHT.search(item.get("text", ""))
            if item.get("status") != "pass" or not found:
                raise DatasheetError(f"fault {fault} was not caught: {item.get('text')!r}")
            row, value, unit, corner = found.groups()
            figures = {"row": row, "value": value, "unit": unit, "corner": corner}
            return Source(name, f"the sign-off run of commit {self.run_commit()}", figures)
        raise DatasheetError(f"report.json has no fault {fault!r}")

    def load_report(self, name):
        report = self.report()
        checks = report.get("checks", {})
        spec = checks.get("spec")
        faults = checks.get("faults")
        if not spec or not faults:
            raise DatasheetError("report.json lacks its spec or faults check")
        figures = {"verdict": report.get("verdict", ""),
                   "rows": str(len(spec.get("items", []))),
                   "rows_passed": str(sum(item.get("status") == "pass" for item in spec.get("items", []))),
                   "faults": str(len(faults.get("items", []))),
                   "faults_caught": str(sum(item.get("status") == "pass" for item in faults.get("items", [])))}
        if not figures["verdict"]:
            raise DatasheetError("report.json has no verdict")
        return Source(name, f"the sign-off run of commit {self.run_commit()}", figures)

    def load_flow_cpu(self, name):
        path = self.build / "flow" / "cpu.txt"
        if not path.is_file():
            raise DatasheetError(f"{name}: {path} is missing")
        figures = {}
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) != 2:
                raise DatasheetError(f"{path}: cannot read {line!r}")
            figures[words[0]] = words[1]
        return Source(name, f"the flow of the sign-off run of commit {self.run_commit()}", figures)


# =============================================================================
# Figures
# =============================================================================
def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def formatted(text, form, where):
    if not form or form == "s":
        return text
    value = number(text, where)
    if form == "d":
        if value != int(value):
            raise DatasheetError(f"{where}: {text!r} is not a whole number")
        form = ",.0f" if abs(value) >= 10000 else ".0f"
    try:
        written = format(value, form)
    except ValueError as error:
        raise DatasheetError(f"{where}: bad format {form!r}") from error
    if float(written.replace(",", "")) == 0:
        written = written.replace("-", "")
    return written.replace("-", MINUS)


def split_reference(reference, default):
    reference = reference.strip()
    if ":" in reference:
        source, _, key = reference.rpartition(":")
        return source.strip(), key.strip()
    if default is None:
        raise DatasheetError(f"{reference!r} names no source and its table gives none")
    return default, reference


def resolve(store, reference, default=None, used=None):
    """The text of one figure: SOURCE:KEY|FORMAT or KEY|FORMAT."""
    reference, _, form = reference.partition("|")
    if reference.strip().endswith("@"):
        source = store.source(reference.strip()[:-1])
        return source.origin
    source_name, key = split_reference(reference, default)
    source = store.source(source_name)
    if used is not None:
        used.append(source)
    return formatted(source.get(key), form.strip(), f"{source_name}:{key}")


# =============================================================================
# Tables
# =============================================================================
def substitute(text, column):
    pieces = column.split(".")
    text = text.replace("{column}", column)
    for index, piece in enumerate(pieces):
        text = text.replace(f"{{c{index}}}", piece)
    return text


def parse_row(line, where):
    cells = [cell.strip() for cell in COLUMN_BAR.split(line)]
    if len(cells) < 4 or len(cells) > 5:
        raise DatasheetError(f"{where}: a row is 'label | mark | key | format [| limit]': {line!r}")
    label, mark, reference, form = cells[:4]
    limit = cells[4] if len(cells) == 5 else ""
    if mark not in MARKS:
        raise DatasheetError(f"{where}: mark {mark!r} is not S, M, L or empty")
    only = None
    restricted = re.match(r"^(.*?)\s*\[([\w.\s]+)\]$", reference)
    if restricted and "<" not in restricted.group(2):
        reference, only = restricted.group(1), restricted.group(2).split()
    return label, mark, reference, form, limit, only


def cell(store, reference, form, column, default, used):
    reference = substitute(reference, column)
    default = substitute(default, column) if default else None
    prefixed = re.match(r"^([\w/.\-]+):(.*<.*)$", reference)
    if prefixed:
        default, reference = prefixed.groups()
    if "<" in reference:
        return PART.sub(lambda part: resolve(store, part.group(1), default, used), reference)
    return resolve(store, f"{reference}|{form}" if form not in ("", "-") else reference, default, used)


MARKDOWN = {"on": False}


def simple_table(header, rows):
    if MARKDOWN["on"]:
        lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        lines += ["| " + " | ".join(text.replace("``", "`") for text in row) + " |" for row in rows]
        return lines
    widths = [max(len(line[index]) for line in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def provenance(used):
    """One sentence naming the runs behind a table, the benches of one run together."""
    runs = {}
    for source in used:
        run, _, detail = source.origin.partition(", bench ")
        if not detail:
            run, _, detail = source.origin.partition(", corner ")
        details = runs.setdefault(run, [])
        if detail and detail not in details:
            details.append(detail)
    if not runs:
        raise DatasheetError("a table draws on no source")
    parts = [f"{run} ({', '.join(details)})" if details else run for run, details in runs.items()]
    return "Source: " + "; ".join(parts) + "."


def figures_table(store, options, body, where):
    columns = options.get("columns", "").split()
    if not columns:
        raise DatasheetError(f"{where}: the table has no :columns:")
    titles = [title.strip() for title in options["titles"].split("|")] if "titles" in options else columns
    if len(titles) != len(columns):
        raise DatasheetError(f"{where}: {len(titles)} titles for {len(columns)} columns")
    default = options.get("source")
    rows = [parse_row(line, where) for line in body]
    if not rows:
        raise DatasheetError(f"{where}: the table has no row")
    marked = any(row[1] for row in rows)
    limited = any(row[4] for row in rows)

    summed = options.get("sum") == "yes"
    header = ([options.get("first", "Figure")] + (["Src"] if marked else []) + titles
              + (["Sum"] if summed else []) + (["Limit"] if limited else []))
    used = []
    lines = []
    for label, mark, reference, form, limit, only in rows:
        texts = [label] + ([mark] if marked else [])
        values = []
        for column in columns:
            if only is not None and column not in only:
                texts.append("")
                continue
            texts.append(cell(store, reference, form, column, default, used))
            values.append(texts[-1])
        if summed:
            if form in ("", "-", "s") or "<" in reference:
                texts.append("")
            else:
                total = sum(number(text.replace(MINUS, "-").replace(",", ""), label) for text in values)
                texts.append(formatted(repr(total), form, label))
        if limited:
            texts.append(limit)
        lines.append(texts)
    return simple_table(header, lines) + ["", provenance(used)]


def records_table(store, options, body, where):
    """One line a CSV row: each body line is 'title | field | format'."""
    name = options.get("records")
    if not name:
        raise DatasheetError(f"{where}: the table has no :records:")
    source = store.source(name)
    fields = []
    for line in body:
        cells = [text.strip() for text in COLUMN_BAR.split(line)]
        if len(cells) != 3:
            raise DatasheetError(f"{where}: a field is 'title | field | format': {line!r}")
        fields.append(cells)
    lines = []
    for entry in source.rows:
        texts = []
        for title, column, form in fields:
            if column not in entry:
                raise DatasheetError(f"{name} has no column {column!r}")
            text = entry[column]
            text = text.replace("<=", "≤").replace(">=", "≥")
            texts.append(formatted(text, "" if form == "-" else form, f"{name}:{column}"))
        lines.append(texts)
    return simple_table([field[0] for field in fields], lines) + ["", provenance([source])]


def signoff_status(store):
    """Status of each row by its text, as the sign-off run's spec/table.md gives it."""
    path = store.run / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [text.strip() for text in lines[0].strip("|").split("|")] if lines else []
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path} has no Row and Status columns")
    status = {}
    for line in lines[2:]:
        cells = [text.strip() for text in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: cannot read {line!r}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def spec_table(store, options, body, where):
    """Every row of the specification, its figure at each corner, limit and status."""
    columns = options.get("columns", "").split()
    if not columns:
        raise DatasheetError(f"{where}: the table needs :columns:")
    rows = []
    for limits in LIMITS:
        if not limits.is_file():
            raise DatasheetError(f"{where}: {limits} is missing")
        rows += tomllib.loads(limits.read_text()).get("spec", [])
    marks = {}
    for line in body:
        cells = [text.strip() for text in COLUMN_BAR.split(line)]
        if len(cells) != 2:
            raise DatasheetError(f"{where}: a row is 'name | mark': {line!r}")
        marks[cells[0]] = cells[1]
    names = [row["name"] for row in rows]
    if sorted(marks) != sorted(names):
        missing = sorted(set(names) - set(marks))
        extra = sorted(set(marks) - set(names))
        raise DatasheetError(f"{where}: the table must list every [[spec]] row of the configuration; "
                             f"missing {missing}, unknown {extra}")
    status = signoff_status(store)
    used = []
    lines = []
    for row in rows:
        values = store.source(f"spec/{row['name']}")
        used.append(values)
        texts = [row["about"], marks[row["name"]]]
        for column in columns:
            if column in values.figures:
                value = number(values.get(column), f"spec/{row['name']}:{column}")
                texts.append(format(value, ".4g").replace("-", MINUS))
            elif not values.figures and column == columns[0]:
                texts.append("not measured")
            else:
                texts.append("")
        bound = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
        texts.append(f"{bound} {row.get('unit', '')}".strip())
        if row["about"] not in status:
            raise DatasheetError(f"{where}: spec/table.md has no row {row['about']!r}")
        texts.append(status[row["about"]])
        lines.append(texts)
    header = ["Row", "Src"] + columns + ["Limit", "Status"]
    return simple_table(header, lines) + ["", provenance(used)]


PENDING = ROOT / "signoff" / "pending"


def pending_table(store, options, body, where):
    """The open items of signoff/pending, one line each."""
    if not PENDING.is_file():
        raise DatasheetError(f"{where}: {PENDING} is missing")
    rows = []
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{PENDING}: {key} has no reason")
        rows.append([f"``{key}``", reason.strip()])
    if not rows:
        return ["``signoff/pending`` holds no item."]
    if MARKDOWN["on"]:
        return simple_table(["Item", "Reason"], rows)
    return [".. list-table::", "   :header-rows: 1", "   :widths: 20 80", "",
            "   * - Item", "     - Reason"] + [line for key, reason in rows
                                               for line in (f"   * - {key}", f"     - {reason}")]


DIRECTIVES = {"figures": figures_table, "records": records_table, "spec-rows": spec_table,
              "pending": pending_table}


# =============================================================================
# Document
# =============================================================================
def render(text, store):
    lines = text.splitlines()
    out = []
    index = 0
    while index < len(lines):
        line = lines[index]
        directive = re.match(r"^\.\. (figures|records|spec-rows|pending)::\s*(.*)$", line)
        if not directive:
            out.append(PLACEHOLDER.sub(lambda found: resolve(store, found.group(1)), line))
            index += 1
            continue

        where = f"line {index + 1}"
        options = {}
        if directive.group(2):
            options["records"] = directive.group(2).strip()
        index += 1
        while index < len(lines) and re.match(r"^   :(\w+):", lines[index]):
            name, _, value = lines[index].strip()[1:].partition(":")
            options[name] = value.strip()
            index += 1
        if index < len(lines) and lines[index].strip():
            raise DatasheetError(f"{where}: a blank line must follow the table's options")
        index += 1
        body = []
        while index < len(lines) and lines[index].startswith("   ") and lines[index].strip():
            body.append(lines[index].strip())
            index += 1
        try:
            out.extend(DIRECTIVES[directive.group(1)](store, options, body, where))
        except DatasheetError as error:
            if str(error).startswith(where):
                raise
            raise DatasheetError(f"{where}: {error}") from error
    rendered = "\n".join(out) + "\n"
    left = re.search(r"\{\{|\}\}|^\.\. (figures|records|spec-rows|pending)::", rendered, re.M)
    if left:
        raise DatasheetError(f"an unread placeholder is left: {left.group(0)!r}")
    return rendered


BANNER = """\
.. ============================================================================
.. datasheet.rst : generated by scripts/datasheet.py (make datasheet)
.. ============================================================================
.. Do not edit. The text is doc/datasheet.rst.in, and every figure comes from
.. the sign-off run or a record under doc/runs that the text names.

"""


def without_banner(text):
    """The hand-written part less its own banner, whose place the generated one takes."""
    lines = text.splitlines()
    if lines and lines[0].startswith(".. ===="):
        while lines and lines[0].strip():
            lines.pop(0)
        while lines and not lines[0].strip():
            lines.pop(0)
    return "\n".join(lines) + "\n"


def markdown_literals(text):
    """reStructuredText literals as Markdown code spans, fenced blocks kept as written."""
    lines, fenced = [], False
    for line in text.split("\n"):
        if line.lstrip().startswith("```"):
            fenced = not fenced
            lines.append(line)
        else:
            lines.append(line if fenced else line.replace("``", "`"))
    if fenced:
        raise DatasheetError("a fenced block is not closed")
    return "\n".join(lines)


MARKDOWN_BANNER = """\
<!-- Generated by scripts/datasheet.py (make datasheet) from {source} and the
     sign-off run it names. Do not edit; edit {source}. -->

"""


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(BUILD), help="folder of the sign-off run (default build)")
    parser.add_argument("--source", default=str(SOURCE_FILE), help="the hand-written part")
    parser.add_argument("--records", default=str(RECORDS), help="folder of the recorded runs")
    parser.add_argument("--out", default=str(OUT_FILE))
    parser.add_argument("--markdown", action="store_true", help="write Markdown tables, as for the README")
    options = parser.parse_args(arguments)
    MARKDOWN["on"] = options.markdown

    source = Path(options.source)
    if not Path(options.build, "signoff", "jardq", "report.json").is_file():
        raise DatasheetError(f"{options.build} holds no sign-off run (signoff/jardq/report.json)")
    if not source.is_file():
        raise DatasheetError(f"{source} is missing")
    store = Store(options.build, options.records)
    text = render(without_banner(source.read_text()), store)
    if options.markdown:
        text = markdown_literals(text)
    banner = MARKDOWN_BANNER.format(source=source.name) if options.markdown else BANNER
    Path(options.out).write_text(banner + text)
    print(f"datasheet: {options.out} from {options.build}, {len(store.loaded)} sources")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DatasheetError as error:
        sys.exit(f"datasheet.py: {error}")
