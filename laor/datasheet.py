# ============================================================================
# datasheet.py   datasheet tables, plots and Touchstone file
# ============================================================================
"""Writes the generated parts of doc/datasheet.rst, its plots, the
Touchstone file of the extracted stage at tt and the README's results
table, from the last sign-off run, the recorded runs and the plot runs.

    python3 -m laor.datasheet [--plots build/datasheet/sim]

Every input that is missing, garbled or older than the sources stops the
command; only the model records may be missing, which is then said.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = ["Report", "Row", "Values", "figures_of", "model_table", "read_bench_log",
           "read_noise_sweep", "read_report", "read_sections", "read_simple_table",
           "read_sparameters", "read_values", "replace_generated", "replace_readme",
           "result_rows", "rollett_k", "main"]

CONFIG      = Path("signoff/laor.toml")
SIGNOFF     = Path("build/signoff/laor")
AMP_REPORT  = Path("build/signoff/laor_amp/report.json")
RECORDS     = Path("doc/records.rst")
DATASHEET   = Path("doc/datasheet.rst")
FIGURES     = Path("doc/datasheet")
README      = Path("README.md")
PLOT_RUN    = Path("build/datasheet/sim")
COMMAND     = "make datasheet"

CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
Z0          = 50.0


# ============================================================================
# Views and labels
# ============================================================================

# What each bench simulates in the sign-off run: the extracted laor_amp,
# laor_bias and laor_match, or the leaf schematics.
VIEW_OF_BENCH = {
    "sparam":       "extracted",
    "noise":        "extracted",
    "twotone":      "extracted",
    "function":     "extracted",
    "core_dc":      "extracted",
    "startup":      "extracted",
    "ds_benefit":   "schematic",
    "replica_loop": "schematic",
    "pmos_replica_loop": "schematic",
    "choke_dc":     "extracted",
    "cancel":       "extracted",
    "model":        "model",
    "model_alone":  "model",
}

# core_dc sweeps V_GS of a separate schematic copy of laor_core for a3/a1.
VIEW_OF_ROW = {
    "core_a3":         "schematic",
    "core_vdd_spread": "schematic copy at the extracted bias",
    "pmos_choke":      "schematic copy at the extracted bias",
}

# row: label, decimals
LABELS = {
    "s21":                ("S21 at 915 MHz", 2),
    "iip3":               ("IIP3, -30 dBm tones", 2),
    "ds_benefit":         ("IIP3 over PMOS removed", 2),
    "nf":                 ("NF at 915 MHz", 2),
    "s11":                ("S11, 902 to 928 MHz", 2),
    "k_factor":           ("Rollett K, 0.1 to 6 GHz", 2),
    "delta":              ("\\|delta\\|, 0.1 to 6 GHz", 3),
    "idd":                ("Supply current", 2),
    "function_typical":   ("Transient gain after EN rises, tt alone", 2),
    "function":           ("Transient gain after EN rises", 2),
    "model_iip3":         ("Model IIP3 error", 2),
    "model_own_iip3":     ("Model IIP3, -30 dBm tones", 2),
    "iip3_typical":       ("IIP3 at tt", 2),
    "iip3_mismatch":      ("IIP3, 20 mismatch samples", 2),
    "core_a3":            ("Core a3/a1", 1),
    "core_vdd_spread":    ("Core current change from 1.2 V, at 1.08 and 1.32 V", 2),
    "replica_loop_gain":  ("NMOS replica loop gain", 2),
    "replica_loop_pm":    ("NMOS replica phase margin", 0),
    "pmos_replica_loop_gain": ("PMOS replica loop gain", 1),
    "pmos_replica_loop_pm":   ("PMOS replica phase margin", 0),
    "startup":            ("Start-up error", 3),
    "pmos_choke":         ("Core PMOS current change, choke 4.08 to 0.1 ohm", 2),
    "enable_time":        ("Enable time, band settle", 0),
    "ds_benefit_corners": ("IIP3 over PMOS removed, every corner", 2),
    "twotone_floor":      ("Two-tone floor margin", 1),
    "iip3_drawn":         ("IIP3 of the drawn stage, default code", 2),
    "cancel_benefit":     ("IIP3, CANCEL high over low", 2),
}

# The specification asks K above 1 and |delta| below 1.
STRICT = {"k_factor", "delta"}


# ============================================================================
# Sign-off values
# ============================================================================

_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _number(text: str, where: str) -> float:
    if not _NUMBER.match(text.strip()):
        raise ValueError(f"{where}: '{text}' is not a number")
    return float(text)


@dataclass(frozen=True)
class Figure:
    value: float
    unit:  str


class Values:
    """Rows of one spec/values.csv, by row and by where."""

    def __init__(self, rows: dict[str, dict[str, Figure]], source: Path):
        self.rows   = rows
        self.source = source

    def has(self, row: str) -> bool:
        return row in self.rows

    def at(self, row: str, where: str) -> Figure:
        try:
            return self.rows[row][where]
        except KeyError:
            raise ValueError(f"{self.source}: row {row} has no value at {where}") from None

    def samples(self, row: str, corner: str, count: int) -> list[Figure]:
        found = [self.at(row, f"{corner} sample {index}") for index in range(1, count + 1)]
        extra = [w for w in self.rows.get(row, {}) if w.startswith(f"{corner} sample ")]
        if len(extra) != count:
            raise ValueError(f"{self.source}: row {row} has {len(extra)} samples at "
                             f"{corner}, expected {count}")
        return found


def read_values(path: Path) -> Values:
    """signoff's spec/values.csv: row,where,value,unit,netlist."""
    if not path.is_file():
        raise ValueError(f"{path}: missing; run make signoff")
    rows: dict[str, dict[str, Figure]] = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: header is {header}, not row,where,value,unit,netlist")
        for number, record in enumerate(reader, start=2):
            if len(record) != 5:
                raise ValueError(f"{path}:{number}: {len(record)} fields, expected 5")
            row, where, value, unit, _ = record
            if not row or not where:
                raise ValueError(f"{path}:{number}: empty row or where")
            figure = Figure(_number(value, f"{path}:{number}"), unit)
            if where in rows.setdefault(row, {}):
                raise ValueError(f"{path}:{number}: {row} at {where} given twice")
            rows[row][where] = figure
    if not rows:
        raise ValueError(f"{path}: no rows")
    return Values(rows, path)


@dataclass(frozen=True)
class Report:
    verdict: str
    version: str
    figures: dict
    items:   dict[str, dict]
    inputs:  dict[str, str]
    written: datetime.datetime


def read_report(path: Path) -> Report:
    if not path.is_file():
        raise ValueError(f"{path}: missing; run signoff first")
    try:
        data = json.loads(path.read_text())
        spec = data.get("checks", {}).get("spec", {})
        report = Report(data["verdict"], data["version"], data["figures"],
                        {item["name"]: item for item in spec.get("items", [])},
                        data.get("inputs", {}),
                        datetime.datetime.fromtimestamp(path.stat().st_mtime,
                                                        datetime.timezone.utc))
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a signoff report ({error})") from None
    return report


def source_commit(report: Report, path: Path, remedy: str = "make signoff") -> str:
    """The commit whose sources the run simulated. A source changed since
    the run stops the datasheet."""
    changed = []
    for name, digest in sorted(report.inputs.items()):
        file = Path(name)
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise ValueError(f"{path}: the run is older than {', '.join(changed[:4])}"
                         f"{' and more' if len(changed) > 4 else ''}; run {remedy}")
    commit = _git("rev-parse", "--short", "HEAD") or "unknown"
    tracked = [n for n in report.inputs if not n.startswith("build/")]
    dirty = _git("status", "--porcelain", "--untracked-files=no", "--", *tracked)
    return f"{commit} with uncommitted changes" if dirty else commit


def _git(*arguments: str) -> str:
    done = subprocess.run(["git", *arguments], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


# ============================================================================
# Specification rows
# ============================================================================

@dataclass(frozen=True)
class Row:
    name:    str
    bench:   str
    minimum: float | None
    maximum: float | None
    unit:    str
    about:   str
    corners: tuple[str, ...]
    samples: int
    stretch: bool
    own:     bool


def read_rows(config: Path = CONFIG) -> list[Row]:
    """[[spec]] rows of the configuration, its included limits first."""
    def load(path: Path, own: bool) -> list[Row]:
        data = tomllib.loads(path.read_text())
        rows: list[Row] = []
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            rows += load(Path(include), own=False)
        for spec in data.get("spec", []):
            bench   = spec["figure"].split(".")[0]
            samples = int(spec.get("samples", 0))
            # mismatch samples run at the typical corner unless corners are named
            corners = spec.get("corners", ["tt"] if samples else CORNERS)
            rows.append(Row(spec["name"], bench, spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("about", spec["name"]),
                            tuple(corners), samples, bool(spec.get("stretch", False)), own))
        return rows
    return load(config, own=True)


def view_of(row: Row) -> str:
    view = VIEW_OF_ROW.get(row.name) or VIEW_OF_BENCH.get(row.bench)
    if view is None:
        raise ValueError(f"row {row.name}: no view is typed in for bench {row.bench}")
    return view


def label_of(row: Row) -> str:
    label = LABELS.get(row.name, (row.about, 3))[0]
    label += ", stretch" if row.stretch else ""
    label += ", project row" if row.own else ""
    return f"{label} ({row.unit})" if row.unit else label


def limit_of(row: Row) -> str:
    def bound(value: float) -> str:
        return f"{value:g}"
    if row.minimum is not None and row.maximum is not None:
        return f"{bound(row.minimum)} to {bound(row.maximum)}"
    if row.minimum is not None:
        return f"{'>' if row.name in STRICT else '>='} {bound(row.minimum)}"
    if row.maximum is not None:
        return f"{'<' if row.name in STRICT else '<='} {bound(row.maximum)}"
    return "recorded"


def _format(value: float, decimals: int) -> str:
    text = f"{value:.{decimals}f}"
    return "0" + text[2:] if text.startswith("-0") and float(text) == 0 else text


@dataclass(frozen=True)
class ResultRow:
    label:  str
    limit:  str
    cells:  tuple[str, ...]       # one a corner
    source: str
    status: str


def result_rows(rows: list[Row], values: Values, report: Report) -> list[ResultRow]:
    table = []
    for row in rows:
        decimals = LABELS.get(row.name, ("", 3))[1]
        item     = report.items.get(row.name, {})
        if not values.has(row.name):
            reason = item.get("text", "no value in the sign-off run")
            table.append(ResultRow(label_of(row), limit_of(row),
                                   ("not measured",) + ("",) * (len(CORNERS) - 1),
                                   f"{reason}", _status(row, item)))
            continue
        cells = []
        for corner in CORNERS:
            if corner not in row.corners:
                cells.append("")
            elif row.samples:
                figures = values.samples(row.name, corner, row.samples)
                worst   = (max if row.maximum is not None and row.minimum is None else min)(
                    f.value for f in figures)
                cells.append(f"{_format(worst, decimals)} worst")
            else:
                cells.append(_format(values.at(row.name, corner).value, decimals))
        source = f"{view_of(row)}, {row.bench}"
        source += f", {row.samples} samples" if row.samples else ""
        table.append(ResultRow(label_of(row), limit_of(row), tuple(cells), source,
                               _status(row, item)))
    return table


def _status(row: Row, item: dict) -> str:
    if row.stretch:
        return "stretch, printed"
    status = item.get("status")
    if status == "pass":
        return "met"
    if status == "fail":
        return "open (pending)" if item.get("pending") else "missed"
    return "not judged"


# ============================================================================
# Recorded runs
# ============================================================================

_RULE = re.compile(r"^=+( +=+)*\s*$")


@dataclass(frozen=True)
class Table:
    header: tuple[str, ...]
    rows:   tuple[tuple[str, ...], ...]

    def column(self, name: str) -> int:
        if name not in self.header:
            raise ValueError(f"table has no column {name}: {' '.join(self.header)}")
        return self.header.index(name)


def read_simple_table(lines: list[str], start: int = 0) -> tuple[Table, int]:
    """The RST simple table whose top rule is lines[start]; the index after
    its closing rule."""
    if start >= len(lines) or not _RULE.match(lines[start]):
        raise ValueError("no table rule where a table begins")
    rule  = lines[start]
    spans = [match.span() for match in re.finditer(r"=+", rule)]

    def cells(line: str, number: int) -> tuple[str, ...]:
        for (_, end), (begin, _) in zip(spans, spans[1:]):
            if line[end:begin].strip():
                raise ValueError(f"table line {number}: text between columns: {line!r}")
        bounds = [(begin, spans[i + 1][0] if i + 1 < len(spans) else None)
                  for i, (begin, _) in enumerate(spans)]
        return tuple(line[begin:end].strip() for begin, end in bounds)

    if start + 2 >= len(lines) or lines[start + 2] != rule:
        raise ValueError("table header is not closed by its rule")
    header = cells(lines[start + 1], start + 1)
    body: list[tuple[str, ...]] = []
    for index in range(start + 3, len(lines)):
        line = lines[index]
        if line == rule:
            return Table(header, tuple(body)), index + 1
        if not line.strip():
            break
        body.append(cells(line, index))
    raise ValueError(f"table with header '{' '.join(header)}' ends without its closing rule")


@dataclass(frozen=True)
class Section:
    name:     str
    lines:    tuple[str, ...]
    commands: tuple[str, ...]
    views:    tuple[str, ...]     # one a command, in the same order
    run_on:   str


def read_sections(text: str) -> dict[str, Section]:
    """Sections between '.. record NAME' and '.. end NAME'."""
    sections: dict[str, Section] = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        match = re.match(r"^\.\. record (\w+)\s*$", lines[index])
        index += 1
        if not match:
            continue
        name = match.group(1)
        end  = next((i for i in range(index, len(lines)) if lines[i].strip() == f".. end {name}"),
                    None)
        if end is None:
            raise ValueError(f"section {name} has no '.. end {name}'")
        body = lines[index:end]
        commands = tuple(body[i + 2].strip() for i, line in enumerate(body)
                         if line.strip() == "Command::" and i + 2 < len(body))
        views    = tuple(line.split(".")[0].removeprefix("View: ")
                         for line in body if line.startswith("View: "))
        if len(views) != len(commands):
            raise ValueError(f"section {name}: {len(commands)} commands and "
                             f"{len(views)} views")
        run_on   = next((line.removeprefix("Run on ").rstrip(".") for line in body
                         if line.startswith("Run on ")), "")
        sections[name] = Section(name, tuple(body), commands, views, run_on)
        index = end + 1
    return sections


def section_tables(section: Section) -> list[Table]:
    tables, lines, index = [], list(section.lines), 0
    while index < len(lines):
        if _RULE.match(lines[index]):
            table, index = read_simple_table(lines, index)
            tables.append(table)
        else:
            index += 1
    return tables


def figures_of(section: Section) -> list[tuple[str, str, dict[str, str]]]:
    """(bench, where, figures) from a section's Bench/Where tables."""
    found = []
    for table in section_tables(section):
        if table.header[:2] != ("Bench", "Where"):
            continue
        for row in table.rows:
            found.append((row[0], row[1], {name: cell for name, cell in
                                           zip(table.header[2:], row[2:]) if cell}))
    if not found:
        raise ValueError(f"recorded section {section.name} holds no figures")
    return found


def model_table(section: Section, sweep: str) -> list[tuple[str, str, float, float]]:
    """(corner, source, sweep value, IIP3) of a model record."""
    header = ("Corner", "Source", sweep, "iip3_dbm")
    tables = [t for t in section_tables(section) if t.header == header]
    if len(tables) != 1:
        raise ValueError(f"recorded section {section.name}: {len(tables)} tables with the "
                         f"header {'  '.join(header)}, expected 1")
    points = []
    for corner, source, point, iip3 in tables[0].rows:
        if source not in ("model", "transistors"):
            raise ValueError(f"recorded section {section.name}: source '{source}'")
        points.append((corner, source, _number(point, section.name),
                       _number(iip3, section.name)))
    if not points:
        raise ValueError(f"recorded section {section.name}: empty table")
    return points


def _at(where: str, name: str) -> tuple[str, float]:
    match = re.match(rf"^(\w+) {name}=([-+\d.eE]+)$", where)
    if not match:
        raise ValueError(f"'{where}' names no {name}")
    return match.group(1), float(match.group(2))


def _value(figures: dict[str, str], name: str, where: str) -> float:
    if name not in figures:
        raise ValueError(f"{where}: no {name}")
    return _number(figures[name], where)


# ============================================================================
# Bench logs and plot data
# ============================================================================

def read_bench_log(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """The last 'name = number' of each name in a bench's run.log."""
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    found: dict[str, float] = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = _number(match.group(2), f"{path}: {match.group(1)}")
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def _read_columns(path: Path, count: int) -> np.ndarray:
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        parts = line.split()
        if not parts:
            continue
        if number == 1 and not _NUMBER.match(parts[0]):
            continue                            # wr_vecnames header
        if len(parts) != count:
            raise ValueError(f"{path}:{number}: {len(parts)} columns, expected {count}")
        rows.append([_number(p, f"{path}:{number}") for p in parts])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return data


def read_sparameters(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and S (n, 2, 2) from the wrdata of s_1_1 s_2_1 s_1_2 s_2_2."""
    data = _read_columns(path, 9)
    s = np.empty((len(data), 2, 2), dtype=complex)
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    s[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    return data[:, 0], s


def read_noise_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    data = _read_columns(path, 2)
    return data[:, 0], data[:, 1]


def rollett_k(s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Rollett K and |delta| of S (n, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def _db(values: np.ndarray) -> np.ndarray:
    return 20 * np.log10(np.abs(values))


# ============================================================================
# Document parts
# ============================================================================

def rst_table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(r[i]) for r in [header, *rows]) for i in range(len(header))]
    rule   = "  ".join("=" * w for w in widths)
    line   = lambda cells: "  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *(line(r) for r in rows), rule]


def markdown_table(header: list[str], rows: list[list[str]]) -> list[str]:
    def line(cells: list[str]) -> str:
        return "| " + " | ".join(cells) + " |"
    return [line(header), "|" + "---|" * len(header), *(line(r) for r in rows)]


def replace_generated(document: str, name: str, lines: list[str]) -> str:
    """Replaces the part between '.. generated NAME' and '.. end NAME'."""
    begin, end = f".. generated {name}", f".. end {name}"
    pattern = re.compile(rf"^{re.escape(begin)}\n.*?^{re.escape(end)}$", re.DOTALL | re.MULTILINE)
    if len(pattern.findall(document)) != 1:
        raise ValueError(f"{DATASHEET} needs exactly one '{begin}' ... '{end}'")
    block = "\n".join([begin, "", *lines, "", end])
    return pattern.sub(lambda _: block, document, count=1)


README_BEGIN = "<!-- begin results (make datasheet) -->"
README_END   = "<!-- end results -->"


def replace_readme(document: str, lines: list[str]) -> str:
    if document.count(README_BEGIN) != 1 or document.count(README_END) != 1:
        raise ValueError(f"{README} needs exactly one '{README_BEGIN}' and '{README_END}'")
    head, rest = document.split(README_BEGIN)
    _, tail    = rest.split(README_END)
    if not head or README_END in head:
        raise ValueError(f"{README}: '{README_END}' comes before '{README_BEGIN}'")
    return head + "\n".join([README_BEGIN, *lines, README_END]) + tail


def _generated_by(what: str) -> str:
    return f"Generated by ``{COMMAND}`` (``python3 -m laor.datasheet``) from {what}."


def _wrap(lines: list[str]) -> list[str]:
    """Paragraphs filled to 78 columns; tables, directives and lists kept."""
    kept, rules = [], 0
    for line in lines:
        if _RULE.match(line):
            rules = rules % 3 + 1                # top, under the header, bottom
        elif rules in (1, 2) or len(line) <= 78 or line.startswith(("..", "   ", "- ")):
            pass
        else:
            kept += textwrap.wrap(line, 78, break_long_words=False, break_on_hyphens=False)
            continue
        kept.append(line)
    return kept


# ============================================================================
# Plots
# ============================================================================

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    return plt, figure, axes


def _save(plt, figure, name: str) -> Path:
    path = FIGURES / name
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    if path.stat().st_size > 60_000:
        raise ValueError(f"{path}: {path.stat().st_size} bytes, over 60 kB")
    return path


def plot_sparameters(frequency: np.ndarray, s: np.ndarray) -> list[Path]:
    plt, figure, axes = _figure()
    axes.plot(frequency / 1e9, _db(s[:, 1, 0]), label="S21")
    axes.plot(frequency / 1e9, _db(s[:, 0, 0]), label="S11")
    axes.plot(frequency / 1e9, _db(s[:, 1, 1]), label="S22", linestyle=":")
    axes.axvline(0.915, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("laor S-parameters, extracted laor_amp, tt, 50 ohm")
    axes.legend()
    paths = [_save(plt, figure, "laor_sparameters.png")]

    k, delta = rollett_k(s)
    plt, figure, axes = _figure()
    axes.plot(frequency / 1e9, k, label="Rollett K")
    axes.plot(frequency / 1e9, delta, label="|delta|")
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("frequency (GHz)")
    axes.set_title("laor stability, extracted laor_amp, tt")
    axes.legend()
    paths.append(_save(plt, figure, "laor_stability.png"))
    return paths


def plot_noise(frequency: np.ndarray, nf: np.ndarray) -> Path:
    plt, figure, axes = _figure()
    axes.plot(frequency / 1e9, nf)
    axes.axvline(0.915, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_title("laor noise figure, extracted laor_amp, tt, 50 ohm source")
    return _save(plt, figure, "laor_noise_figure.png")


def plot_level(points: dict[str, list[tuple[float, float]]],
               model: dict[str, list[tuple[float, float]]] | None) -> Path:
    plt, figure, axes = _figure()
    for corner, pairs in points.items():
        line, = axes.plot(*zip(*pairs), marker="o", linestyle="none",
                          label=f"{corner}, transistors")
        if model and corner in model:
            axes.plot(*zip(*sorted(model[corner])), color=line.get_color(),
                      label=f"{corner}, model")
    axes.set_xlabel("input level per tone (dBm)")
    axes.set_ylabel("IIP3 (dBm)")
    title = "laor IIP3 against input level, extracted laor_amp"
    if model is None:
        title += "\ntransistor points alone: the model records are missing"
    axes.set_title(title)
    axes.legend()
    return _save(plt, figure, "laor_iip3_level.png")


def write_touchstone(frequency: np.ndarray, s: np.ndarray, run: str) -> Path:
    import skrf
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                           z0=Z0, name="laor_tt")
    network.comments = (f"laor, extracted laor_amp, laor_bias and laor_match, tt\n"
                        f"Generated by {COMMAND} (python3 -m laor.datasheet) from {run}")
    network.write_touchstone(filename=str(FIGURES / "laor_tt"), skrf_comment=False, form="ri")
    path = FIGURES / "laor_tt.s2p"
    if COMMAND not in path.read_text(encoding="ISO-8859-1"):
        raise ValueError(f"{path}: the comment naming {COMMAND} was not written")
    back = skrf.Network(str(path))
    if not np.allclose(back.f, frequency) or not np.allclose(back.s, s, rtol=1e-8, atol=1e-12):
        raise ValueError(f"{path}: reads back other S-parameters than were written")
    return path


# ============================================================================
# Building the parts
# ============================================================================

@dataclass
class Inputs:
    rows:     list[Row]
    values:   Values
    report:   Report
    run:      str
    sections: dict[str, Section]
    amp:      Report
    plots:    Path


def signoff_run_name(report: Report, commit: str) -> str:
    return (f"``signoff run signoff/laor.toml`` of "
            f"{report.written:%Y-%m-%d %H:%M} UTC (signoff {report.version}, "
            f"SIGNOFF {report.verdict}, sources of commit {commit})")


def results_part(inputs: Inputs, markdown: bool) -> list[str]:
    table  = result_rows(inputs.rows, inputs.values, inputs.report)
    header = ["Row", "Limit", *CORNERS, "View, bench"]
    body   = [[r.label, r.limit, *r.cells, r.source] for r in table]
    if markdown:
        return ["", _generated_by(inputs.run).replace("``", "`"), "",
                *markdown_table(header, body), ""]
    header.append("Status")
    body = [b + [r.status] for b, r in zip(body, table)]
    return [_generated_by(inputs.run), "", "The rows at the five corners are below.", "",
            *rst_table(header, body)]


def _record_name(section: Section) -> str:
    runs = "; ".join(f"``{command}`` (view: {view})"
                     for command, view in zip(section.commands, section.views))
    return (f"the recorded study {section.name} (``python3 -m laor.records {section.name}``, "
            f"run on {section.run_on}: {runs})")


DEFAULT_CODE  = 4
LEG_FINGER_UA = 10 / 12   # one leg finger: IREF/12


def _code_line(label: str) -> int | None:
    """The trim code of a grid line of the trim's own codes, else None."""
    match = re.fullmatch(r"code, trim_code=(\d+)(?:\.0)?", label)
    return int(match.group(1)) if match else None


def sweep_grid(section: Section) -> Table:
    """The PMOS sweep's grid: a Run column, one column a corner, Worst."""
    grids = [t for t in section_tables(section) if t.header[:1] == ("Run",)]
    if len(grids) != 1:
        raise ValueError(f"pmos_sweep record: {len(grids)} grid tables, expected 1")
    return grids[0]


def trim_part(inputs: Inputs) -> list[str]:
    section = _need(inputs.sections, "pmos_sweep")
    current = _need(inputs.sections, "trim_current")
    iip3, pmos, gain = {}, {}, {}
    for bench, where, figures in figures_of(section):
        # the first run holds the codes at tt; later runs redraw the legs,
        # and the drive run names no code
        if bench != "twotone":
            continue
        corner, code = _at(where, "trim_code")
        if corner == "tt" and code == int(code) and 0 <= code <= 7 and int(code) not in iip3:
            iip3[int(code)] = _value(figures, "iip3_dbm", where)
            gain[int(code)] = _value(figures, "gain_db", where)
    for bench, where, figures in figures_of(current):
        corner, code = _at(where, "trim_code")
        if bench == "core_dc" and corner == "tt" and code == int(code) and 0 <= code <= 7:
            pmos[int(code)] = _value(figures, "id_pmos_ua", where)
    missing = [c for c in range(8) if c not in iip3 or c not in pmos]
    if missing:
        raise ValueError(f"pmos_sweep record: no figures at tt for codes {missing}")
    rows = [[f"{code:03b}" + (" (default)" if code == DEFAULT_CODE else ""),
             f"{LEG_FINGER_UA * (2 + 4 * code):.2f}", f"{pmos[code]:.1f}", f"{iip3[code]:.2f}",
             f"{gain[code]:.2f}"]
            for code in range(8)]
    return [_generated_by(f"{_record_name(section)} and {_record_name(current)}"), "",
            "The figures for each trim code at tt are below (TRIM2 is the high bit; the leg "
            "current is that of the PMOS bias legs at an IREF of 10 uA; the core PMOS current "
            "is that of core_dc's copy of the core at the extracted stage's bias).", "",
            *rst_table(["TRIM2..0", "Legs (uA)", "Core PMOS (uA)", "IIP3 (dBm)",
                        "Gain (dB)"], rows), "",
            *best_code_lines(section)]


def best_code_lines(section: Section) -> list[str]:
    """Each corner's best code, and whether a leg redrawn past the trim's
    ends beats it."""
    grid    = sweep_grid(section)
    corners = [name for name in grid.header[1:] if name != "Worst"]
    lines   = {row[0]: row[1:1 + len(corners)] for row in grid.rows if row[0] != "Best"}
    codes   = {code: cells for label, cells in lines.items()
               if (code := _code_line(label)) is not None}
    if DEFAULT_CODE not in codes:
        raise ValueError("pmos_sweep record: no line for the default code")
    rows = []
    for index, corner in enumerate(corners):
        found = {code: float(cells[index]) for code, cells in codes.items() if cells[index]}
        if not found:
            raise ValueError(f"pmos_sweep record: no trim code at {corner}")
        best  = max(found, key=found.get)
        past  = [(label, float(cells[index])) for label, cells in lines.items()
                 if _code_line(label) is None and cells[index]]
        beyond = [label.split(",")[0] for label, value in past if value > found[best]]
        rows.append([corner, f"{best:03b}", f"{found[best]:.2f}",
                     f"{found[DEFAULT_CODE]:.2f}" if DEFAULT_CODE in found else "",
                     ", ".join(beyond) if beyond else ("none" if past else "not run")])
    return ["The best trim code at each corner and crossing is below, with IIP3 (dBm) at "
            "it and at the default code; the last column names the legs redrawn past the "
            "trim's ends that give more IIP3 than its best code.", "",
            *rst_table(["Corner", "Best code", "IIP3 at best", "IIP3 at 100",
                        "Better past the ends"], rows)]


def _need(sections: dict[str, Section], name: str) -> Section:
    if name not in sections:
        raise ValueError(f"{RECORDS} has no section '{name}'; run python3 -m laor.records {name}")
    return sections[name]


def level_points(section: Section) -> dict[str, list[tuple[float, float]]]:
    points: dict[str, list[tuple[float, float]]] = {}
    for bench, where, figures in figures_of(section):
        if bench != "twotone":
            continue
        corner, level = _at(where, "pin_dbm")
        points.setdefault(corner, []).append((level, _value(figures, "iip3_dbm", where)))
    if not points:
        raise ValueError("level_sweep record: no two-tone figures")
    return points


def linearity_part(inputs: Inputs, notes: list[str]) -> list[str]:
    sweep  = _need(inputs.sections, "level_sweep")
    points = level_points(sweep)
    model  = None
    source = [_record_name(sweep)]
    if "model_level" in inputs.sections:
        section = inputs.sections["model_level"]
        model = {}
        for corner, kind, level, iip3 in model_table(section, "pin_dbm"):
            if kind == "model":
                model.setdefault(corner, []).append((level, iip3))
        source.append(_record_name(section))
    else:
        notes.append("the model records model_level and model_spacing are missing from "
                     f"{RECORDS}; the IIP3 plot shows the transistor points alone")
    plot = plot_level(points, model)

    levels = sorted({level for pairs in points.values() for level, _ in pairs})
    header = ["Level (dBm)"]
    for corner in points:
        header.append(f"{corner} transistors")
        if model is not None:
            header.append(f"{corner} model")
    rows = []
    for level in levels:
        row = [f"{level:g}"]
        for corner, pairs in points.items():
            row.append(next((f"{v:.2f}" for l, v in pairs if l == level), ""))
            if model is not None:
                row.append(next((f"{v:.2f}" for l, v in model.get(corner, []) if l == level), ""))
        rows.append(row)
    lines = [_generated_by(" and ".join(source)), ""]
    if model is None:
        lines += ["The model records (IIP3 against input level and against tone spacing) are "
                  "missing, so only the transistor figures are given and the plot shows the "
                  "transistor points alone.", ""]
    lines += ["IIP3 at each input level per tone (extracted laor_amp) is below.", "",
              *rst_table(header, rows), "",
              f".. image:: datasheet/{plot.name}", "   :width: 640", ""]
    lines += spacing_lines(inputs)
    return lines


def spacing_lines(inputs: Inputs) -> list[str]:
    if "model_spacing" not in inputs.sections:
        return ["IIP3 against tone spacing comes from the model records, which are missing."]
    section = inputs.sections["model_spacing"]
    table: dict[tuple[str, float], dict[str, float]] = {}
    for corner, kind, spacing, iip3 in model_table(section, "spacing_mhz"):
        table.setdefault((corner, spacing), {})[kind] = iip3
    rows = [[corner, f"{spacing:g}",
             f"{kinds['transistors']:.2f}" if "transistors" in kinds else "",
             f"{kinds['model']:.2f}" if "model" in kinds else ""]
            for (corner, spacing), kinds in table.items()]
    return [f"IIP3 against tone spacing, from {_record_name(section)}, is below.", "",
            *rst_table(["Corner", "Spacing (MHz)", "Transistors (dBm)", "Model (dBm)"], rows)]


def records_part(inputs: Inputs) -> list[str]:
    mismatch = _need(inputs.sections, "mismatch")
    found = [(b, w, f) for b, w, f in figures_of(mismatch) if w.endswith(" mismatch")]
    rows  = []
    for bench, where, figures in found:
        name = "iip3_dbm" if bench == "twotone" else "id_core_ma"
        if name not in figures:
            raise ValueError(f"mismatch record: {bench} at {where} has no {name}")
        match = re.match(r"^([-\d.eE+]+)\.\.([-\d.eE+]+)\(sigma ([\d.eE+-]+)\)$", figures[name])
        if not match:
            raise ValueError(f"mismatch record: '{figures[name]}' is not a spread")
        label = "IIP3 (dBm)" if bench == "twotone" else "Core current, every draw (mA)"
        rows.append([label, where.removesuffix(" mismatch"), match.group(1), match.group(2),
                     match.group(3)])
    if not rows:
        raise ValueError("mismatch record: no mismatch spreads")
    lines = [_generated_by(_record_name(mismatch)), "",
             "The spreads over twenty fixed-seed mismatch samples are below.", "",
             *rst_table(["Figure", "Corner", "Least", "Greatest", "Sigma"], rows), ""]
    return lines + crossings_lines(inputs)


def command_sections(section: Section) -> list[Section]:
    """One section a command of a record, holding that command's lines."""
    starts = [i for i, line in enumerate(section.lines) if line.strip() == "Command::"]
    if len(starts) != len(section.commands):
        raise ValueError(f"recorded section {section.name}: {len(starts)} command blocks and "
                         f"{len(section.commands)} commands")
    ends = starts[1:] + [len(section.lines)]
    return [Section(section.name, section.lines[start:end], (command,), (view,), section.run_on)
            for start, end, command, view in zip(starts, ends, section.commands, section.views)]


def missed_lines(section: Section) -> list[tuple[str, str]]:
    """(row, line) of each row that a record lists as missed."""
    found = []
    for line in section.lines:
        if not line.startswith("- row "):
            continue
        match = re.match(r"^- row (\w+), ", line)
        if not match:
            raise ValueError(f"recorded section {section.name}: '{line}' names no row")
        found.append((match.group(1), line.removeprefix("- ")))
    return found


def crossings_lines(inputs: Inputs) -> list[str]:
    """The crossings record's figures, with IIP3 at the default code taken
    from the PMOS sweep, which ran on the present trim."""
    crossings = _need(inputs.sections, "crossings")
    sweep     = _need(inputs.sections, "pmos_sweep")
    columns = (("sparam", "s21_db", "S21 (dB)"), ("sparam", "s11_db", "S11 (dB)"),
               ("sparam", "k_min", "K"), ("noise", "nf_db", "NF (dB)"),
               ("twotone", "iip3_dbm", "IIP3 at 100 (dBm)"), ("function", "idd_ma", "Idd (mA)"),
               ("function", "gain_db", "Gain (dB)"), ("core_dc", "id_core_ma", "Core (mA)"))
    by_corner: dict[str, dict[tuple[str, str], str]] = {}
    for bench, where, figures in figures_of(crossings):
        for name, value in figures.items():
            if bench != "twotone":
                by_corner.setdefault(where, {})[(bench, name)] = value

    # IIP3 at the crossings is the PMOS sweep's, as in the best-code table.
    runs = [run for run in command_sections(sweep)
            if any(_at(where, "trim_code")[0] in by_corner
                   for bench, where, _ in figures_of(run) if bench == "twotone")]
    if len(runs) != 1:
        raise ValueError(f"pmos_sweep record: {len(runs)} runs at the crossings, expected 1")
    codes = set()
    for bench, where, figures in figures_of(runs[0]):
        if bench != "twotone":
            continue
        corner, code = _at(where, "trim_code")
        codes.add(int(code))
        if code == DEFAULT_CODE and corner in by_corner:
            by_corner[corner][("twotone", "iip3_dbm")] = figures.get("iip3_dbm", "")

    rows = []
    for corner, figures in by_corner.items():
        row = [corner]
        for bench, name, _ in columns:
            if not figures.get((bench, name)):
                record = "pmos_sweep" if bench == "twotone" else "crossings"
                raise ValueError(f"{record} record: no {bench} {name} at {corner}")
            row.append(f"{_number(figures[(bench, name)], corner):.4g}")
        rows.append(row)

    benches = {row.name: row.bench for row in inputs.rows}
    def two_tone(row: str) -> bool:
        if row not in benches:
            raise ValueError(f"a record lists row {row} as missed, which {CONFIG} lacks")
        return benches[row] == "twotone"
    missed  = [line for row, line in missed_lines(crossings) if not two_tone(row)]
    missed += [line for row, line in missed_lines(runs[0]) if two_tone(row)]
    listed  = ", ".join(f"{code:03b}" for code in sorted(codes))

    lines = [_generated_by(f"{_record_name(crossings)}, but for the IIP3 column, which "
                           f"comes from {_record_name(runs[0])}"), "",
             "The main figures at the crossings of the supply, temperature and passive "
             f"ranges are below, with IIP3 at the default trim code {DEFAULT_CODE:03b}.", "",
             *rst_table(["Crossing", *(label for _, _, label in columns)], rows)]
    if missed:
        lines += ["", "Rows missed at the crossings, as recorded; those of the two-tone bench "
                  f"are the PMOS sweep's, over codes {listed}:", ""]
        lines += [f"- {line}" for line in missed]
    return lines


def enable_part(inputs: Inputs) -> list[str]:
    rows = []
    for corner in CORNERS:
        function = read_bench_log(SIGNOFF / "spec/function" / corner / "run.log",
                                  ("enable_ns", "idd_settle_ns", "amplitude_settle_ns",
                                   "vsg_settle_ns", "idd_overshoot_pct",
                                   "amplitude_overshoot_pct", "idd_off_ua", "iref_pin_off_v"))
        startup  = read_bench_log(SIGNOFF / "spec/startup" / corner / "run.log",
                                  ("startup_settle_us", "startup_error_pct"))
        rows.append([corner, f"{function['enable_ns']:.0f}", f"{function['idd_settle_ns']:.0f}",
                     f"{function['amplitude_settle_ns']:.0f}",
                     f"{function['vsg_settle_ns']:.0f}",
                     f"{function['idd_overshoot_pct']:.1f}",
                     f"{function['amplitude_overshoot_pct']:.1f}",
                     f"{function['idd_off_ua']:.3f}", f"{function['iref_pin_off_v']:.3f}",
                     f"{startup['startup_settle_us']:.2f}",
                     f"{startup['startup_error_pct']:.3f}"])
    return [_generated_by(f"the function and startup bench logs (extracted laor_amp) of "
                          f"{inputs.run}"), "",
            "The enable and start-up figures at the five corners are below.", "",
            *rst_table(["Corner", "Enable (ns)", "Current settle (ns)",
                        "Amplitude settle (ns)", "V_SG settle (ns)", "Current overshoot (%)",
                        "Amplitude overshoot (%)", "VDD current, EN low (uA)",
                        "IREF pin, EN low (V)", "Start-up settling (us)",
                        "Start-up error (%)"], rows)]


def area_part(inputs: Inputs) -> list[str]:
    area = inputs.amp.figures.get("laor_amp.area_um2")
    if area is None or not isinstance(area, (int, float)):
        raise ValueError(f"{AMP_REPORT}: no figure laor_amp.area_um2")
    when = f"{inputs.amp.written:%Y-%m-%d %H:%M} UTC"
    return [_generated_by(f"``signoff run signoff/laor_amp.toml`` of {when} "
                          f"(signoff {inputs.amp.version}, SIGNOFF {inputs.amp.verdict})"), "",
            f"The drawn laor_amp covers {area:.0f} um2 ({area / 1e6:.4f} mm2), as signoff "
            f"measures it on the GDS."]


def curves_part(inputs: Inputs, frequency, s, nf_frequency, nf, run: str) -> list[str]:
    k, delta = rollett_k(s)
    paths = plot_sparameters(frequency, s) + [plot_noise(nf_frequency, nf)]
    return [_generated_by(run), "",
            f"Over {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz the least K is "
            f"{k.min():.3f} (at {frequency[k.argmin()] / 1e9:.3f} GHz) and the greatest "
            f"\\|delta\\| {delta.max():.3f}. S21 peaks at {_db(s[:, 1, 0]).max():.2f} dB at "
            f"{frequency[_db(s[:, 1, 0]).argmax()] / 1e9:.3f} GHz.", "",
            f".. image:: datasheet/{paths[0].name}", "   :width: 640", "",
            f".. image:: datasheet/{paths[1].name}", "   :width: 640", "",
            f"The noise figure from {nf_frequency[0] / 1e9:g} to {nf_frequency[-1] / 1e9:g} GHz "
            f"is {nf.min():.2f} dB at its least, at {nf_frequency[nf.argmin()] / 1e9:.3f} GHz.",
            "",
            f".. image:: datasheet/{paths[2].name}", "   :width: 640"]


def touchstone_part(frequency, path: Path, run: str) -> list[str]:
    step = (frequency[-1] - frequency[0]) / (len(frequency) - 1)
    return [_generated_by(run), "",
            f"``doc/datasheet/{path.name}`` holds S11, S21, S12 and S22 of laor (extracted "
            f"laor_amp, laor_bias and laor_match, tt) from {frequency[0] / 1e9:g} to "
            f"{frequency[-1] / 1e9:g} GHz in {step / 1e6:g} MHz steps ({len(frequency)} points), "
            f"as real and imaginary parts, frequency in Hz, referred to {Z0:g} ohm "
            "(Touchstone 1.0)."]


# ============================================================================
# Command
# ============================================================================

def check_plot_run(values: Values, k: np.ndarray, nf_frequency: np.ndarray,
                   nf: np.ndarray) -> None:
    """The plot run and the sign-off run must have simulated the same stage."""
    signed = values.at("k_factor", "tt").value
    if abs(k.min() - signed) > 1e-3 * signed:
        raise ValueError(f"plot run K {k.min():.5g} against the sign-off run's {signed:.5g} at "
                         "tt; rerun make signoff")
    at_915 = nf[np.argmin(abs(nf_frequency - 915e6))]
    signed = values.at("nf", "tt").value
    if abs(at_915 - signed) > 0.01:
        raise ValueError(f"plot run NF {at_915:.4g} dB at 915 MHz against the sign-off run's "
                         f"{signed:.4g} dB at tt; rerun make signoff")


def budget_part() -> list[str]:
    """make budget's own output, as it printed it."""
    done = subprocess.run([sys.executable, "-m", "laor.budget", "--values",
                           str(SIGNOFF / "spec/values.csv"), "--fits", str(SIGNOFF / "spec/model")],
                          capture_output=True, text=True, timeout=120)
    if not done.stdout.strip():
        raise ValueError(f"laor.budget printed nothing: {done.stderr.strip()[-300:]}")
    lines = ["The receiver budget below was printed by ``python3 -m laor.budget --fits "
             f"{SIGNOFF}/spec/model`` from the same sign-off run and the fits that its model "
             f"bench left (exit status {done.returncode}).", "", "::", ""]
    lines += ["    " + line for line in done.stdout.rstrip().splitlines()]
    if done.stderr.strip():
        lines += ["", "It reported: " + " ".join(done.stderr.split())]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m laor.datasheet")
    parser.add_argument("--plots", type=Path, default=PLOT_RUN,
                        help="--out folder of the plot runs of sparam and noise at tt")
    args = parser.parse_args(argv)

    values   = read_values(SIGNOFF / "spec/values.csv")
    report   = read_report(SIGNOFF / "report.json")
    commit   = source_commit(report, SIGNOFF / "report.json")
    if not RECORDS.is_file():
        raise ValueError(f"{RECORDS}: missing")
    amp      = read_report(AMP_REPORT)
    source_commit(amp, AMP_REPORT, "make pex")
    inputs = Inputs(read_rows(), values, report, signoff_run_name(report, commit),
                    read_sections(RECORDS.read_text()), amp, args.plots)

    frequency, s = read_sparameters(args.plots / "spec/sparam/tt/sparam_wide.dat")
    nf_frequency, nf = read_noise_sweep(args.plots / "spec/noise/tt/noise_sweep.dat")
    check_plot_run(values, rollett_k(s)[0], nf_frequency, nf)
    plot_run = (f"``signoff sim signoff/laor.toml sparam noise --corner tt --samples 0 -j 2 "
                f"--out {args.plots}`` (extracted laor_amp, laor_bias and laor_match, "
                f"sources of commit {commit})")

    FIGURES.mkdir(parents=True, exist_ok=True)
    notes: list[str] = []
    parts = {
        "results":    results_part(inputs, markdown=False),
        "trim":       trim_part(inputs),
        "curves":     curves_part(inputs, frequency, s, nf_frequency, nf, plot_run),
        "linearity":  linearity_part(inputs, notes),
        "records":    records_part(inputs),
        "enable":     enable_part(inputs),
        "area":       area_part(inputs),
        "budget":     budget_part(),
    }
    touchstone = write_touchstone(frequency, s, plot_run.replace("``", ""))
    parts["touchstone"] = touchstone_part(frequency, touchstone, plot_run)

    if not DATASHEET.is_file():
        raise ValueError(f"{DATASHEET}: missing")
    document = DATASHEET.read_text()
    for name, lines in parts.items():
        document = replace_generated(document, name, _wrap(lines))
    DATASHEET.write_text(document)
    README.write_text(replace_readme(README.read_text(), results_part(inputs, markdown=True)))

    print(f"{DATASHEET}: {len(parts)} parts written from {inputs.run.replace('``', '')}")
    print(f"{FIGURES}: {', '.join(sorted(p.name for p in FIGURES.iterdir()))}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        sys.exit(1)
