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
import csv
import datetime
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from laor.variants import Variant, write as write_variant

__all__ = ["CardEdit", "Study", "STUDIES", "parse_output", "edit_cards", "shadow_kit",
           "replace_section", "transposed_table", "main"]

CONFIG   = "records/laor.records.toml"
DOCUMENT = Path("doc/records.rst")
OUT      = Path("build/records")


# ============================================================================
# Studies
# ============================================================================

@dataclass(frozen=True)
class CardEdit:
    """One value of the kit's ngspice cards scaled in a shadow copy."""
    file:      str                    # under libs.tech/ngspice/models
    parameter: str                    # as the card spells it
    scale:     float                  # 0 holds a draw at zero
    models:    tuple[str, ...] = ()   # only in these .model cards, _psp and _rf forms too
    count:     int = 1                # values it must change


@dataclass(frozen=True)
class Run:
    benches:   tuple[str, ...]
    corners:   str
    at:        str = ""
    samples:   int = 0
    schematic: bool = False
    netlist:   str = ""          # another folder of leaf netlists, -D netlist=
    kit:       tuple[CardEdit, ...] = ()   # edits of a shadow copy of the kit's cards
    label:     str = ""          # what the run changes, for the spread table
    variant:   Variant | None = None   # laor_amp with a canceller part changed


@dataclass(frozen=True)
class Study:
    title:   str
    purpose: str
    runs:    tuple[Run, ...]
    figures: tuple[str, ...] = field(default=())   # shown first, in this order
    sweep:   str = ""           # a model sweep whose points are tabled too
    spread:  str = ""           # a records row whose samples are summed up per run
    shares:  str = ""           # a bench whose shares.json is tabled per device
    grid:    tuple[str, str] = ("", "")   # a bench's figure tabled run by place
    transposed: bool = False    # one line a figure, one column a corner


CROSSINGS = "ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs"
FIVE      = "tt,ss_cold,ss_hot,ff_cold,ff_hot"
SUPPLY    = "tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot"

# DIBL of the kit's lv devices at L = 0.13 um, 2 um wide, between V_DS of
# 0.1 and 1.2 V at 0.77 uA/um: NMOS 57 mV/V, PMOS 48 mV/V. CFL scaled by 9.0
# gives the NMOS 80 mV/V, and by 0.32 and 1.78 the PMOS 25 and 75 mV/V. The
# NMOS can't be brought under 54 mV/V this way, since CF = 0 leaves that much
# from the model's other short-channel terms, so its low end is CF = 0.
def _dibl(nmos: float, pmos: float) -> tuple[CardEdit, ...]:
    return (CardEdit("sg13g2_moslv_parm.lib", "cfl", nmos, ("sg13g2_lv_nmos",), 2),
            CardEdit("sg13g2_moslv_parm.lib", "cfl", pmos, ("sg13g2_lv_pmos",), 2))


DIBL_LOW  = _dibl(0.0, 0.32)
DIBL_HIGH = _dibl(9.0, 1.78)

# The kit's mismatch draws: the lv MOS length and width once an instance
# with fixed sigmas, their threshold and mobility over 1/sqrt(m w l), and
# the sheet resistance, width and length of rsil, rhigh and rppd.
MOS_LOCAL = tuple(CardEdit("sg13g2_moslv_mismatch.lib", f"sg13g2_lv_{kind}_{term}_mm", 0.0)
                  for kind in ("nmos", "pmos") for term in ("delvto", "factuo"))
MOS_SIZE  = tuple(CardEdit("sg13g2_moslv_mismatch.lib", f"sg13g2_lv_{kind}_{term}_mm", 0.0)
                  for kind in ("nmos", "pmos") for term in ("dw", "dl"))
RESISTOR  = tuple(CardEdit("resistors_mod_mismatch.lib", term, 0.0, count=3)
                  for term in ("smm_rsh", "smm_w", "smm_l"))

# The PMOS bias legs: the trim's eight codes (code k is 2 + 4k fingers of
# IREF/12, 0.83 uA each; code 100 18 fingers, 15 uA), then past its ends
# with the always-on leg redrawn: 1 finger at code 000, and 20 at code 111.
CODES    = "trim_code=0,1,2,3,4,5,6,7"
PLACES   = f"{FIVE},{CROSSINGS}"

STUDIES: dict[str, Study] = {
    "pmos_sweep": Study(
        "PMOS current sweep",
        "Two-tone IIP3 of the drawn stage and the core PMOS current (core_dc's "
        "copy of the core at the stage's bias) at the eight trim codes (code k "
        "gives 2 + 4k fingers of the PMOS bias legs, IREF/12 each; code 100 the "
        "default 18, 15 uA) at "
        "the five corners, and at codes 000, 100 and 111 at the crossings "
        "(ff_hot_low is ff at 1.08 V and 105 C); past the trim's ends at the "
        "five corners, with the always-on "
        "leg redrawn alike in laor_amp's schematic and merged extraction "
        "(laor.variants): 1 finger at code 000 (0.83 uA of legs), and 20 at code "
        "111 (40 uA); "
        "and the drive c = v_sg / v_g at 915 MHz in magnitude and phase.",
        (Run(("twotone", "core_dc"), FIVE, at=CODES, label="code"),
         Run(("twotone", "core_dc"), CROSSINGS, at="trim_code=0,4,7", label="code"),
         Run(("twotone", "core_dc"), FIVE, at="trim_code=0", variant=Variant(legs=1),
             label="0.83 uA"),
         Run(("twotone", "core_dc"), FIVE, at="trim_code=7", variant=Variant(legs=20),
             label="40 uA"),
         Run(("drive",), PLACES, label="drive")),
        ("iip3_dbm", "id_pmos_ua", "iip3_lower_dbm", "iip3_upper_dbm", "gain", "drive",
         "drive_phase_deg"),
        grid=("twotone", "iip3_dbm")),
    "trim_current": Study(
        "Core PMOS current by trim code",
        "The core PMOS current (core_dc's copy of the core at the stage's bias) "
        "at the eight trim codes, at the five corners and the crossings.",
        (Run(("core_dc",), PLACES, at=CODES),),
        ("id_pmos_ua", "id_core_ma")),
    "canceller_off": Study(
        "Canceller off",
        "The canceller bench (two-tone with CANCEL high, then low) beside the "
        "two-tone with the core PMOS removed from laor_amp's schematic and "
        "merged extraction, at the five corners, at the default trim code.",
        (Run(("cancel",), FIVE, label="CANCEL high and low"),
         Run(("twotone",), FIVE, variant=Variant(remove_pmos=True), label="PMOS removed")),
        ("iip3_on_dbm", "iip3_off_dbm", "iip3_cancel_gain_db", "iip3_dbm")),
    "level_sweep": Study(
        "IIP3 against input level",
        "Two-tone IIP3 from -40 to -25 dBm per tone. Aim: within 1 dB across "
        "levels at each corner.",
        (Run(("twotone",), FIVE, at="pin_dbm=-40,-35,-30,-25"),),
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
        "least IIP3 (ff_cold) and at ff_hot, and the core current of core_dc's copy of the core at "
        "the stage's bias, with the bias's draws and the copy's own.",
        (Run(("twotone",), "ff_cold,ff_hot", samples=20),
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
         Run(("core_dc", "twotone"), SUPPLY, schematic=True, kit=DIBL_LOW),
         Run(("core_dc", "twotone"), SUPPLY, schematic=True, kit=DIBL_HIGH)),
        ("iip3_dbm", "id_core_ma", "id_pmos_ua", "a3_over_a1")),
    "mismatch_split": Study(
        "Core current mismatch by draw",
        "Twenty fixed-seed mismatch samples at tt of the core current, with "
        "the kit's cards as they are and with all mismatch draws but one "
        "group held at zero in a shadow copy of its cards: the lv MOS "
        "threshold and mobility terms, the lv MOS length and width draws, "
        "and the resistor draws. Capacitor draws stay on and move no DC "
        "current; laor has no hv MOS or HBT. Aim: the threshold and mobility "
        "terms at most 3 % sigma of the mean.",
        (Run(("core_dc",), "tt", samples=20, label="all draws"),
         Run(("core_dc",), "tt", samples=20, kit=MOS_SIZE + RESISTOR,
             label="lv MOS threshold and mobility alone"),
         Run(("core_dc",), "tt", samples=20, kit=MOS_LOCAL + RESISTOR,
             label="lv MOS length and width alone"),
         Run(("core_dc",), "tt", samples=20, kit=MOS_LOCAL + MOS_SIZE,
             label="resistors alone")),
        ("id_core_ma",), spread="core_current_mismatch"),
    "mismatch_devices": Study(
        "Core current against each device's threshold and mobility",
        "The core current's change for one sigma of each lv MOS device's "
        "threshold and mobility draw (the kit's sigmas over 1/sqrt(m w l)), "
        "by central differences at tt on the leaf schematics, and each "
        "device's share of the summed variance. The core devices of the "
        "core_dc bench's copy of laor_core stand for the stage's core.",
        (Run(("mismatch_devices",), "tt", schematic=True),),
        ("id_core_ma", "vt_mobility_sigma_pct"), shares="mismatch_devices"),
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
    "choke": Study(
        "Choke DC resistance",
        "The core PMOS current (core_dc's copy of the core at the stage's "
        "bias) and two-tone IIP3 with the choke's DC resistance at 4.08, 1, "
        "0.5 and 0.1 ohm; a 100 nH branch across the choke's loss sets it, "
        "so the loss at 915 MHz stays about 4.05 ohm.",
        (Run(("core_dc", "twotone"), FIVE, at="choke_dc=4.08,1,0.5,0.1"),),
        ("id_pmos_ua", "iip3_dbm", "gain_db", "id_core_ma")),
    "ground_offset": Study(
        "Offset between the cells' VSS",
        "The core PMOS and NMOS currents with laor_bias's VSS 5 mV below and "
        "above laor_amp's, from core copies held at the stage's bias; the "
        "choke is its DC resistance alone.",
        (Run(("ground_offset",), FIVE),),
        ("pmos_ua", "pmos_minus_5mv_pct", "pmos_plus_5mv_pct", "nmos_ma",
         "nmos_minus_5mv_pct", "nmos_plus_5mv_pct")),
    "enable": Study(
        "Enable waveforms",
        "EN rises with one -30 dBm tone running: the supply current, the "
        "output amplitude and the core PMOS V_SG, one value a carrier period, "
        "with their band settles and overshoots at the five corners. make "
        "enable draws the waveforms into doc/laor_enable.png.",
        (Run(("function",), FIVE),),
        ("enable_ns", "idd_settle_ns", "amplitude_settle_ns", "vsg_settle_ns",
         "idd_overshoot_pct", "amplitude_overshoot_pct", "idd_off_ua", "idd_ma",
         "gain_db")),
    "im3_decomposition": Study(
        "IM3 of the model by its terms",
        "The Verilog-A model, fitted at each corner from its block runs, in "
        "the two-tone bench at -30 dBm per tone, once as fitted and once with "
        "each group of its terms set to zero in a copy of its card: the PMOS "
        "removed, the NMOS a2, a3, a5 and a4 with a5, the gate capacitances' "
        "bias terms, the PMOS V_SD terms, and orders of the PMOS and cascode "
        "laws' own Taylor series (b and d). Levels are IM3 phasors at the "
        "side of worse IIP3, in dB against the whole model's tone; shares are "
        "projections on the whole model's IM3. The second run scales the "
        "PMOS law's ispec from 0.25 to 2; the third runs the transistors with "
        "and without the core PMOS (ds_benefit, on the leaf schematics) for "
        "the angle between the NMOS IM3 and the PMOS share that the model's "
        "first lines give.",
        (Run(("decompose",), FIVE),
         Run(("decompose_scaling",), FIVE),
         Run(("ds_benefit",), FIVE)),
        ("iip3_whole_dbm", "iip3_nmos_dbm", "iip3_gain_db", "im3_whole_dbc", "im3_nmos_dbc",
         "im3_pmos_dbc", "im3_angle_deg", "im3_cubic_dbc", "im3_cubic_nmos_dbc",
         "im3_cubic_pmos_dbc", "cubic_angle_deg", "cubic_share_pct", "im3_second_dbc",
         "second_share_pct", "im3_all_fifth_dbc", "all_fifth_share_pct", "crossed_share_pct",
         "im3_linear_cascode_dbc", "im3_linear_cascode_nmos_dbc", "im3_linear_cascode_pmos_dbc",
         "linear_cascode_angle_deg", "a2_share_pct", "a2_network_share_pct", "a3_share_pct",
         "fifth_share_pct", "a5_share_pct", "b2_share_pct", "b3_share_pct",
         "pmos_fifth_share_pct", "d2_share_pct", "d3_share_pct", "cascode_nonlinear_share_pct",
         "gate_caps_share_pct", "sd_share_pct", "series_error_pct",
         "iip3_ispec_25pct_dbm", "iip3_ispec_50pct_dbm", "iip3_ispec_75pct_dbm",
         "iip3_ispec_100pct_dbm", "iip3_ispec_125pct_dbm", "iip3_ispec_150pct_dbm",
         "iip3_ispec_200pct_dbm", "best_scale", "best_iip3_dbm", "best_pmos_current_ua",
         "null_scale", "cubic_scale", "best_over_cubic", "cubic_pmos_current_ua", "pmos_current_ua",
         "nmos_current_ma", "a1", "a2", "a3", "a3_over_a1", "b1", "b2", "b3", "b3_over_b1",
         "pmos_drive", "cubic_ratio", "iip3_with_dbm", "iip3_without_dbm", "vsg_tone_mv"),
        transposed=True),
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


_MORE        = re.compile(r" and \d+ more$")
_LOG_FIGURE  = re.compile(r"^(\w+) = (\S+)$")


def complete(out: Path, results: Results) -> Results:
    """Results whose line signoff cut short ('... and N more'), with all
    their figures from the command bench's own log in the run folder; the
    figures shown must agree with it."""
    completed: Results = []
    for bench, where, figures in results:
        if not any(_MORE.search(value) for value in figures.values()):
            completed.append((bench, where, figures))
            continue
        log = out / "spec" / bench / where / "command.log"
        if not log.is_file():
            raise ValueError(f"{bench} {where}: figures cut short and no {log}")
        full = dict(match.groups() for match in map(_LOG_FIGURE.match,
                                                    log.read_text().splitlines()) if match)
        for name, value in figures.items():
            if full.get(name) != _MORE.sub("", value):
                raise ValueError(f"{log}: {name} is {full.get(name)}, signoff printed {value}")
        completed.append((bench, where, full))
    return completed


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


# ============================================================================
# Shadow kit
# ============================================================================

_MODEL_CARD = re.compile(r"^\s*\.model\s+(\S+)", re.IGNORECASE)
_NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def edit_cards(text: str, edits: tuple[CardEdit, ...], name: str = "cards") -> str:
    """The cards with each edit's values scaled; raises ValueError when an
    edit changes another number of values than its count, none included."""
    lines = text.splitlines()
    for edit in edits:
        pattern = re.compile(rf"(?<![\w.])({re.escape(edit.parameter)}\s*=\s*)({_NUMBER})",
                             re.IGNORECASE)
        model, hits = "", 0
        for index, line in enumerate(lines):
            card = _MODEL_CARD.match(line)
            if card:
                model = card.group(1).lower().removesuffix("_rf").removesuffix("_psp")
            if edit.models and model not in edit.models:
                continue
            lines[index], found = pattern.subn(
                lambda m: f"{m.group(1)}{float(m.group(2)) * edit.scale:.5e}", lines[index])
            hits += found
        if hits != edit.count:
            inside = f" in {', '.join(edit.models)}" if edit.models else ""
            raise ValueError(f"{name}: {hits} values of {edit.parameter}{inside} found, "
                             f"expected {edit.count}")
    return "\n".join(lines) + "\n"


def shadow_kit(target: Path, edits: tuple[CardEdit, ...]) -> Path:
    """A PDK_ROOT whose ihp-sg13g2 links to the kit, with its ngspice
    folder copied and the edits made in the copy's model cards."""
    kit    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shadow = target / "ihp-sg13g2"
    if target.exists():
        shutil.rmtree(target)
    (shadow / "libs.tech").mkdir(parents=True)
    for entry in kit.iterdir():
        if entry.name != "libs.tech":
            (shadow / entry.name).symlink_to(entry)
    for entry in (kit / "libs.tech").iterdir():
        if entry.name != "ngspice":
            (shadow / "libs.tech" / entry.name).symlink_to(entry)
    shutil.copytree(kit / "libs.tech/ngspice", shadow / "libs.tech/ngspice", symlinks=True)

    models = shadow / "libs.tech/ngspice/models"
    for file in sorted({edit.file for edit in edits}):
        cards = models / file
        # a link would lead the edit back into the kit
        if cards.is_symlink() or not cards.is_file():
            raise ValueError(f"{cards}: not a plain file of the copy")
        chosen = tuple(edit for edit in edits if edit.file == file)
        cards.write_text(edit_cards(cards.read_text(), chosen, str(cards)))
    return target


def describe(edits: tuple[CardEdit, ...]) -> str:
    """The edits in words, for the record."""
    parts = []
    for file in sorted({edit.file for edit in edits}):
        terms = []
        for edit in (e for e in edits if e.file == file):
            value = "held at 0" if edit.scale == 0 else f"scaled by {edit.scale:g}"
            inside = f" in {', '.join(edit.models)}" if edit.models else ""
            terms.append(f"{edit.parameter}{inside} {value}")
        parts.append(f"{file}: {', '.join(terms)}")
    return "Kit cards edited, " + "; ".join(parts) + "."


def command_of(run: Run, out: Path, cores: int) -> list[str]:
    command = ["signoff", "sim", CONFIG, *run.benches, "--corner", run.corners,
               "--samples", str(run.samples), "-j", str(cores), "--out", str(out)]
    if run.at:
        command += ["--at", run.at]
    if run.schematic:
        command.append("--schematic")
    if run.netlist:
        command += ["-D", f"netlist={run.netlist}", "-D", f"amp={run.netlist}/laor_amp.spice"]
    if run.variant:
        folder   = Path(f"{out}_amp")
        command += ["-D", f"amp={folder}/laor_amp.spice",
                    "-D", f"extracted={folder}/laor_amp.sim.spice"]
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

def _simple_table(rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule   = "  ".join("=" * w for w in widths)
    body   = ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    return [rule, body[0], rule, *body[1:], rule]


def table(results: Results, first: tuple[str, ...]) -> list[str]:
    names = [n for n in first if any(n in r[2] for r in results)]
    names += sorted({n for r in results for n in r[2]} - set(names))
    rows  = [["Bench", "Where", *names]]
    rows += [[bench, where, *(figures.get(n, "") for n in names)]
             for bench, where, figures in results]
    return _simple_table(rows)


def grid_table(collected: list[tuple[Run, Results]], grid: tuple[str, str],
               planned: int) -> list[str]:
    """One bench's figure with a line for each run and setting and a column
    for each corner, for the runs of that bench, blank where a run did not
    go; the last line names the best line at each corner, and each line's
    worst corner is given. A failed run, or a result without the figure,
    fails."""
    bench, figure = grid
    if len(collected) != planned:
        raise ValueError(f"{planned - len(collected)} of {planned} runs failed")
    lines: dict[str, dict[str, float]] = {}
    corners: list[str] = []
    for run, results in collected:
        if bench not in run.benches:
            continue
        for name, where, figures in results:
            if name != bench:
                continue
            corner, _, setting = where.partition(" ")
            label = ", ".join(part for part in (run.label, setting) if part) or "as drawn"
            if figure not in figures:
                raise ValueError(f"{label}: no {figure} at {corner}")
            lines.setdefault(label, {})[corner] = float(figures[figure])
            if corner not in corners:
                corners.append(corner)
    rows = [["Run", *corners, "Worst"]]
    rows += [[label, *(f"{found[c]:.2f}" if c in found else "" for c in corners),
              f"{min(found.values()):.2f}"] for label, found in lines.items()]
    best = [max((label for label in lines if c in lines[label]),
                key=lambda label: lines[label][c]) for c in corners]
    rows.append(["Best", *best, ""])
    return ["", f"{bench}'s {figure} by run and corner; the last line names the line of "
            "the highest value at each corner:", "", *_simple_table(rows)]


def transposed_table(results: Results, first: tuple[str, ...]) -> list[str]:
    """As table, one line a figure and one column a bench and corner."""
    names = [n for n in first if any(n in r[2] for r in results)]
    names += sorted({n for r in results for n in r[2]} - set(names))
    benches = {bench for bench, _, _ in results}
    heads = [where if len(benches) == 1 else f"{bench} {where}" for bench, where, _ in results]
    rows  = [["Figure", *heads]]
    rows += [[name, *(figures.get(name, "") for _, _, figures in results)] for name in names]
    return _simple_table(rows)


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
    lines  = ["", "Points, model and transistors:", "", *_simple_table(rows)]
    if shallow:
        lines += ["", "Points whose IM3 lies less than 20 dB above the numeric floor:", ""]
        lines += [f"- {item}" for item in shallow]
    return lines


def samples_of(values: Path, row: str) -> dict[str, list[float]]:
    """One row's mismatch samples in a run's values.csv, by corner."""
    found: dict[str, list[float]] = {}
    with open(values, newline="") as handle:
        for line in csv.DictReader(handle):
            match = re.fullmatch(r"(\S+) sample (\d+)", line["where"])
            if line["row"] == row and match:
                found.setdefault(match.group(1), []).append(float(line["value"]))
    if not found:
        raise ValueError(f"{values}: no samples of row {row}")
    return found


def spread_table(runs: list[tuple[Run, Path]], row: str, planned: int) -> list[str]:
    """Mean and sigma (n - 1) of one row's samples in each run, and the
    root sum of squares of the runs on an edited kit beside the full draw."""
    if len(runs) != planned:
        raise ValueError(f"{planned - len(runs)} of {planned} runs failed")
    unit   = ""
    rows   = [["Run", "Draws on", "Corner", "Samples", "Mean", "Sigma", "Sigma/mean (%)"]]
    ratios: dict[str, tuple[list[float], list[float]]] = {}
    for number, (run, out) in enumerate(runs, 1):
        values = out / "spec/values.csv"
        with open(values, newline="") as handle:
            units = {line["unit"] for line in csv.DictReader(handle) if line["row"] == row}
        unit = unit or ", ".join(sorted(units))
        for corner, samples in samples_of(values, row).items():
            if len(samples) != run.samples:
                raise ValueError(f"{values}: {len(samples)} samples at {corner}, "
                                 f"expected {run.samples}")
            mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
            rows.append([str(number), run.label or "all draws", corner, str(len(samples)),
                         f"{mean:.4g}", f"{sigma:.3g}", f"{100 * sigma / mean:.2f}"])
            whole, parts = ratios.setdefault(corner, ([], []))
            (parts if run.kit else whole).append(100 * sigma / mean)
    lines = ["", f"Spread of row {row} ({unit}) in each run, from its spec/values.csv:", "",
             *_simple_table(rows)]
    for corner, (whole, parts) in ratios.items():
        if whole and len(parts) > 1:
            total = math.sqrt(sum(part ** 2 for part in parts))
            lines += ["", f"At {corner} the runs on an edited kit add in quadrature to "
                      f"{total:.2f} % of the mean, against {whole[0]:.2f} % with all draws."]
    return lines


def shares_table(folder: Path, bench: str) -> list[str]:
    """Each device's change of the figure for one sigma of its threshold and
    of its mobility, largest share first, and the shares summed by cell,
    from the shares.json that laor.mismatch_devices leaves."""
    files = sorted(folder.glob(f"spec/{bench}/*/shares.json"))
    if not files:
        raise ValueError(f"{folder}: no shares.json of the {bench} bench")
    lines = []
    for path in files:
        data    = json.loads(path.read_text())
        devices = sorted(data["devices"], key=lambda d: -d["share_pct"])
        rows    = [["Device", "Cell", "Model", "W x L (um)", "m", "Sigma VT (mV)",
                    "VT (%)", "Mobility (%)", "Share (%)"]]
        for device in devices:
            rows.append([device["path"], device["cell"], device["model"],
                         f"{device['w_um']:g} x {device['l_um']:g}", f"{device['m']:g}",
                         f"{device['sigma_vt_mv']:.3g}", f"{device['vt_pct']:+.3f}",
                         f"{device['mobility_pct']:+.3f}", f"{device['share_pct']:.1f}"])
        cells: dict[str, float] = {}
        for device in devices:
            cells[device["cell"]] = cells.get(device["cell"], 0.0) + device["share_pct"]
        cell_rows = [["Cell", "Share (%)", "Sigma (%)"]]
        for cell, share in sorted(cells.items(), key=lambda item: -item[1]):
            own = sum(d["vt_pct"] ** 2 + d["mobility_pct"] ** 2
                      for d in devices if d["cell"] == cell)
            cell_rows.append([cell, f"{share:.1f}", f"{math.sqrt(own):.2f}"])
        lines += ["", f"At {data['corner']}: {data['figure']} = {data['nominal']:.5g}; one "
                  "sigma of each draw moves it by the percentages below, and the devices' "
                  f"changes add in quadrature to {data['sigma_pct']:.2f} % "
                  f"({len(devices)} devices, {data['runs']} runs):", "",
                  *_simple_table(rows),
                  "", "The shares summed by cell:", "", *_simple_table(cell_rows)]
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

    spreads:   list[tuple[Run, Path]] = []
    collected: list[tuple[Run, Results]] = []
    for index, run in enumerate(study.runs):
        environment = dict(os.environ)
        out         = OUT / f"{args.name}_{index}"
        if run.netlist:
            rfmode_netlist(Path(run.netlist))
        if run.variant:
            write_variant(Path(f"{out}_amp"), run.variant)
        if run.kit:
            try:
                kit = shadow_kit(OUT / f"{args.name}_{index}_kit", run.kit)
            except (ValueError, OSError) as error:
                lines += ["", f"Run {index + 1} ({run.label or 'edited kit'}) not run, "
                          "its kit copy failed:", "", f"- ``{error}``"]
                failed = True
                continue
            environment["PDK_ROOT"] = str(kit.resolve())
        command = command_of(run, out, args.cores)
        start   = time.monotonic()
        done    = subprocess.run(command, capture_output=True, text=True, env=environment)
        seconds = time.monotonic() - start
        text    = done.stdout + done.stderr
        try:
            results, missed, failures = parse_output(text)
            results = complete(out, results)
        except ValueError as error:
            results, missed, failures = [], [], [str(error)]
        if done.returncode != 0 and not missed and not failures:
            failures = text.splitlines()[-3:] or [f"exit {done.returncode}"]
        prefix = f"PDK_ROOT={environment['PDK_ROOT']} " if run.kit else ""
        edits  = f" {describe(run.kit)}" if run.kit else ""
        lines += ["", "Command::", "", "    " + prefix + " ".join(command), "",
                  f"View: {view_of(text)}.{edits} Wall time {seconds:.0f} s on {args.cores} cores.", ""]
        if results:
            lines += (transposed_table if study.transposed else table)(results, study.figures)
        if study.sweep and not failures:
            try:
                lines += sweep_table(out, study.sweep)
            except (ValueError, KeyError, OSError) as error:
                failures = [f"sweep table: {error}"]
        if study.shares and not failures:
            try:
                lines += shares_table(out, study.shares)
            except (ValueError, KeyError, OSError) as error:
                failures = [f"shares table: {error}"]
        if missed:
            lines += ["", "Rows missed:", ""]
            lines += [f"- {line.strip()}" for line in missed]
        if failures:
            lines += ["", f"Failed (exit {done.returncode}):", ""]
            lines += [f"- ``{line.strip()}``" for line in failures]
        else:
            spreads.append((run, out))
            collected.append((run, results))
        failed |= bool(failures)

    if study.grid[0]:
        try:
            lines += grid_table(collected, study.grid, len(study.runs))
        except ValueError as error:
            lines += ["", "Failed:", "", f"- ``grid table: {error}``"]
            failed = True

    if study.spread:
        try:
            lines += spread_table(spreads, study.spread, len(study.runs))
        except (ValueError, KeyError, OSError) as error:
            lines += ["", "Failed:", "", f"- ``spread table: {error}``"]
            failed = True

    DOCUMENT.write_text(replace_section(DOCUMENT.read_text(), args.name, lines))
    print(f"{DOCUMENT}: section {args.name} written{', with failures' if failed else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
