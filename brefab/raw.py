"""Read ngspice raw files, binary or ascii, real or complex, with one plot or several."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, truncated, garbled or of an unknown format."""


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    variables: list
    units: list
    points: int
    data: dict = field(repr=False)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    @property
    def scale(self):
        return self.data[self.variables[0]]

    @property
    def complex(self):
        return "complex" in self.flags


REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
KNOWN_FLAGS = {"real", "complex", "padded"}


def read(path):
    """Every plot of a raw file, in file order."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror or error}") from error
    if not content.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def read_last(path, name=None):
    """The last plot of a raw file, or the last whose plot name starts with name (any case)."""
    plots = read(path)
    if name is not None:
        plots = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
        if not plots:
            raise RawFileError(f"{path}: no plot named {name!r}")
    return plots[-1]


def _read_plot(content, position, path):
    header = {}
    variables = []
    units = []
    expected = None

    # header lines
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        try:
            line = content[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError as error:
            raise RawFileError(f"{path}: garbled header at byte {position}") from error
        position = end + 1

        if expected is not None and len(variables) < expected:
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(variables)):
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            variables.append(fields[1].lower())
            units.append(fields[2].lower())
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if not header and key != "title":
            raise RawFileError(f"{path}: plot does not begin with a title at byte {position}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            expected = _count(header, "no. variables", path)
            continue
        header[key] = value.strip()

    for name in REQUIRED:
        if name not in header:
            raise RawFileError(f"{path}: header has no {name!r} line")
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if expected is None or len(variables) != count or count < 1:
        raise RawFileError(f"{path}: variable list does not match 'No. Variables: {count}'")
    if len(set(variables)) != count:
        raise RawFileError(f"{path}: repeated variable names")

    flags = tuple(header["flags"].lower().split())
    unknown = set(flags) - KNOWN_FLAGS
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: unsupported flags {header['flags']!r}")
    is_complex = "complex" in flags

    # values
    if key == "binary":
        values, position = _binary_values(content, position, points, count, is_complex, path)
    else:
        values, position = _ascii_values(content, position, points, count, is_complex, path)

    data = {name: values[:, index].copy() for index, name in enumerate(variables)}
    if is_complex:
        # ngspice leaves the imaginary part of a complex scale unset
        data[variables[0]] = data[variables[0]].real.copy()
    plot = Plot(header["title"], header["plotname"], flags, variables, units, points, data)
    return plot, position


def _count(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: bad {key!r} line") from error
    if value < 0:
        raise RawFileError(f"{path}: negative {key!r}")
    return value


def _binary_values(content, position, points, count, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(content) - position < size:
        have = (len(content) - position) / (count * width)
        raise RawFileError(f"{path}: truncated, {have:.2f} of {points} points")
    raw = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = (raw[0::2] + 1j * raw[1::2]).reshape(points, count)
    else:
        values = raw.reshape(points, count).copy()
    position += size
    if position < len(content) and not content.startswith(b"Title:", position):
        if content[position:].strip():
            raise RawFileError(f"{path}: data longer than 'No. Points: {points}'")
        position = len(content)
    return values, position


def _ascii_values(content, position, points, count, is_complex, path):
    values = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            end = content.find(b"\n", position)
            line = content[position:end].decode("ascii", errors="replace")
            if end < 0 or not line.strip():
                raise RawFileError(f"{path}: truncated at point {point} of {points}")
            position = end + 1
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: garbled point {point}: {line!r}")
            elif len(fields) != 1 or line[:1] not in (" ", "\t"):
                raise RawFileError(f"{path}: partial point {point}: {line!r}")
            values[point, index] = _number(fields[-1], is_complex, path)

    # blank lines between plots
    while position < len(content) and content[position:position + 1] in (b"\n", b"\r"):
        position += 1
    if position < len(content) and not content.startswith(b"Title:", position):
        raise RawFileError(f"{path}: data longer than 'No. Points: {points}'")
    return values, position


def _number(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value {text!r}") from error
