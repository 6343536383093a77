"""ngspice raw files"""

import pathlib
import re

import numpy as np


class RawError(Exception):
    pass


class Plot:
    """One analysis of a raw file, its vectors looked up by name without regard to case."""

    def __init__(self, path, title, name, flags, names, columns):
        self.path = path
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self._columns = {key.lower(): column for key, column in zip(names, columns)}

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self._columns[self.names[0].lower()]

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        return self._exact(name) is not None

    def __getitem__(self, name):
        return self._columns[self.lookup(name, prefixed=False)]

    def find(self, name):
        """Vector called name, or the only one that is name with a subcircuit prefix."""
        return self._columns[self.lookup(name)]

    def lookup(self, name, prefixed=True):
        key = self._exact(name)
        if key is not None:
            return key

        # match a unique subcircuit prefix
        match = re.fullmatch(r"([vi])\((.+)\)", name.strip().lower())
        if prefixed and match:
            kind, node = match.groups()
            pattern = re.compile(rf"{kind}\((.+\.)?{re.escape(node)}\)")
            hits = [key for key in self._columns if pattern.fullmatch(key)]
            if len(hits) == 1:
                return hits[0]
            if hits:
                raise RawError(f"{self.path}: {name!r} is ambiguous ({', '.join(hits)})")
        raise RawError(f"{self.path}: no vector {name!r} in plot {self.name!r} "
                       f"(has {', '.join(self.names)})")

    def _exact(self, name):
        key = name.strip().lower()
        if key in self._columns:
            return key

        # accept both branch current spellings
        branch = re.fullmatch(r"i\((.+)\)", key)
        if branch and f"{branch[1]}#branch" in self._columns:
            return f"{branch[1]}#branch"
        branch = re.fullmatch(r"(.+)#branch", key)
        if branch and f"i({branch[1]})" in self._columns:
            return f"i({branch[1]})"
        return None


def read(path, plot=0):
    """Return one plot of a raw file, by index or by a part of its plot name."""
    plots = read_all(path)
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawError(f"{path}: has {len(plots)} plot(s), not plot {plot}")
        return plots[plot]
    hits = [item for item in plots if plot.lower() in item.name.lower()]
    if not hits:
        raise RawError(f"{path}: no plot named {plot!r} "
                       f"(has {', '.join(item.name for item in plots)})")
    return hits[0]


def read_all(path):
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)

        # allow only another plot after a plot
        rest = data[position:]
        if not rest.strip():
            break
        position += len(rest) - len(rest.lstrip())
    return plots


REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")


def _read_plot(path, data, position):
    header = {}
    names = []

    # read the header lines
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data section")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: garbled header near byte {position}") from None
        position = end + 1

        if not line.strip():
            continue
        if ":" not in line:
            raise RawError(f"{path}: not an ngspice raw file (header line {line[:60]!r})")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        if not header and key != "title":
            raise RawError(f"{path}: not an ngspice raw file (begins with {line[:60]!r})")

        if key == "variables":
            count = _count(path, header, "no. variables")
            names, position = _read_variables(path, data, position, count)
            continue
        if key in ("binary", "values"):
            missing = [field for field in REQUIRED if field not in header]
            if missing or not names:
                raise RawError(f"{path}: garbled header, missing {', '.join(missing) or 'variables'}")
            break
        header[key] = value.strip()

    title = header["title"]
    name = header["plotname"]
    flags = header["flags"].lower().split()
    count = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if "complex" in flags:
        width = 2
    elif "real" in flags:
        width = 1
    else:
        raise RawError(f"{path}: unknown flags {header['flags']!r}")

    if key == "binary":
        columns, position = _read_binary(path, data, position, count, points, width)
    else:
        columns, position = _read_ascii(path, data, position, count, points, width)
    return Plot(path, title, name, flags, names, columns), position


def _count(path, header, field):
    try:
        value = int(header[field])
    except (KeyError, ValueError):
        raise RawError(f"{path}: garbled header, {field} is {header.get(field)!r}") from None
    if value < 1 and field == "no. variables" or value < 0:
        raise RawError(f"{path}: garbled header, {field} is {value}")
    return value


def _read_variables(path, data, position, count):
    names = []
    for index in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends inside its variable list")
        fields = data[position:end].decode("ascii", "replace").split()
        position = end + 1
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: garbled variable line {index}: {' '.join(fields)!r}")
        names.append(fields[1])
    if len({name.lower() for name in names}) != len(names):
        raise RawError(f"{path}: repeated variable names")
    return names, position


def _read_binary(path, data, position, count, points, width):
    size = points * count * width * 8
    available = len(data) - position
    if available < size:
        rows = available / (count * width * 8)
        raise RawError(f"{path}: truncated, {rows:.2f} of {points} points present")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count * width)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return [values[:, index].copy() for index in range(count)], position + size


def _read_ascii(path, data, position, count, points, width):
    following = data.find(b"\nTitle:", position)
    end = len(data) if following < 0 else following + 1
    tokens = data[position:end].split()
    rows = len(tokens) / (count + 1)
    if len(tokens) < points * (count + 1):
        partial = " and a partial row" if len(tokens) % (count + 1) else ""
        raise RawError(f"{path}: truncated, {int(rows)} of {points} points present{partial}")
    if len(tokens) > points * (count + 1):
        raise RawError(f"{path}: garbled data, {rows:.2f} rows where the header gives {points}")

    # check the row indices
    table = np.array(tokens, dtype=bytes).reshape(points, count + 1)
    expected = np.arange(points).astype(bytes)
    wrong = np.flatnonzero(table[:, 0] != expected)
    if len(wrong):
        row = wrong[0]
        raise RawError(f"{path}: garbled data, row {row} begins with {table[row, 0][:30]!r}")

    # convert, and find the culprit on failure
    try:
        values = _numbers(table[:, 1:], width)
    except ValueError:
        for row in range(points):
            for token in table[row, 1:]:
                _number(path, token, width, row)
        raise RawError(f"{path}: garbled values") from None
    return [values[:, index].copy() for index in range(count)], end


def _numbers(table, width):
    if width == 1:
        return table.astype(float)
    parts = np.char.partition(table, b",")
    if np.any(parts[..., 1] != b","):
        raise ValueError("missing comma")
    return parts[..., 0].astype(float) + 1j * parts[..., 2].astype(float)


def _number(path, token, width, row):
    try:
        if width == 2:
            real, imaginary = bytes(token).split(b",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawError(f"{path}: garbled value {token[:30]!r} in row {row}") from None
