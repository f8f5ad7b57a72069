# ============================================================================
# traces.py   transient traces of an ngspice raw file
# ============================================================================
"""Traces of the one transient plot of a binary ngspice raw file, read with
spicelib's RawRead.

RawRead passes over a plot whose header is cut short, ignores bytes after
the last plot and takes a wrong point count without complaint, so each plot
must start with its title and the file's size must equal the plots' headers
and data blocks together. The benches write binary files only; an ASCII file
is refused, as a value cut short in it would read as another number.
"""

from __future__ import annotations

from os import PathLike
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException

__all__ = ["RawFileError", "transient_traces"]


class RawFileError(ValueError):
    """The raw file is missing, truncated or garbled, or lacks a trace."""


def transient_traces(path: str | PathLike, *names: str) -> list[np.ndarray]:
    """The named traces, in any case, of the one transient plot in ``path``."""
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        _check_layout(raw, path)
        plots = [p for p in raw.plots if p.get_trace_names()[0].lower() == "time"]
        if len(plots) != 1:
            raise RawFileError(f"{len(plots)} transient plots among "
                               f"{raw.get_plot_names()}, expected one")
        have    = plots[0].get_trace_names()
        missing = [n for n in names if n.lower() not in {h.lower() for h in have}]
        if missing:
            raise RawFileError(f"no trace {', '.join(missing)} in the transient "
                               f"plot; it has {', '.join(have)}")
        return [np.array(plots[0].get_wave(name)) for name in names]
    except RawFileError as error:
        raise RawFileError(f"{path}: {error}") from None
    except (SpiceReadException, OSError, ValueError, KeyError, IndexError) as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file "
                           f"({type(error).__name__}: {error})") from error


def _check_layout(raw: RawRead, path: str | PathLike) -> None:
    expected = 0
    for number, plot in enumerate(raw.plots, 1):
        if plot.raw_type != "binary:":
            raise RawFileError(f"plot {number} is not binary")
        # A wrong point count in one plot shifts the next plot's header.
        if not plot.header[0].startswith("Title:"):
            raise RawFileError(f"plot {number} does not start with its title")
        # ngspice writes every value as a double, two when complex.
        width     = 16 if "complex" in plot.flags else 8
        expected += sum(len(line.encode()) + 1 for line in plot.header)
        expected += plot.nPoints * len(plot.get_trace_names()) * width
    size = Path(path).stat().st_size
    if size != expected:
        raise RawFileError(f"{size} bytes where the plots' headers and data "
                           f"take {expected}: truncated or garbled")
