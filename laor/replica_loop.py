# ============================================================================
# replica_loop.py   loop gain of a replica bias by double injection
# ============================================================================
"""Opens the loop of a replica bias with a series voltage probe and a shunt
current probe, runs bench/replica_loop.sp on the whole stage and prints its
loop figures:

    python3 -m laor.replica_loop                  NMOS replica, at the gate of XMR of laor_nbias
    python3 -m laor.replica_loop --loop pmos      PMOS replica, at the drain of XMSENSE_CASCODE
                                                  of laor_pbias, the hold amplifier's output

The PMOS replica's source follows OUT, so a second loop runs from PR through
PG, the core PMOS and the choke back to the replica's source. Both loops pass
the hold amplifier's output, and only there does the probe read the loop gain
of the whole bias; at the replica's gate it reads the main loop divided by
one minus the second, which turns negative once the second exceeds one.

Exits non-zero when the probe does not go in at exactly one instance or a
simulation fails."""

from __future__ import annotations

import argparse
import cmath
import math
import sys
from pathlib import Path

from laor.command import ngspice, run, signoff_inputs
from laor.netlist import NetlistError, expand_includes, find_instance

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
BENCH    = Path("bench/replica_loop.sp")
DRAIN    = 1                  # terminal indices: d g s b
GATE     = 2
PROBE    = "LOOP_PROBE"
MINUTES  = 10


class Loop:
    """Where a replica loop opens, and the prefix of its figures."""

    def __init__(self, cell: str, instance: str, terminal: int, path: str, prefix: str):
        self.cell, self.instance, self.terminal = cell, instance, terminal
        self.path, self.prefix = path, prefix


LOOPS = {
    "nmos": Loop("laor_nbias", "XMR", GATE, "xdut.xamp.xnbias", "replica_loop"),
    "pmos": Loop("laor_pbias", "XMSENSE_CASCODE", DRAIN, "xdut.xamp.xpbias",
                 "pmos_replica_loop"),
}


def insert_probe(text: str, subckt: str, instance: str, terminal: int) -> tuple[str, str]:
    """Move one terminal of one instance onto PROBE and join it back through
    VLOOP, + on the loop's input side, with ILOOP injecting on its return
    side. A gate is the loop's input and its net the return; a drain drives
    its net, so there the net is the input and PROBE the return.

    Raises NetlistError unless the subcircuit is defined once and holds
    exactly one instance of that name on a single line."""
    lines = text.splitlines()
    group = find_instance(text, subckt, instance)
    if len(group) != 1:
        raise NetlistError(f"{instance} continues on a second line")
    number = group[0]
    words = lines[number].split()
    net   = words[terminal]
    words[terminal] = PROBE
    lines[number] = " ".join(words)
    loop_input, loop_return = sides(terminal, net)
    lines[number + 1:number + 1] = [f"VLOOP {loop_input} {loop_return} dc 0 ac 0",
                                    f"ILOOP 0 {loop_return} dc 0 ac 0"]
    return "\n".join(lines) + "\n", net


def sides(terminal: int, net: str) -> tuple[str, str]:
    """The loop's input and return nodes at a probe on this terminal."""
    if terminal == GATE:
        return PROBE, net
    if terminal == DRAIN:
        return net, PROBE
    raise NetlistError(f"a loop opens at a gate or a drain, not terminal {terminal}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="laor.replica_loop")
    parser.add_argument("--loop", choices=sorted(LOOPS), default="nmos")
    loop   = LOOPS[parser.parse_args(argv).loop]
    root   = Path.cwd()
    run_folder, header, cells = signoff_inputs()
    folder = run_folder / loop.prefix
    body   = expand_includes(root / BENCH, root).split("\n", 1)[1]

    opened, net = insert_probe(cells, loop.cell, loop.instance, loop.terminal)
    print(f"probe: {loop.instance} of {loop.cell}, terminal {loop.terminal} moved from "
          f"{net} to {PROBE}",
          file=sys.stderr)

    # The bench reads the probe's place from these variables.
    loop_input, loop_return = sides(loop.terminal, net)
    where = [".control",
             f"set loop_vsource = v.{loop.path}.vloop",
             f"set loop_isource = i.{loop.path}.iloop",
             f"set loop_return  = {loop.path}.{loop_return.lower()}",
             f"set loop_input   = {loop.path}.{loop_input.lower()}",
             ".endc"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(opened)
    ngspice(folder, "\n".join(["laor replica loop", header, ".include cells.spice",
                               *where, body]), MINUTES)

    figures = loop_figures(read_loop(folder / "replica_loop.txt"), loop.prefix)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


# ============================================================================
# Loop figures
# ============================================================================

def read_loop(path: Path) -> list[tuple[float, complex]]:
    """Frequency and T from ngspice's wrdata of one complex vector."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 3:
            rows.append((float(words[0]), complex(float(words[1]), float(words[2]))))
    if len(rows) < 10:
        raise RuntimeError(f"{path}: {len(rows)} points of T")
    return rows


def loop_figures(rows: list[tuple[float, complex]],
                 prefix: str = "replica_loop") -> dict[str, float]:
    """Signed low-frequency gain, and the unity-gain crossing of least
    phase margin with that margin.

    A loop whose gain never crosses 1 cannot encircle -1; its margin is
    given as 180 degrees and its unity-gain frequency as 0."""
    unity, margin = 0.0, 180.0
    for (f0, t0), (f1, t1) in zip(rows, rows[1:]):
        if (abs(t0) >= 1) == (abs(t1) >= 1):
            continue
        share = math.log(abs(t0)) / (math.log(abs(t0)) - math.log(abs(t1)))
        turn  = cmath.phase(t1 / t0)
        value = t0 * cmath.exp(1j * share * turn)
        lag   = abs(math.degrees(cmath.phase(value)))
        if 180 - lag < margin:
            margin = 180 - lag
            unity  = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    return {f"{prefix}_gain": rows[0][1].real,
            f"{prefix}_unity_mhz": unity / 1e6,
            f"{prefix}_pm_deg": margin}


if __name__ == "__main__":
    run(main, "replica_loop")
