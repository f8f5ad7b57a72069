# ============================================================================
# records.py   recorded runs too long for CI
# ============================================================================
"""Runs one recorded study through ``signoff sim`` and writes its figures,
with the command that made them, into its section of doc/records.rst.

    python3 -m laor.records NAME [--cores N]

A run that fails is recorded as a failure, with signoff's own words, and
the command exits non-zero. A line of signoff's output that is neither a
figure line, a row line nor its closing note stops the record.
"""

from __future__ import annotations

import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

__all__ = ["Study", "STUDIES", "parse_output", "replace_section", "main"]

CONFIG   = "records/laor.records.toml"
DOCUMENT = Path("doc/records.rst")
OUT      = Path("build/records")


# ============================================================================
# Studies
# ============================================================================

@dataclass(frozen=True)
class Run:
    benches:   tuple[str, ...]
    corners:   str
    at:        str = ""
    samples:   int = 0
    schematic: bool = False
    netlist:   str = ""          # another folder of leaf netlists, -D netlist=
    dibl:      tuple[float, float] = ()   # CFL scale of the lv NMOS and PMOS cards


@dataclass(frozen=True)
class Study:
    title:   str
    purpose: str
    runs:    tuple[Run, ...]
    figures: tuple[str, ...] = field(default=())   # shown first, in this order
    sweep:   str = ""           # a model sweep whose points are tabled too


CROSSINGS = "ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs"
FIVE      = "tt,ss_cold,ss_hot,ff_cold,ff_hot"
SUPPLY    = "tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot"

# DIBL of the kit's lv devices at L = 0.13 um, 2 um wide, between V_DS of
# 0.1 and 1.2 V at 0.77 uA/um: NMOS 57 mV/V, PMOS 48 mV/V. CFL scaled by 9.0
# gives the NMOS 80 mV/V, and by 0.32 and 1.78 the PMOS 25 and 75 mV/V. The
# NMOS can't be brought under 54 mV/V this way, since CF = 0 leaves that much
# from the model's other short-channel terms, so its low end is CF = 0.
DIBL_LOW  = (0.0, 0.32)
DIBL_HIGH = (9.0, 1.78)

STUDIES: dict[str, Study] = {
    "level_sweep": Study(
        "IIP3 against input level",
        "Two-tone IIP3 from -40 to -25 dBm per tone. Aim: within 1 dB across "
        "levels at each corner.",
        (Run(("twotone",), "ss_cold,tt,ss_hot", at="pin_dbm=-40,-35,-30,-25"),),
        ("iip3_dbm", "gain_db", "im3_dbc", "floor_margin_db")),
    "crossings": Study(
        "Crossings",
        "Each bench once at the crossings of the specification's ranges: slow "
        "and cold at 1.32 V, fast and hot at 1.08 V, and passives against "
        "transistors (fast with wcs passives, slow with bcs passives).",
        (Run(("sparam", "noise", "core_dc", "function", "twotone"), CROSSINGS),),
        ("s21_db", "s11_db", "k_min", "delta_max", "nf_db", "iip3_dbm",
         "gain_db", "idd_ma", "id_core_ma", "a3_over_a1")),
    "stability": Study(
        "Stability on plain devices",
        "S-parameters at the five corners with the core on plain devices "
        "(rfmode=0), which carry no RF-model gate resistance offset.",
        (Run(("sparam",), FIVE),),
        ("k_min", "delta_max", "s21_db", "s11_db")),
    "rfmode": Study(
        "RF model branch",
        "The core on plain devices (rfmode=0, as drawn and extracted) against "
        "the kit's RF branch (rfmode=1: non-quasi-static delay and a 40 ohm "
        "gate offset per instance), at tt on the leaf schematics.",
        (Run(("sparam", "noise", "twotone"), "tt", schematic=True),
         Run(("sparam", "noise", "twotone"), "tt", schematic=True,
             netlist="build/records/rfmode_netlist")),
        ("k_min", "s21_db", "s11_db", "nf_db", "iip3_dbm", "gain_db")),
    "mismatch": Study(
        "Mismatch",
        "Twenty fixed-seed mismatch samples: two-tone IIP3 at the corner of "
        "least IIP3, and the core current with the bias mismatch alone.",
        (Run(("twotone",), "ff_cold", samples=20),
         Run(("core_dc",), FIVE, samples=20)),
        ("iip3_dbm", "id_core_ma")),
    "dibl_spread": Study(
        "DIBL spread",
        "The lv devices' DIBL moved to the ends of its spread (CFL of the "
        "kit's lv NMOS and PMOS cards scaled in a copy of its models: NMOS 54 "
        "and 80 mV/V, PMOS 25 and 75 mV/V; the NMOS can't go lower), at 1.08 "
        "and 1.32 V and at -40 and 105 C, on the leaf schematics. The plan's "
        "cover: core PMOS current within 15 % and IIP3 >= -8 dBm.",
        (Run(("core_dc", "twotone"), SUPPLY, schematic=True),
         Run(("core_dc", "twotone"), SUPPLY, schematic=True, dibl=DIBL_LOW),
         Run(("core_dc", "twotone"), SUPPLY, schematic=True, dibl=DIBL_HIGH)),
        ("iip3_dbm", "id_core_ma", "id_pmos_ua", "a3_over_a1")),
    "model_level": Study(
        "IIP3 against input level, from the model",
        "The Verilog-A model, fitted at each corner from its block runs, in "
        "the two-tone bench from -50 to -15 dBm per tone; the transistors at "
        "-40, -30 and -20 dBm beside it.",
        (Run(("model_level",), FIVE),),
        ("model_iip3_dbm",), sweep="level"),
    "model_spacing": Study(
        "IIP3 against tone spacing, from the model",
        "The Verilog-A model in the two-tone bench at -30 dBm per tone, the "
        "tones 1 to 40 MHz apart about 915 MHz; the transistors at 5, 10 and "
        "20 MHz beside it.",
        (Run(("model_spacing",), FIVE),),
        ("model_iip3_dbm",), sweep="spacing"),
    "trim": Study(
        "Trim code",
        "Two-tone IIP3 and supply current at tt for the eight codes of "
        "TRIM2..0 (trim_code 0 to 7, TRIM2 the high bit); the default is 100.",
        (Run(("twotone", "function"), "tt", at="trim_code=0,1,2,3,4,5,6,7"),),
        ("iip3_dbm", "idd_ma", "gain_db", "im3_dbc", "floor_margin_db")),
    "model_step": Study(
        "Model time step",
        "The Verilog-A model's two-tone at tt, -30 dBm, against its maximum "
        "time step from 5 to 0.25 ps (the model bench takes 0.5 ps); the "
        "transistors' at 10 and 5 ps (the two-tone bench's own) beside it.",
        (Run(("model_step",), "tt"),),
        ("model_iip3_dbm",), sweep="step"),
    "model_window": Study(
        "Cascode fit window of the model",
        "The Verilog-A model's two-tone at -30 dBm with the cascode law fitted "
        "over the NMOS polynomial's +-0.12 V gate window, as the model bench "
        "fits it, and over +-0.05 V; the transistors beside it.",
        (Run(("model_window",), "tt,ss_hot,ff_cold"),),
        ("model_iip3_dbm",), sweep="window"),
    "rf_leakage": Study(
        "RF at the bias nodes",
        "915 MHz at the NMOS replica gate, VC and the PMOS replica's gate, "
        "against G, on the leaf schematics (their nets are not labelled in "
        "the extracted cell); and the supply current and gain with one tone "
        "of -30, -20 and -15 dBm, on the extracted laor_amp, for the bias "
        "shift that the leakage rectifies.",
        (Run(("replica_leak",), FIVE, schematic=True),
         Run(("function",), "tt", at="pin_dbm=-30,-20,-15")),
        ("replica_gate_db", "vc_db", "pmos_replica_db", "idd_ma", "gain_db")),
    "ripple": Study(
        "Supply ripple",
        "AC from VDD to the PMOS V_SG and to the core current, 1 MHz to 1 GHz.",
        (Run(("ripple",), FIVE, schematic=True),),
        ()),
}


# ============================================================================
# Running
# ============================================================================

_FIGURE_LINE = re.compile(r"^(\w+) (\S+(?: [\w.=,-]+)*?)( mismatch)?: (.*)$")
_PAIR        = re.compile(r"^(\w+)=(\S.*)$")


Results = list[tuple[str, str, dict[str, str]]]


def parse_output(text: str) -> tuple[Results, list[str], list[str]]:
    """Figure lines, missed rows and failure lines of one ``signoff sim`` run."""
    results:  Results = []
    missed:   list[str] = []
    failures: list[str] = []
    for line in text.splitlines():
        if line.startswith("row ") and ", missed" in line:
            missed.append(line)
            continue
        if not line.strip() or line.startswith(("row ", "Not a sign-off")):
            continue
        match = _FIGURE_LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        bench, where, mismatch, tail = match.groups()
        where += " mismatch" if mismatch else ""
        pairs = [_PAIR.match(part.strip()) for part in _split_pairs(tail)]
        if pairs and all(pairs):
            results.append((bench, where, {p.group(1): p.group(2) for p in pairs}))
        else:
            failures.append(line)
    if not results and not failures:
        raise ValueError("signoff printed no figure")
    return results, missed, failures


def _split_pairs(tail: str) -> list[str]:
    # "a=1..2(sigma 0.1), b=3" splits on the commas between pairs only
    return [part for part in re.split(r",\s+(?=\w+=)", tail) if part]


def rfmode_netlist(target: Path) -> None:
    """Leaf netlists with the core devices on the kit's RF branch."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree("build/netlist", target)
    core  = target / "laor_core.spice"
    lines = core.read_text().splitlines()
    hits  = 0
    for index, line in enumerate(lines):
        if re.match(r"^XM[NCP] ", line):
            lines[index] = line + " rfmode=1"
            hits += 1
    if hits != 3:
        raise ValueError(f"{core}: {hits} core devices found, expected XMN, XMC and XMP")
    core.write_text("\n".join(lines) + "\n")
    # laor_amp's schematic, as make builds it, from these leaves
    leaves = [target / f"{cell}.spice" for cell in ("laor_core", "laor_nbias", "laor_pbias")]
    parts  = [leaf.read_text() for leaf in leaves] + [Path("design/laor_amp.spice").read_text()]
    (target / "laor_amp.spice").write_text("".join(parts))


_CFL = re.compile(r"(cfl\s+=\s+)([0-9.eE+-]+)")


def dibl_kit(target: Path, scales: tuple[float, float]) -> Path:
    """A copy of the kit's ngspice models with the lv cards' CFL scaled."""
    kit    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shadow = target / "ihp-sg13g2"
    if target.exists():
        shutil.rmtree(target)
    shadow.mkdir(parents=True)
    for entry in kit.iterdir():
        if entry.name != "libs.tech":
            (shadow / entry.name).symlink_to(entry)
    for entry in (kit / "libs.tech").iterdir():
        if entry.name != "ngspice":
            (shadow / "libs.tech" / entry.name).parent.mkdir(exist_ok=True)
            (shadow / "libs.tech" / entry.name).symlink_to(entry)
    shutil.copytree(kit / "libs.tech/ngspice", shadow / "libs.tech/ngspice", symlinks=True)

    cards = shadow / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    lines, model, hits = cards.read_text().splitlines(), "", 0
    for index, line in enumerate(lines):
        if line.startswith(".model"):
            model = line.split()[1]
        scale = {"sg13g2_lv_nmos": scales[0], "sg13g2_lv_pmos": scales[1]}.get(
            model.removesuffix("_rf").removesuffix("_psp"))
        if scale is not None and _CFL.search(line):
            lines[index] = _CFL.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * scale:.5e}", line)
            hits += 1
    if hits != 4:
        raise ValueError(f"{cards}: {hits} lv CFL values found, expected 4")
    cards.write_text("\n".join(lines) + "\n")
    return target


def command_of(run: Run, out: Path, cores: int) -> list[str]:
    command = ["signoff", "sim", CONFIG, *run.benches, "--corner", run.corners,
               "--samples", str(run.samples), "-j", str(cores), "--out", str(out)]
    if run.at:
        command += ["--at", run.at]
    if run.schematic:
        command.append("--schematic")
    if run.netlist:
        command += ["-D", f"netlist={run.netlist}", "-D", f"amp={run.netlist}/laor_amp.spice"]
    return command


def view_of(text: str) -> str:
    """What signoff simulated: its 'Schematic of A, B;' names the cells not
    taken from a layout."""
    match = re.search(r"Schematic of ([\w, ]+);", text)
    cells = set(match.group(1).replace(",", " ").split()) if match else set()
    if "laor_amp" in cells or {"laor_nbias", "laor_pbias"} <= cells:
        return "schematic"
    rest = ", ".join(sorted(cells))
    return f"extracted laor_amp, {rest} on the schematic" if rest else "extracted"


# ============================================================================
# Writing
# ============================================================================

def table(results: Results, first: tuple[str, ...]) -> list[str]:
    names = [n for n in first if any(n in r[2] for r in results)]
    names += sorted({n for r in results for n in r[2]} - set(names))
    rows  = [["Bench", "Where", *names]]
    rows += [[bench, where, *(figures.get(n, "") for n in names)]
             for bench, where, figures in results]
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule   = "  ".join("=" * w for w in widths)
    body   = ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    return [rule, body[0], rule, *body[1:], rule]


def sweep_table(folder: Path, kind: str) -> list[str]:
    """The points of a model sweep at every corner, one line a point, from
    the sweep.json that laor.model_sweep leaves in each corner's folder."""
    column = {"level": "pin_dbm", "spacing": "spacing_mhz", "step": "step_ps",
              "window": "cascode_window_v"}[kind]
    files  = sorted(folder.glob(f"spec/model_{kind}/*/sweep.json"))
    if not files:
        raise ValueError(f"{folder}: no sweep.json of the model_{kind} bench")
    rows, shallow = [["Corner", "Source", column, "iip3_dbm"]], []
    for path in files:
        data = json.loads(path.read_text())
        for point in data["points"]:
            value = "-" if point[column] is None else f"{point[column]:g}"
            rows.append([data["corner"], point["source"], value, f"{point['iip3_dbm']:.2f}"])
            if point["floor_margin_db"] < 20:
                shallow.append(f"{data['corner']} {point['source']} {column}={value} "
                               f"({point['floor_margin_db']:.1f} dB)")
    widths = [max(len(row[i]) for row in rows) for i in range(4)]
    rule   = "  ".join("=" * w for w in widths)
    body   = ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    lines  = ["", "Points, model and transistors:", "", rule, body[0], rule, *body[1:], rule]
    if shallow:
        lines += ["", "Points whose IM3 lies less than 20 dB above the numeric floor:", ""]
        lines += [f"- {item}" for item in shallow]
    return lines


def replace_section(document: str, name: str, section: list[str]) -> str:
    begin, end = f".. record {name}", f".. end {name}"
    block = "\n".join([begin, "", *section, "", end])
    pattern = re.compile(re.escape(begin) + r"\n.*?\n" + re.escape(end), re.DOTALL)
    if pattern.search(document):
        return pattern.sub(lambda _: block, document, count=1)
    raise ValueError(f"{DOCUMENT} has no section '{begin}' ... '{end}'")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m laor.records")
    parser.add_argument("name", choices=sorted(STUDIES))
    parser.add_argument("--cores", type=int, default=4)
    args  = parser.parse_args(argv)
    study = STUDIES[args.name]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty  = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                             "--", ".", f":!{DOCUMENT}"],
                            capture_output=True, text=True).stdout.strip()
    lines  = [study.title, "-" * len(study.title), "", study.purpose, "",
              f"Run on {datetime.date.today()} at commit {commit}"
              f"{' with uncommitted changes' if dirty else ''}."]
    failed = False

    for index, run in enumerate(study.runs):
        environment = dict(os.environ)
        if run.netlist:
            rfmode_netlist(Path(run.netlist))
        if run.dibl:
            kit = dibl_kit(OUT / f"{args.name}_{index}_kit", run.dibl)
            environment["PDK_ROOT"] = str(kit.resolve())
        command = command_of(run, OUT / f"{args.name}_{index}", args.cores)
        start   = time.monotonic()
        done    = subprocess.run(command, capture_output=True, text=True, env=environment)
        seconds = time.monotonic() - start
        text    = done.stdout + done.stderr
        try:
            results, missed, failures = parse_output(text)
        except ValueError as error:
            results, missed, failures = [], [], [str(error)]
        if done.returncode != 0 and not missed and not failures:
            failures = text.splitlines()[-3:] or [f"exit {done.returncode}"]
        failed |= bool(failures)
        prefix = f"PDK_ROOT={environment['PDK_ROOT']} " if run.dibl else ""
        scales = (f" lv CFL scaled by {run.dibl[0]:.2f} (NMOS) and {run.dibl[1]:.2f} (PMOS)."
                  if run.dibl else "")
        lines += ["", "Command::", "", "    " + prefix + " ".join(command), "",
                  f"View: {view_of(text)}.{scales} Wall time {seconds:.0f} s on {args.cores} cores.", ""]
        if results:
            lines += table(results, study.figures)
        if study.sweep and not failures:
            try:
                lines += sweep_table(OUT / f"{args.name}_{index}", study.sweep)
            except (ValueError, KeyError, OSError) as error:
                failures = [f"sweep table: {error}"]
        if missed:
            lines += ["", "Rows missed:", ""]
            lines += [f"- {line.strip()}" for line in missed]
        if failures:
            lines += ["", f"Failed (exit {done.returncode}):", ""]
            lines += [f"- ``{line.strip()}``" for line in failures]

    DOCUMENT.write_text(replace_section(DOCUMENT.read_text(), args.name, lines))
    print(f"{DOCUMENT}: section {args.name} written{', with failures' if failed else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
