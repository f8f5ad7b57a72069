# ============================================================================
# mismatch_devices.py   core current against each device's mismatch
# ============================================================================
"""Runs the core_dc bench once as it is and four times a device: its
threshold (delvto) and its mobility factor (factuo) one sigma up and down,
the kit's sigmas over 1/sqrt(m w l). Prints the core current and the
devices' changes added in quadrature, and leaves shares.json with every
device's change. Exits non-zero when a run fails, an alter does not read
back, or a device has no mismatch card.

    python3 -m laor.mismatch_devices      (a command bench of signoff)
"""

from __future__ import annotations

import json
import math
import os
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from laor.command import bench_body, ngspice, print_figures, run, signoff_inputs
from laor.netlist import NetlistError

__all__ = ["Device", "spice_number", "mos_devices", "card_sigmas", "sigma_of",
           "perturbed", "figure_of", "main"]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BENCH   = Path("bench/core_dc.sp")
FIGURE  = "id_core_ma"
MINUTES = 5
CARDS   = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# Kit subcircuit: its mismatch card prefix and the device inside it.
MOS = {"sg13_lv_nmos": ("sg13g2_lv_nmos", "nsg13_lv_nmos"),
       "sg13_lv_pmos": ("sg13g2_lv_pmos", "nsg13_lv_pmos")}
TERMS = {"delvto": 0.0, "factuo": 1.0}         # parameter and its value without mismatch


# ============================================================================
# Devices of the deck
# ============================================================================

@dataclass(frozen=True)
class Device:
    path:  str          # instance path, as ngspice names it
    cell:  str          # subcircuit that holds it
    model: str
    w_um:  float
    l_um:  float
    m:     float

    @property
    def element(self) -> str:
        return f"n.{self.path}.{MOS[self.model][1]}"


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)


def _logical(text: str) -> list[list[str]]:
    lines: list[str] = []
    for line in text.splitlines():
        line = line.split(";")[0]
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def _subcircuits(text: str) -> dict[str, list[list[str]]]:
    """Instance lines by subcircuit, the deck's own under ''."""
    found: dict[str, list[list[str]]] = {"": []}
    inside = ""
    for words in _logical(text):
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            if inside in found:
                raise NetlistError(f"subcircuit {inside} is defined twice")
            found[inside] = []
        elif head == ".ends":
            inside = ""
        elif head.startswith("x"):
            found[inside].append(words)
    return found


def _split(words: list[str]) -> tuple[list[str], dict[str, str]]:
    params = {}
    nodes  = []
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            params[name.lower()] = value
        else:
            nodes.append(word)
    return nodes, params


def mos_devices(text: str) -> list[Device]:
    """Every kit MOS device under the deck's own instances, depth first.

    Raises NetlistError on a multiplier on a subcircuit of the project's,
    which would multiply the devices below it unseen."""
    cells   = _subcircuits(text)
    devices: list[Device] = []

    def walk(cell: str, prefix: str) -> None:
        for words in cells[cell]:
            nodes, params = _split(words)
            model = nodes[-1].lower()
            path  = f"{prefix}{words[0].lower()}"
            if model in MOS:
                devices.append(Device(path, cell, model, spice_number(params["w"]) * 1e6,
                                      spice_number(params["l"]) * 1e6,
                                      spice_number(params.get("m", "1"))))
            elif model in cells:
                if spice_number(params.get("m", "1")) != 1:
                    raise NetlistError(f"{path}: m on subcircuit {model}")
                walk(model, path + ".")
            elif model.startswith("sg13_"):
                raise NetlistError(f"{path}: no mismatch card known for {model}")

    walk("", "")
    if not devices:
        raise NetlistError("no kit MOS device in the deck")
    return devices


# ============================================================================
# Sigmas
# ============================================================================

def card_sigmas(text: str) -> dict[str, float]:
    """The .param values of the kit's mismatch card, by name."""
    found = {}
    for match in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE):
        found[match.group(1).lower()] = spice_number(match.group(2))
    return found


def sigma_of(device: Device, term: str, cards: dict[str, float]) -> float:
    """One sigma of a term, as the kit draws it: its card value over
    sqrt(m w l) in um2."""
    name = f"{MOS[device.model][0]}_{term}_mm"
    if name not in cards:
        raise KeyError(f"mismatch card has no {name}")
    return cards[name] / math.sqrt(device.m * device.w_um * device.l_um)


# ============================================================================
# Runs
# ============================================================================

def perturbed(body: str, device: Device, term: str, value: float) -> str:
    """The bench with one device parameter altered before its first
    analysis and read back into the log."""
    lines = body.splitlines()
    marks = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(marks) != 1:
        raise NetlistError(f"{len(marks)} .control lines in the bench, expected one")
    vector = f"@{device.element}[{term}]"
    lines[marks[0] + 1:marks[0] + 1] = [f"alter {vector} = {value:.6e}",
                                        f"let altered = {vector}",
                                        'echo "altered = $&altered"']
    return "\n".join(lines) + "\n"


def figure_of(log: str, name: str) -> float:
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise RuntimeError(f"{len(values)} lines of {name} in the log, expected one")
    value = float(values[0])
    if not math.isfinite(value):
        raise RuntimeError(f"{name} is {value}")
    return value


def simulate(folder: Path, header: str, body: str, altered: float | None = None) -> float:
    deck = "\n".join([f"laor mismatch devices, {folder.name}", header,
                      ".include ../cells.spice", body])
    log  = ngspice(folder, deck, MINUTES)
    if altered is not None:
        read = figure_of(log, "altered")
        if not math.isclose(read, altered, rel_tol=1e-5, abs_tol=1e-12):
            raise RuntimeError(f"{folder.name}: alter read back {read}, set {altered}")
    return figure_of(log, FIGURE)


def main() -> int:
    root   = Path.cwd()
    folder, header, cells = signoff_inputs()
    body    = bench_body(BENCH, root, cells)
    devices = mos_devices(cells + "\n" + body)
    sigmas  = card_sigmas(Path(os.environ["PDK_ROOT"], "ihp-sg13g2", CARDS).read_text())

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    nominal = simulate(folder / "nominal", header, body)
    rows, runs = [], 1
    for index, device in enumerate(devices):
        change = {}
        for term, rest in TERMS.items():
            sigma = sigma_of(device, term, sigmas)
            ends  = []
            for sign in (1, -1):
                value = rest + sign * sigma
                name  = f"{index:03d}_{term}_{'up' if sign > 0 else 'down'}"
                ends.append(simulate(folder / name, header,
                                     perturbed(body, device, term, value), value))
                runs += 1
            change[term] = 100 * (ends[0] - ends[1]) / (2 * nominal)
        rows.append({**asdict(device),
                     "sigma_vt_mv": 1e3 * sigma_of(device, "delvto", sigmas),
                     "sigma_mobility_pct": 100 * sigma_of(device, "factuo", sigmas),
                     "vt_pct": change["delvto"], "mobility_pct": change["factuo"]})

    total = sum(row["vt_pct"] ** 2 + row["mobility_pct"] ** 2 for row in rows)
    for row in rows:
        row["share_pct"] = 100 * (row["vt_pct"] ** 2 + row["mobility_pct"] ** 2) / total
    sigma_pct = math.sqrt(total)
    (folder / "shares.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "figure": FIGURE,
         "nominal": nominal, "sigma_pct": sigma_pct, "runs": runs, "devices": rows},
        indent=1) + "\n")
    largest = max(rows, key=lambda row: row["share_pct"])
    print_figures([(FIGURE, nominal), ("vt_mobility_sigma_pct", sigma_pct),
                   ("largest_share_pct", largest["share_pct"])], ".5g")
    return 0


if __name__ == "__main__":
    run(main, "mismatch_devices")
