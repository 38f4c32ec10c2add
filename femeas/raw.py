"""Reading of ngspice raw files (binary and ASCII, real and complex, one or more plots)."""

from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    """A raw file that is missing, truncated or does not follow the ngspice format."""


@dataclass
class Plot:
    """One plot of a raw file. Names are lower case, the first variable is the scale."""

    title: str
    plotname: str
    flags: str
    names: list[str]
    kinds: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags.split()

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[self.names[0]]

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; it has {', '.join(self.names)}")
        return self.vectors[key]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.vectors


def read_raw(path: str | os.PathLike) -> list[Plot]:
    """Every plot of a raw file, in file order."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position : position + 1] in b" \t\r\n":
            position += 1
    return plots


def read_vectors(path: str | os.PathLike, plot: int | str | None = None) -> dict[str, np.ndarray]:
    """The vectors of one plot by lower-case name.

    plot picks the plot by index or by a case-insensitive part of its name ("transient", "noise spectral").
    A file with several plots needs it, so that a .noise file's two plots are never mixed up.
    """
    return select_plot(read_raw(path), plot, path).vectors


def select_plot(plots: list[Plot], plot: int | str | None, path: str | os.PathLike = "raw file") -> Plot:
    if plot is None:
        if len(plots) != 1:
            names = ", ".join(repr(one.plotname) for one in plots)
            raise RawFileError(f"{path}: holds {len(plots)} plots ({names}); say which one")
        return plots[0]
    if isinstance(plot, int):
        try:
            return plots[plot]
        except IndexError:
            raise RawFileError(f"{path}: has no plot {plot} (it has {len(plots)})") from None
    found = [one for one in plots if plot.lower() in one.plotname.lower()]
    if len(found) != 1:
        names = ", ".join(repr(one.plotname) for one in plots)
        raise RawFileError(f"{path}: {len(found)} plots match {plot!r} among {names}")
    return found[0]


def _read_plot(data: bytes, position: int, path) -> tuple[Plot, int]:
    # Header lines
    header: dict[str, str] = {}
    variable_lines: list[str] = []
    in_variables = False
    binary = None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends without Values: or Binary:")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if not stripped:
            continue
        key = stripped.split(":", 1)[0].strip().lower()
        if key in ("values", "binary") and stripped.endswith(":"):
            binary = key == "binary"
            break
        if key == "variables" and stripped.endswith(":"):
            in_variables = True
            continue
        if in_variables:
            variable_lines.append(stripped)
            continue
        if ":" not in stripped:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if not header and key != "title":
            raise RawFileError(f"{path}: a plot must start with Title:, not {line!r}")
        header[key] = stripped.split(":", 1)[1].strip()

    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled counts in the header of plot {header['plotname']!r}") from None
    if variable_count < 1 or point_count < 0:
        raise RawFileError(f"{path}: impossible counts {variable_count} variables, {point_count} points")
    flags = header["flags"].lower()
    words = flags.split()
    if "complex" not in words and "real" not in words:
        raise RawFileError(f"{path}: unknown flags {header['flags']!r}")
    is_complex = "complex" in words

    # Variable table
    if len(variable_lines) != variable_count:
        raise RawFileError(f"{path}: {len(variable_lines)} variable lines for No. Variables: {variable_count}")
    names, kinds = [], []
    for index, line in enumerate(variable_lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
        kinds.append(fields[2].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated variable names in plot {header['plotname']!r}")

    if binary:
        table, position = _binary_values(data, position, variable_count, point_count, is_complex, path)
    else:
        table, position = _ascii_values(data, position, variable_count, point_count, is_complex, path)

    vectors = {}
    for index, name in enumerate(names):
        column = table[:, index]
        # The scale of a complex plot is real, and ngspice leaves its imaginary part uninitialised
        vectors[name] = column.real.copy() if is_complex and index == 0 else column.copy()
    plot = Plot(header["title"], header["plotname"], flags, names, kinds, vectors)
    return plot, position


def _binary_values(data, position, variable_count, point_count, is_complex, path):
    width = 2 if is_complex else 1
    count = point_count * variable_count * width
    size = 8 * count
    if len(data) - position < size:
        available = (len(data) - position) // (8 * variable_count * width)
        raise RawFileError(f"{path}: truncated, {available} of {point_count} points")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    table = values.reshape(point_count, variable_count)
    position += size
    rest = data[position:].lstrip()
    if rest and not rest.lower().startswith(b"title:"):
        raise RawFileError(f"{path}: {len(data) - position} bytes after the last point that start no plot")
    return table, position


def _ascii_values(data, position, variable_count, point_count, is_complex, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].decode("latin-1").split()
    per_point = variable_count + 1
    if len(tokens) < point_count * per_point:
        raise RawFileError(f"{path}: truncated, {len(tokens) // per_point} of {point_count} points")
    if len(tokens) > point_count * per_point:
        raise RawFileError(f"{path}: {len(tokens) - point_count * per_point} values more than the header says")
    rows = np.array(tokens, dtype=object).reshape(point_count, per_point)
    try:
        indices = rows[:, 0].astype(int)
        bad = np.flatnonzero(indices != np.arange(point_count))
        if bad.size:
            raise RawFileError(f"{path}: point {indices[bad[0]]} where point {bad[0]} was due")
        if is_complex:
            pairs = np.char.partition(rows[:, 1:].astype(str), ",")
            if np.any(pairs[..., 1] != ","):
                raise ValueError("a complex value without a comma")
            table = pairs[..., 0].astype(float) + 1j * pairs[..., 2].astype(float)
        else:
            table = rows[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value ({error})") from None
    return table, end
