"""Reader for ngspice raw files, binary and ascii, real and complex."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, truncated or cannot be parsed."""


class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data

    def __getitem__(self, key):
        lowered = key.lower()
        for index, name in enumerate(self.names):
            if name.lower() == lowered:
                return self.data[:, index]
        raise KeyError(f"{key} not in plot '{self.name}' (has {', '.join(self.names)})")

    def __contains__(self, key):
        return key.lower() in (name.lower() for name in self.names)


def _header(blob, start):
    """Header lines of one plot, and the offset just after 'Binary:' or 'Values:'."""
    fields = {}
    names = []
    position = start
    in_variables = False
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("header ends before its data section")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            return fields, names, stripped[:-1].lower(), position
        if in_variables and line[:1] in (" ", "\t") and stripped:
            parts = stripped.split()
            if len(parts) < 2:
                raise RawError(f"unparsed variable line: {line!r}")
            names.append(parts[1])
            continue
        if ":" not in line:
            if stripped:
                raise RawError(f"unparsed header line: {line!r}")
            continue
        key, value = line.split(":", 1)
        key = key.strip().lower()
        fields[key] = value.strip()
        in_variables = key == "variables"


def read(path):
    """Every plot of a raw file, in order."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"no raw file at {path}")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawError(f"{path} is empty")
    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        fields, names, kind, position = _header(blob, position)
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: header lacks a variable or point count") from error
        if len(names) != count:
            raise RawError(f"{path}: {count} variables announced, {len(names)} listed")
        complex_data = "complex" in fields.get("flags", "").lower()
        width = 2 if complex_data else 1
        if kind == "binary":
            size = points * count * width * 8
            chunk = blob[position:position + size]
            if len(chunk) != size:
                raise RawError(f"{path}: truncated, {len(chunk)} of {size} data bytes")
            values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
            position += size
        else:
            values, position = _ascii_values(blob, position, points, count, complex_data, path)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        plots.append(Plot(fields.get("plotname", ""), names, np.array(values)))
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _ascii_values(blob, position, points, count, complex_data, path):
    tokens = []
    cursor = position
    while cursor < len(blob):
        end = blob.find(b"\n", cursor)
        end = len(blob) if end < 0 else end
        line = blob[cursor:end].decode("ascii", errors="replace")
        if line[:1].isalpha():
            break
        tokens += line.split()
        cursor = end + 1
    if len(tokens) != points * (count + 1):
        raise RawError(f"{path}: truncated or garbled, {len(tokens)} values for "
                       f"{points} points of {count} variables")
    rows = []
    for point in range(points):
        chunk = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered {chunk[0]!r}")
        row = []
        for word in chunk[1:]:
            try:
                if complex_data:
                    real, imaginary = word.split(",")
                    row += [float(real), float(imaginary)]
                else:
                    row.append(float(word))
            except ValueError as error:
                raise RawError(f"{path}: unparsed value {word!r}") from error
        rows.append(row)
    return np.array(rows, dtype=float), cursor


def read_plot(path, name=None):
    """The one plot of a file, or the last one whose name starts with name."""
    plots = read(path)
    if name is None:
        return plots[-1]
    chosen = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if not chosen:
        raise RawError(f"{path} has no plot named {name!r}")
    return chosen[-1]
