"""ngspice raw files, binary or ASCII, one or more plots."""

import numpy as np


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    @property
    def complex(self):
        return "complex" in self.flags

    def __contains__(self, name):
        return name.lower() in self._index()

    def _index(self):
        return {name.lower(): position for position, name in enumerate(self.names)}

    def __getitem__(self, name):
        index = self._index()
        key = name.lower()
        if key not in index:
            raise KeyError(f"no vector {name} in plot {self.name!r}")
        return self.data[index[key]]


def _header(lines, position):
    fields = {}
    while position < len(lines):
        line = lines[position].decode("latin-1").rstrip("\r\n")
        position += 1
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"unreadable header line {line!r}")
        key = key.strip().lower()
        if key == "variables":
            return fields, position
        fields[key] = value.strip()
    raise RawFileError("header ends before its variables")


def _plot(blob, offset):
    lines = blob[offset:].splitlines(keepends=True)
    fields, position = _header(lines, 0)
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError("header lacks the variable or point count") from error
    if count < 1 or points < 0:
        raise RawFileError("header gives no variables")
    names = []
    for _ in range(count):
        if position >= len(lines):
            raise RawFileError("variable list is cut short")
        parts = lines[position].decode("latin-1").split()
        position += 1
        if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
            raise RawFileError(f"bad variable line {parts}")
        names.append(parts[1])
    if position >= len(lines):
        raise RawFileError("no data section")
    marker = lines[position].decode("latin-1").strip().lower()
    position += 1
    start = offset + sum(len(line) for line in lines[:position])
    flags = fields.get("flags", "real").lower()
    width = 2 if "complex" in flags else 1
    if marker == "binary:":
        size = points * count * width * 8
        if start + size > len(blob):
            raise RawFileError(f"binary data cut short: {len(blob) - start} of {size} bytes")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=start)
        values = values.reshape(points, count, width)
        end = start + size
    elif marker == "values:":
        values, end = _ascii(blob, start, points, count, width)
    else:
        raise RawFileError(f"unknown data marker {marker!r}")
    if not np.all(np.isfinite(values)):
        raise RawFileError("data hold NaN or infinity")
    data = values[..., 0] + 1j * values[..., 1] if width == 2 else values[..., 0].copy()
    plot = Plot(fields.get("title", ""), fields.get("plotname", ""), flags, names, data.T)
    return plot, end


def _ascii(blob, start, points, count, width):
    following = blob.lower().find(b"\ntitle:", start)
    end = len(blob) if following < 0 else following + 1
    tokens = blob[start:end].decode("latin-1").split()
    if len(tokens) != points * (count + 1):
        raise RawFileError(f"ASCII data hold {len(tokens)} fields where {points * (count + 1)} are due")
    values = np.empty((points, count, width))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if not row[0].isdigit() or int(row[0]) != point:
            raise RawFileError(f"ASCII point {point} is out of order")
        for variable, field in enumerate(row[1:]):
            parts = field.split(",")
            if len(parts) != width:
                raise RawFileError(f"ASCII value {field!r} does not match the flags")
            try:
                values[point, variable] = [float(part) for part in parts]
            except ValueError as error:
                raise RawFileError(f"unreadable value {field!r}") from error
    return values, end


def read(path):
    """Every plot in the file, in order."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.strip():
        raise RawFileError(f"{path} is empty")
    plots = []
    offset = 0
    while offset < len(blob):
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
        if offset >= len(blob):
            break
        if not blob[offset:].lower().startswith(b"title:"):
            raise RawFileError(f"{path}: expected a plot header at byte {offset}")
        plot, offset = _plot(blob, offset)
        plots.append(plot)
    return plots


def read_one(path, kind=None):
    """The last plot, or the last whose name contains kind ('transient', 'ac', ...)."""
    plots = read(path)
    if kind:
        plots = [plot for plot in plots if kind.lower() in plot.name.lower()]
    if not plots:
        raise RawFileError(f"{path} holds no {kind or ''} plot")
    return plots[-1]
