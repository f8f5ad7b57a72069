# ============================================================================
# cancel.py   IIP3 with the CANCEL pin high and low
# ============================================================================
"""Runs the two-tone bench twice on the netlists that signoff hands it: once
with the CANCEL pin high (cancel = 1) and once low (cancel = 0), the one
parameter line of the deck set and nothing else changed. Measures both
intercepts as ds_benefit does (the same tones, settle, window and floor
check) and prints them, their difference, and the core PMOS current of each
run from an operating point taken before its transient. Exits non-zero when
a simulation or a measurement fails, or when the deck does not hold exactly
one cancel line and one tran line."""

from __future__ import annotations

import re
from pathlib import Path

from laor.command import bench_body, print_figures, run, signoff_inputs
from laor.ds_benefit import simulate
from laor.netlist import NetlistError

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BENCH     = Path("bench/twotone.sp")
SETTINGS  = (("cancel_on", 1), ("cancel_off", 0))
STAGE     = "xdut.xamp"              # laor_amp in the two-tone deck

_CANCEL_LINE = re.compile(r"^[ \t]*\.param[ \t]+cancel[ \t]*=.*$", re.MULTILINE | re.IGNORECASE)
_TRAN_LINE   = re.compile(r"^([ \t]*tran\b.*)$", re.MULTILINE | re.IGNORECASE)


# ============================================================================
# Deck edits
# ============================================================================

def set_cancel(body: str, value: int) -> str:
    """The deck with its one '.param cancel = ...' line set to value."""
    out, count = _CANCEL_LINE.subn(f".param cancel = {value}", body)
    if count != 1:
        raise ValueError(f"{count} lines set cancel in the two-tone deck, expected exactly one")
    return out


def add_operating_point(body: str, vector: str) -> str:
    """An operating point that prints vector, just before the one tran."""
    out, count = _TRAN_LINE.subn(lambda m: f"op\nprint {vector}\n{m.group(1)}", body)
    if count != 1:
        raise ValueError(f"{count} tran lines in the two-tone deck, expected exactly one")
    return out


def core_pmos_current(cells: str) -> str:
    """The ngspice vector of the core PMOS's drain current: the PMOS with its
    gate on PG and its body on OUT, in an extracted laor_amp, or laor_core's
    XMP on the schematics."""
    for subckt, prefix in (("laor_amp", STAGE), ("laor_core", STAGE + ".xcore")):
        body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", cells,
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            continue
        names = []
        for line in body.group(0).splitlines():
            words = line.lower().split()
            if len(words) > 5 and words[0][0] == "x" and words[5] == "sg13_lv_pmos" \
                    and words[2] == "pg" and words[4] == "out":
                names.append(words[0])
        if len(names) == 1:
            return f"@n.{prefix}.{names[0]}.nsg13_lv_pmos[ids]"
        if names:
            raise NetlistError(f"{subckt}: {len(names)} PMOS with gate PG and body OUT")
    raise NetlistError("no PMOS with gate PG and body OUT in laor_amp or laor_core")


def printed_value(log: str, vector: str) -> float:
    """The one value that ngspice printed for vector."""
    found = re.findall(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{vector} printed {len(found)} times, expected once")
    return float(found[0])


# ============================================================================
# Bench
# ============================================================================

def main() -> int:
    root   = Path.cwd()
    folder, header, cells = signoff_inputs()
    vector = core_pmos_current(cells)
    body   = add_operating_point(bench_body(BENCH, root, cells), vector)

    iip3, pmos = {}, {}
    for name, value in SETTINGS:
        result, _ = simulate(folder / name, header, cells, set_cancel(body, value))
        iip3[value] = result.iip3_dbm
        pmos[value] = abs(printed_value((folder / name / "run.log").read_text(), vector))

    print_figures([("iip3_on_dbm",         iip3[1]),
                   ("iip3_off_dbm",        iip3[0]),
                   ("iip3_cancel_gain_db", iip3[1] - iip3[0])], ".2f")
    print_figures([("pmos_on_ua",          1e6 * pmos[1]),
                   ("pmos_off_ua",         1e6 * pmos[0])], ".4g")
    return 0


if __name__ == "__main__":
    run(main, "cancel")
