# ============================================================================
# variants.py   laor_amp netlists with the canceller's parts changed
# ============================================================================
"""Copies of laor_amp's schematic netlist and of its merged extraction with
one canceller part changed alike in both, so that signoff's device check
still pairs them: the PMOS bias's always-on leg in fingers, the
core PMOS removed, or C_c or C_b redrawn square. For recorded sweeps only;
the product's netlists are never edited.

    python3 -m laor.variants OUT --legs 16 [--remove-pmos] [--cc 4.2] [--cb 2.5]
"""

from __future__ import annotations

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

__all__ = ["Variant", "VariantError", "apply", "write", "main"]

SCHEMATIC = Path("build/layout/laor_amp.spice")
EXTRACTED = Path("build/layout/laor_amp.sim.spice")


class VariantError(ValueError):
    """A netlist line to change that is missing or not unique."""


@dataclass(frozen=True)
class Variant:
    legs:        int | None   = None    # always-on leg fingers
    remove_pmos: bool         = False
    cc_um:       float | None = None    # C_c side
    cb_um:       float | None = None    # C_b side

    def label(self) -> str:
        parts = []
        if self.legs is not None:
            parts.append(f"legs={self.legs}")
        if self.remove_pmos:
            parts.append("pmos=removed")
        if self.cc_um is not None:
            parts.append(f"cc={self.cc_um:g}um")
        if self.cb_um is not None:
            parts.append(f"cb={self.cb_um:g}um")
        return ",".join(parts) or "as drawn"


# ----------------------------------------------------------------------------
# Line patterns: schematic, then extraction
# ----------------------------------------------------------------------------
# The extraction names nets in lower case inside the cell and may swap a
# MOS's drain and source, so each pattern takes both orders.
LEG  = (r"^XMLEG LEG PREF VSS VSS sg13_lv_nmos .*$",
        r"^X\w+ (?:VSS PREF xpbias_leg|xpbias_leg PREF VSS) VSS sg13_lv_nmos .*$")
PMOS = (r"^XMP VSS PG OUT OUT sg13_lv_pmos .*$",
        r"^X\w+ (?:OUT pg VSS|VSS pg OUT) OUT sg13_lv_pmos .*$")
CC   = (r"^XCC PG G cap_cmim .*$",
        r"^X\w+ (?:pg G|G pg) cap_cmim .*$")
CB   = (r"^XCB PG OUT cap_cmim .*$",
        r"^X\w+ (?:pg OUT|OUT pg) cap_cmim .*$")


def _one(text: str, pattern: str) -> re.Match:
    found = list(re.finditer(pattern, text, flags=re.MULTILINE))
    if len(found) != 1:
        raise VariantError(f"{len(found)} lines match {pattern!r}, expected exactly one")
    return found[0]


def _replace(text: str, pattern: str, edit) -> str:
    match = _one(text, pattern)
    return text[:match.start()] + edit(match.group(0)) + text[match.end():]


def _set(line: str, key: str, value: str) -> str:
    edited, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
    if count != 1:
        raise VariantError(f"no single {key}= in {line!r}")
    return edited


def _finger_um(line: str) -> float:
    """One finger's width of a schematic MOS line, w over ng."""
    width = re.search(r"\bw=([0-9.]+)u\b", line)
    fingers = re.search(r"\bng=(\d+)\b", line)
    if not width or not fingers:
        raise VariantError(f"no w= in um and ng= in {line!r}")
    return float(width.group(1)) / int(fingers.group(1))


def apply(schematic: str, extracted: str, variant: Variant) -> tuple[str, str]:
    """The two netlists with the variant's changes."""
    texts = [schematic, extracted]
    for index, text in enumerate(texts):
        if variant.legs is not None:
            if variant.legs < 1:
                raise VariantError("the always-on leg needs at least one finger")
            if index == 0:
                text = _replace(text, LEG[0], lambda line: _set(_set(
                    line, "w", f"{_finger_um(line) * variant.legs:.4g}u"), "ng",
                    str(variant.legs)))
            else:
                text = _replace(text, LEG[1], lambda line: _set(line, "m", str(variant.legs)))
        if variant.remove_pmos:
            text = _replace(text, PMOS[index], lambda line: "* removed: " + line)
        for side, patterns in ((variant.cc_um, CC), (variant.cb_um, CB)):
            if side is not None:
                text = _replace(text, patterns[index], lambda line: _set(_set(
                    line, "w", f"{side:g}u"), "l", f"{side:g}u"))
        texts[index] = text
    return texts[0], texts[1]


def write(folder: Path, variant: Variant, schematic: Path = SCHEMATIC,
          extracted: Path = EXTRACTED) -> tuple[Path, Path]:
    """Writes the variant's laor_amp.spice and laor_amp.sim.spice in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = apply(schematic.read_text(), extracted.read_text(), variant)
    paths = (folder / "laor_amp.spice", folder / "laor_amp.sim.spice")
    for path, text in zip(paths, texts):
        path.write_text(f"* variant of laor_amp: {variant.label()} (laor.variants)\n" + text)
    return paths


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m laor.variants")
    parser.add_argument("out", type=Path)
    parser.add_argument("--legs", type=int)
    parser.add_argument("--remove-pmos", action="store_true")
    parser.add_argument("--cc", type=float, help="C_c side in um")
    parser.add_argument("--cb", type=float, help="C_b side in um")
    args = parser.parse_args(argv)
    paths = write(args.out, Variant(args.legs, args.remove_pmos, args.cc, args.cb))
    print(" ".join(str(path) for path in paths))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
