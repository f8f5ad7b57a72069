# ============================================================================
# ds_benefit.py   IIP3 with and without the core PMOS
# ============================================================================
"""Runs the two-tone bench twice on the leaf schematics: once whole, once
with the core PMOS (instance XMP of laor_core) deleted, at the same NMOS
bias. Prints both intercepts and their difference, the angle between the
NMOS IM3 and the PMOS share of it at the worse side, and the PMOS V_SG per
tone. Exits non-zero when a simulation or a measurement fails, or when the
deletion does not remove exactly one line."""

from __future__ import annotations

import re
import sys
from pathlib import Path

from laor.command import ngspice, print_figures, run, signoff_inputs
from laor.netlist import expand_includes, remove_instance
from laor.traces import transient_traces
from laor.twotone import (TwoToneResult, ToneSpectrum, im3_share_angle_deg,
                          measure_iip3, tone_amplitudes, tone_spectrum)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BENCH       = Path("bench/twotone.sp")
CELL        = "laor_core"
INSTANCE    = "XMP"
TONES_HZ    = (910e6, 920e6)
PIN_DBM     = -30.0
SETTLE_S    = 200e-9
WINDOW_S    = 200e-9
MINUTES     = 20

# Core PMOS source and gate as the schematic netlist names them.
SOURCE_NODE = "v(xdut.out)"
GATE_NODE   = "v(xdut.xamp.pg)"


def add_probes(body: str, vectors: list[str]) -> str:
    """Add vectors to the deck's one save line and its one raw-file write."""
    out = body
    for pattern in (r"^(\s*save\b.*)$", r"^(\s*write\s+twotone\.raw\b.*)$"):
        out, count = re.subn(pattern, lambda m: m.group(1) + " " + " ".join(vectors),
                             out, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise ValueError(f"{count} lines match {pattern!r} in the two-tone "
                             "deck, expected exactly one")
    return out


def simulate(folder: Path, header: str, cells: str,
             body: str) -> tuple[TwoToneResult, ToneSpectrum]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    deck = "\n".join([f"laor two-tone, {folder.name}", header, ".include cells.spice", body])
    ngspice(folder, deck, MINUTES)
    time, output = transient_traces(folder / "twotone.raw", "time", "v(rfout)")
    result = measure_iip3(time, output, *TONES_HZ, PIN_DBM, SETTLE_S, WINDOW_S)
    if result.im3_dbc - result.floor_dbc < 20:
        raise RuntimeError(f"{folder.name}: numeric floor within 20 dB of the IM3")
    spectrum = tone_spectrum(time, output, *TONES_HZ, SETTLE_S, WINDOW_S)
    return result, spectrum


def source_gate_mv(time, source, gate) -> float:
    """Larger per-tone amplitude of v(out) - v(pg), in mV."""
    return 1e3 * max(tone_amplitudes(time, source - gate, *TONES_HZ, SETTLE_S, WINDOW_S))


def main() -> int:
    root    = Path.cwd()
    run, header, cells = signoff_inputs()
    body    = expand_includes(root / BENCH, root).split("\n", 1)[1]

    without, removed = remove_instance(cells, CELL, INSTANCE)
    print(f"removed: {removed.strip()}", file=sys.stderr)

    probed = add_probes(body, [SOURCE_NODE, GATE_NODE])
    with_pmos, with_spectrum       = simulate(run / "with_pmos", header, cells, probed)
    without_pmos, without_spectrum = simulate(run / "without_pmos", header, without, body)
    probes = transient_traces(run / "with_pmos" / "twotone.raw", "time", SOURCE_NODE, GATE_NODE)

    angle = im3_share_angle_deg(without_spectrum, with_spectrum, with_pmos.worse_side)
    figures = [("iip3_with_dbm",    with_pmos.iip3_dbm),
               ("iip3_without_dbm", without_pmos.iip3_dbm),
               ("iip3_gain_db",     with_pmos.iip3_dbm - without_pmos.iip3_dbm),
               ("im3_angle_deg",    angle),
               ("vsg_tone_mv",      source_gate_mv(*probes))]
    print_figures(figures, ".2f")
    return 0


if __name__ == "__main__":
    run(main, "ds_benefit")
