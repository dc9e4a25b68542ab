"""Reader for ngspice raw files, binary and ASCII, one or several plots per file."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, key):
        try:
            return self.data[key.lower()]
        except KeyError:
            raise RawFileError(f"plot '{self.name}' has no vector '{key}' "
                               f"(it has {', '.join(self.names)})") from None

    def __contains__(self, key):
        return key.lower() in self.data

    @property
    def scale(self):
        return self.data[self.names[0]]


def _header_lines(blob, start):
    """Header lines from start up to the 'Binary:' or 'Values:' line."""
    lines = {}
    variables = []
    position = start
    in_variables = False
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError("header ends before its data section")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped.lower() in ("binary:", "values:"):
            return lines, variables, stripped.lower()[:-1], position
        if in_variables and line[:1] in (" ", "\t") and stripped:
            parts = stripped.split()
            if len(parts) < 3:
                raise RawFileError(f"garbled variable line '{line}'")
            variables.append(parts[1].lower())
            continue
        if ":" not in line:
            raise RawFileError(f"garbled header line '{line}'")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        lines[key] = value.strip()
        in_variables = key == "variables"


def _number(text, what):
    try:
        return int(text)
    except (TypeError, ValueError):
        raise RawFileError(f"header field '{what}' is not a count: {text!r}") from None


def _read_plot(blob, start):
    header, variables, kind, position = _header_lines(blob, start)
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in header:
            raise RawFileError(f"header lacks '{needed}'")
    count = _number(header["no. variables"], "No. Variables")
    points = _number(header["no. points"], "No. Points")
    if count != len(variables) or count == 0:
        raise RawFileError(f"header names {len(variables)} variables but counts {count}")
    is_complex = "complex" in header["flags"].lower()
    plot = Plot(header.get("title", ""), header["plotname"], is_complex, variables)

    if kind == "binary":
        width = 2 if is_complex else 1
        size = points * count * width * 8
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise RawFileError(f"plot '{plot.name}' is truncated: {len(chunk)} of {size} data bytes")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        position += size
    else:
        values = np.empty((points, count), dtype=complex if is_complex else float)
        tokens_needed = points * count
        tokens = []
        while len(tokens) < tokens_needed + points:
            end = blob.find(b"\n", position)
            if end < 0:
                end = len(blob)
            if position >= len(blob):
                raise RawFileError(f"plot '{plot.name}' is truncated: {len(tokens)} ASCII fields")
            tokens.extend(blob[position:end].decode("latin-1").split())
            position = end + 1
        index = 0
        try:
            for row in range(points):
                _ = int(tokens[index])
                index += 1
                for column in range(count):
                    text = tokens[index]
                    index += 1
                    if is_complex:
                        real, imag = text.split(",")
                        values[row, column] = complex(float(real), float(imag))
                    else:
                        values[row, column] = float(text)
        except (ValueError, IndexError):
            raise RawFileError(f"plot '{plot.name}' has a garbled ASCII value") from None

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"plot '{plot.name}' holds values that are not finite")
    for column, name in enumerate(variables):
        plot.data[name] = values[:, column]
    return plot, position


def read_raw(path):
    """Every plot in an ngspice raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"raw file {path} does not exist")
    blob = path.read_bytes()
    if not blob.startswith(b"Title:"):
        raise RawFileError(f"{path} is not an ngspice raw file")
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        try:
            plot, position = _read_plot(blob, position)
        except RawFileError as error:
            raise RawFileError(f"{path}: {error}") from None
        plots.append(plot)
    return plots


def read_plot(path, name=None):
    """The one plot of a raw file, or the one whose plot name contains name."""
    plots = read_raw(path)
    if name is None:
        if len(plots) != 1:
            raise RawFileError(f"{path} holds {len(plots)} plots, expected one")
        return plots[0]
    chosen = [plot for plot in plots if name.lower() in plot.name.lower()]
    if len(chosen) != 1:
        raise RawFileError(f"{path}: {len(chosen)} plots match '{name}'")
    return chosen[0]
