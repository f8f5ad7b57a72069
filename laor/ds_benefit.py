# ============================================================================
# ds_benefit.py   IIP3 with and without the core PMOS
# ============================================================================
"""Runs the two-tone bench twice on the leaf schematics: once whole, once
with the core PMOS (instance XMP of laor_core) deleted, at the same NMOS
bias. Prints both intercepts and their difference. Exits non-zero when a
simulation or a measurement fails, or when the deletion does not remove
exactly one line."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

from laor.netlist import expand_includes, remove_instance
from laor.rawfile import read_raw, vector
from laor.twotone import measure_iip3, transient_plot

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


def spiceinit() -> str:
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, header: str, cells: str, body: str) -> float:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "cells.spice").write_text(cells)
    deck = "\n".join([f"laor two-tone, {folder.name}", header, ".include cells.spice", body])
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    errors = [line for line in (folder / "run.log").read_text().splitlines()
              if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {errors[:3] or done.returncode}")
    plot = transient_plot(read_raw(folder / "twotone.raw"))
    result = measure_iip3(vector(plot, "time"), vector(plot, "v(rfout)"), *TONES_HZ,
                          PIN_DBM, SETTLE_S, WINDOW_S)
    if result.im3_dbc - result.floor_dbc < 20:
        raise RuntimeError(f"{folder.name}: numeric floor within 20 dB of the IM3")
    return result.iip3_dbm


def main() -> int:
    root    = Path.cwd()
    run     = Path(os.environ["SIGNOFF_DIR"])
    header  = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells   = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body    = expand_includes(root / BENCH, root).split("\n", 1)[1]

    without, removed = remove_instance(cells, CELL, INSTANCE)
    print(f"removed: {removed.strip()}", file=sys.stderr)

    with_pmos    = simulate(run / "with_pmos", header, cells, body)
    without_pmos = simulate(run / "without_pmos", header, without, body)
    print(f"iip3_with_dbm = {with_pmos:.2f}")
    print(f"iip3_without_dbm = {without_pmos:.2f}")
    print(f"iip3_gain_db = {with_pmos - without_pmos:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"ds_benefit: {error}", file=sys.stderr)
        sys.exit(1)
