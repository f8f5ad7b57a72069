# ============================================================================
# enable_plot.py   enable waveforms of several corners, one picture
# ============================================================================
"""Draw the enable waveforms that bench/function.sp writes, one line a corner.

The function bench writes enable_waves.dat into its run folder with ngspice's
wrdata, one row a carrier period of 915 MHz:

    after_enable_ns  time after EN reaches VDD, at the end of the period
    idd_ma           supply current, mean over the period
    rfout_rms_mv     rms at RFOUT about the period's mean
    vsg_mv           V_SG of the core PMOS, v(out) - v(pg), mean over the period

A source is a file or a folder that holds enable_waves.dat, optionally
preceded by LABEL=; without a label the folder's name is used, which is the
corner in signoff's run folders (spec/function/CORNER).

    python3 -m laor.enable_plot --out enable.png \\
        build/run/spec/function/tt build/run/spec/function/ss_cold
    python3 -m laor.enable_plot --out enable.png tt=one.dat ss_cold=two.dat
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = ["WAVES_FILE", "COLUMNS", "EnableWavesError", "EnableWaves",
           "read_waves", "resolve_source", "plot_enable", "main"]


# ============================================================================
# Format and limits
# ============================================================================

WAVES_FILE  = "enable_waves.dat"
COLUMNS     = ("after_enable_ns", "idd_ma", "rfout_rms_mv", "vsg_mv")
MAX_ROWS    = 5000
MAX_BYTES   = 150_000


# ============================================================================
# Reading
# ============================================================================

class EnableWavesError(ValueError):
    """A waves file that is missing, garbled or of the wrong form."""


@dataclass(frozen=True)
class EnableWaves:
    label:        str
    after_ns:     np.ndarray
    idd_ma:       np.ndarray
    rfout_rms_mv: np.ndarray
    vsg_mv:       np.ndarray


def read_waves(path: Path, label: str) -> EnableWaves:
    """The four columns of one waves file, checked row by row."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise EnableWavesError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EnableWavesError(f"{path}: cannot be read ({error})") from None
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise EnableWavesError(f"{path}: header is not {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise EnableWavesError(f"{path}:{number}: {len(fields)} fields, "
                                   f"not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise EnableWavesError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise EnableWavesError(f"{path}:{number}: value not finite")
        rows.append(values)

    if len(rows) < 2:
        raise EnableWavesError(f"{path}: {len(rows)} rows, at least 2 needed")
    if len(rows) > MAX_ROWS:
        raise EnableWavesError(f"{path}: {len(rows)} rows, over {MAX_ROWS}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise EnableWavesError(f"{path}: time does not rise row by row")
    return EnableWaves(label, *table.T)


def resolve_source(source: str) -> tuple[str, Path]:
    """(label, file) of LABEL=PATH or PATH; a folder means its waves file."""
    label, equal, text = source.partition("=")
    if not equal:
        label, text = "", source
    path = Path(text)
    if path.is_dir():
        path = path / WAVES_FILE
    label = label.strip() or path.parent.resolve().name
    return label, path


# ============================================================================
# Plot
# ============================================================================

def plot_enable(waves: list[EnableWaves], out: Path) -> Path:
    """Current, amplitude and V_SG against time after EN, one line a label."""
    if not waves:
        raise EnableWavesError("no waves to plot")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 7.2), dpi=100)
    traces = (("idd_ma", "supply current,\nperiod mean (mA)"),
              ("rfout_rms_mv", "RFOUT rms,\nper period (mV)"),
              ("vsg_mv", "core PMOS V_SG,\nperiod mean (mV)"))
    for axis, (field, unit) in zip(axes, traces):
        for wave in waves:
            axis.plot(wave.after_ns, getattr(wave, field), linewidth=1.0, label=wave.label)
        axis.axvline(0.0, color="grey", linewidth=0.8)
        axis.set_ylabel(unit)
    axes[0].legend(loc="lower right")
    axes[0].set_title("laor enable, EN rising with a -30 dBm 915 MHz tone")
    axes[-1].set_xlabel("time after EN (ns)")

    figure.tight_layout()
    figure.savefig(out, dpi=100, metadata={"Software": None})
    plt.close(figure)
    size = Path(out).stat().st_size
    if size > MAX_BYTES:
        raise EnableWavesError(f"{out}: {size} bytes, over {MAX_BYTES}")
    return Path(out)


# ============================================================================
# Command line
# ============================================================================

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m laor.enable_plot",
        description="Enable waveforms of the function bench, one line a corner.")
    parser.add_argument("sources", nargs="+", metavar="[LABEL=]PATH",
                        help=f"a {WAVES_FILE} or a run folder that holds one")
    parser.add_argument("--out", required=True, type=Path, help="PNG to write")
    args = parser.parse_args(argv)

    try:
        waves = []
        for source in args.sources:
            label, path = resolve_source(source)
            if any(wave.label == label for wave in waves):
                raise EnableWavesError(f"{path}: label {label!r} given twice")
            waves.append(read_waves(path, label))
        out = plot_enable(waves, args.out)
    except EnableWavesError as error:
        print(f"enable_plot: {error}", file=sys.stderr)
        return 1

    print(f"enable_plot: {out}, {len(waves)} traces")
    return 0


if __name__ == "__main__":
    sys.exit(main())
