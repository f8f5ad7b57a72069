# ============================================================================
# rawfile.py   ngspice raw file reader, binary and ASCII
# ============================================================================
"""Read every plot of an ngspice raw file.

A raw file is a sequence of plots. Each plot is a text header

    Title:, Date:, Command:, Plotname:, Flags:, No. Variables:, No. Points:,
    Variables: (one line per variable: index, name, type, attributes)

followed by either ``Values:`` and ASCII points, or ``Binary:`` and a block
of little-endian doubles, point-major (two doubles per value when the plot
is complex). The reader is strict: a file that is cut short or does not
follow this layout raises RawFileError, and no partial plot is returned.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from os import PathLike

import numpy as np

__all__ = ["RawFileError", "Plot", "read_raw", "vector"]


# ============================================================================
# Types
# ============================================================================

class RawFileError(ValueError):
    """The raw file is truncated or does not follow the raw layout."""


@dataclass
class Plot:
    title:      str
    name:       str
    flags:      tuple[str, ...]
    variables:  list[str]
    types:      list[str]
    points:     int
    data:       dict[str, np.ndarray]
    date:       str             = ""
    commands:   list[str]       = field(default_factory=list)
    options:    list[str]       = field(default_factory=list)
    dimensions: str             = ""

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.variables[0]]


def vector(plot: Plot, name: str) -> np.ndarray:
    """Vector of ``plot`` whose name matches ``name``, ignoring case."""
    matches = [v for v in plot.variables if v.lower() == name.lower()]
    if not matches:
        raise KeyError(f"no vector {name!r} in plot {plot.name!r}; "
                       f"have {', '.join(plot.variables)}")
    if len(matches) > 1:
        raise KeyError(f"vector {name!r} is ambiguous in plot {plot.name!r}: "
                       f"{', '.join(matches)}")
    return plot.data[matches[0]]


# ============================================================================
# Header layout
# ============================================================================

SINGLE_KEYS   = {"Title", "Date", "Plotname", "Flags", "No. Variables",
                 "No. Points", "Dimensions"}
REPEAT_KEYS   = {"Command", "Option"}
SECTION_KEYS  = {"Variables", "Values", "Binary"}
REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")

# "unpadded" plots hold vectors of different lengths; nothing here writes them.
KNOWN_FLAGS   = {"real", "complex", "padded"}

NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf)",
                    re.IGNORECASE)


# ============================================================================
# Reader
# ============================================================================

class _Cursor:
    """Line and block access to the file bytes, with position for messages."""

    def __init__(self, blob: bytes, path: str):
        self.blob = blob
        self.path = path
        self.pos  = 0
        self.line = 0

    def at_end(self) -> bool:
        return self.pos >= len(self.blob)

    def fail(self, message: str) -> RawFileError:
        return RawFileError(f"{self.path}: line {self.line + 1}: {message}")

    def read_line(self, what: str) -> str:
        end = self.blob.find(b"\n", self.pos)
        if end < 0:
            # A complete file ends every text line with a newline.
            raise self.fail(f"file ends inside {what}")
        text = self.blob[self.pos:end].decode("latin-1").rstrip("\r")
        self.pos   = end + 1
        self.line += 1
        return text

    def skip_blank_lines(self) -> None:
        while not self.at_end():
            end = self.blob.find(b"\n", self.pos)
            stop = len(self.blob) if end < 0 else end
            if self.blob[self.pos:stop].strip():
                return
            if end < 0:
                self.pos = len(self.blob)
                return
            self.pos   = end + 1
            self.line += 1

    def read_block(self, size: int, what: str) -> bytes:
        if self.pos + size > len(self.blob):
            missing = self.pos + size - len(self.blob)
            raise self.fail(f"file ends inside {what}: {missing} bytes short")
        block = self.blob[self.pos:self.pos + size]
        self.pos += size
        return block


def read_raw(path: str | PathLike) -> list[Plot]:
    """All plots of the raw file at ``path``, in file order."""
    with open(path, "rb") as handle:
        blob = handle.read()
    cursor = _Cursor(blob, str(path))
    plots: list[Plot] = []
    cursor.skip_blank_lines()
    while not cursor.at_end():
        plots.append(_read_plot(cursor))
        cursor.skip_blank_lines()
    if not plots:
        raise RawFileError(f"{path}: no plot in file")
    return plots


def _read_plot(cursor: _Cursor) -> Plot:
    header: dict[str, str] = {}
    commands: list[str] = []
    options:  list[str] = []
    variables: list[str] = []
    types:     list[str] = []
    section = ""

    while not section:
        line = cursor.read_line("a plot header")
        key, colon, value = line.partition(":")
        key, value = key.strip(), value.strip()
        if not colon or key not in SINGLE_KEYS | REPEAT_KEYS | SECTION_KEYS:
            raise cursor.fail(f"unknown header line {line!r}")
        if key in SINGLE_KEYS:
            if key in header:
                raise cursor.fail(f"header {key!r} given twice")
            header[key] = value
        elif key == "Command":
            commands.append(value)
        elif key == "Option":
            options.append(value)
        elif key == "Variables":
            if value:
                raise cursor.fail(f"unexpected text after 'Variables:': {value!r}")
            if variables:
                raise cursor.fail("header 'Variables' given twice")
            count = _count(cursor, header, "No. Variables", minimum=1)
            variables, types = _read_variables(cursor, count)
        else:
            if value:
                raise cursor.fail(f"unexpected text after '{key}:': {value!r}")
            section = key

    for key in REQUIRED_KEYS:
        if key not in header:
            raise cursor.fail(f"plot header lacks {key!r}")
    if not variables:
        raise cursor.fail("plot header lacks 'Variables'")

    flags = tuple(header["Flags"].lower().split())
    unknown = [f for f in flags if f not in KNOWN_FLAGS]
    if unknown:
        raise cursor.fail(f"unsupported flags {' '.join(unknown)!r}")
    complex_data = "complex" in flags
    if complex_data == ("real" in flags):
        raise cursor.fail(f"flags {header['Flags']!r} name neither or both "
                          "of real and complex")

    nvars  = len(variables)
    npoint = _count(cursor, header, "No. Points", minimum=0)
    if section == "Binary":
        table = _read_binary(cursor, npoint, nvars, complex_data)
    else:
        table = _read_ascii(cursor, npoint, nvars, complex_data)

    return Plot(title      = header["Title"],
                name       = header["Plotname"],
                flags      = flags,
                variables  = variables,
                types      = types,
                points     = npoint,
                data       = {v: table[:, i].copy() for i, v in enumerate(variables)},
                date       = header.get("Date", ""),
                commands   = commands,
                options    = options,
                dimensions = header.get("Dimensions", ""))


def _count(cursor: _Cursor, header: dict[str, str], key: str, minimum: int) -> int:
    if key not in header:
        raise cursor.fail(f"{key!r} must precede the variable list")
    text = header[key]
    if not re.fullmatch(r"\d+", text):
        raise cursor.fail(f"{key!r} is not a count: {text!r}")
    value = int(text)
    if value < minimum:
        raise cursor.fail(f"{key!r} is {value}, below {minimum}")
    return value


def _read_variables(cursor: _Cursor, count: int) -> tuple[list[str], list[str]]:
    names: list[str] = []
    types: list[str] = []
    for index in range(count):
        line   = cursor.read_line("the variable list")
        tokens = line.split()
        if (len(tokens) < 3 or tokens[0] != str(index)
                or any("=" not in t for t in tokens[3:])):
            raise cursor.fail(f"expected variable {index} of {count}, "
                              f"got {line!r}")
        if tokens[1] in names:
            raise cursor.fail(f"variable {tokens[1]!r} listed twice")
        names.append(tokens[1])
        types.append(tokens[2])
    return names, types


# ============================================================================
# Data sections
# ============================================================================

def _read_binary(cursor: _Cursor, npoint: int, nvars: int,
                 complex_data: bool) -> np.ndarray:
    width = 16 if complex_data else 8
    block = cursor.read_block(npoint * nvars * width,
                              f"the binary block of {npoint} points")
    values = np.frombuffer(block, dtype="<f8")
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(npoint, nvars)


def _read_ascii(cursor: _Cursor, npoint: int, nvars: int,
                complex_data: bool) -> np.ndarray:
    table = np.empty((npoint, nvars), dtype=complex if complex_data else float)
    for point in range(npoint):
        cursor.skip_blank_lines()
        for column in range(nvars):
            line   = cursor.read_line(f"point {point}")
            tokens = line.split()
            if column == 0:
                if len(tokens) != 2 or tokens[0] != str(point):
                    raise cursor.fail(f"expected point {point}, got {line!r}")
                text = tokens[1]
            else:
                if len(tokens) != 1:
                    raise cursor.fail(f"expected one value in point {point}, "
                                      f"got {line!r}")
                text = tokens[0]
            table[point, column] = _parse_value(cursor, text, complex_data)
    return table


def _parse_value(cursor: _Cursor, text: str, complex_data: bool) -> float | complex:
    parts = text.split(",")
    if len(parts) != (2 if complex_data else 1):
        kind = "complex" if complex_data else "real"
        raise cursor.fail(f"{text!r} is not a {kind} value")
    for part in parts:
        if not NUMBER.fullmatch(part):
            raise cursor.fail(f"{part!r} is not a number")
    if complex_data:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])
