import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class Plot(dict):
    """Vectors of one plot by lower-case name, with the plot's name (for example 'AC Analysis')."""

    def __init__(self, name, vectors):
        super().__init__(vectors)
        self.name = name


def read(path):
    """Plots of an ngspice raw file, binary or ASCII, in file order."""
    data = Path(path).read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty file")
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    return plots


def last(path, analysis):
    """The last plot of a file, which must be of the named analysis.

    A file cut at a plot boundary still reads cleanly, so the caller names what it expects.
    """
    plot = read(path)[-1]
    if plot.name != analysis:
        raise RawFileError(f"{path}: the last plot is {plot.name!r}, not {analysis!r}")
    return plot


def _plot(data, position, path):
    header = {}
    names = []
    first = True
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        # a plot read with a wrong point count would otherwise resync on a later header line
        if first and not line.startswith("Title:"):
            raise RawFileError(f"{path}: a plot starts with {line[:40]!r}, not a title")
        first = False
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line in ("Binary:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        header[key.strip()] = value.strip()

    count, points = _count(header, "No. Variables", path), _count(header, "No. Points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")
    complex_data = "complex" in header.get("Flags", "").lower()
    width = 2 if complex_data else 1

    if line == "Binary:":
        size = points * count * width * 8
        if position + size > len(data):
            raise RawFileError(f"{path}: {points} points declared, the file holds {(len(data) - position) // (count * width * 8)}")
        values = np.frombuffer(data[position:position + size], dtype="<f8").reshape(points, count * width)
        position += size
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, position = _ascii(data, position, points, count, complex_data, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values")
    if "Plotname" not in header:
        raise RawFileError(f"{path}: a plot has no name")
    return Plot(header["Plotname"], {name: values[:, index] for index, name in enumerate(names)}), position


def _ascii(data, position, points, count, complex_data, path):
    values = np.empty((points, count), dtype=complex if complex_data else float)
    for row in range(points):
        for column in range(count):
            line, position = _next_line(data, position, path)
            if line is None:
                raise RawFileError(f"{path}: values end at point {row} of {points}")
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(row):
                    raise RawFileError(f"{path}: point {row} is garbled")
                fields = fields[1:]
            values[row, column] = _number(fields, complex_data, path)
    while True:
        end = data.find(b"\n", position)
        if end < 0 or data[position:end].strip():
            break
        position = end + 1
    if not data[position:].strip():
        position = len(data)
    return values, position


def _next_line(data, position, path):
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            # ngspice ends every value line, so an unterminated one was cut, perhaps inside its number
            raise RawFileError(f"{path}: the last value line has no line end")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if line:
            return line, position
    return None, position


def _number(fields, complex_data, path):
    try:
        if complex_data:
            real, imaginary = fields[0].split(",")
            return complex(float(real), float(imaginary))
        return float(fields[0])
    except (IndexError, ValueError):
        raise RawFileError(f"{path}: unreadable value {fields}") from None


def _count(header, key, path):
    value = header.get(key, "")
    if not re.fullmatch(r"\d+", value):
        raise RawFileError(f"{path}: header has no valid '{key}'")
    return int(value)
