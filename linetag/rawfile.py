# ------------------------------------------------------------------------------
# rawfile.py    Reader of ngspice binary raw files
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


class Waveforms:
    def __init__(self, path, plotname, names, data):
        self.path = path
        self.plotname = plotname
        self.names = list(names)
        self.data = data
        self._columns = {name.lower(): index for index, name in enumerate(self.names)}

    def __len__(self):
        return self.data.shape[0]

    def _column(self, name):
        key = name.strip().lower()
        candidates = [key]
        if key.startswith("v(") and key.endswith(")"):
            candidates.append(key[2:-1])
        else:
            candidates.append(f"v({key})")
        for candidate in candidates:
            if candidate in self._columns:
                return self._columns[candidate]
        return None

    def __contains__(self, name):
        return self._column(name) is not None

    def __getitem__(self, name):
        column = self._column(name)
        if column is None:
            raise RawFileError(f"{self.path}: no vector {name}; it holds "
                               + ", ".join(self.names))
        return self.data[:, column]

    @property
    def time(self):
        return self["time"]


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
def _read_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without its data section")
    return content[position:end].decode("latin-1"), end + 1


def _read_header(content, position, path):
    header = {}
    names = []
    while True:
        line, position = _read_line(content, position, path)
        if line.strip() in ("Binary:", "Values:"):
            header["data"] = line.strip()[:-1]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        header[key.strip()] = value.strip()

        if key.strip() == "Variables":
            count = _integer(header, "No. Variables", path)
            for _ in range(count):
                line, position = _read_line(content, position, path)
                fields = line.split()
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {line[:60]!r}")
                names.append(fields[1])
    return header, names, position


def _integer(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a number: {header[key]!r}") from None


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def _read_plots(content, path):
    plots = []
    position = 0
    while position < len(content):
        if not content.startswith(b"Title:", position):
            raise RawFileError(f"{path}: not an ngspice raw file "
                               f"(no 'Title:' at byte {position})")
        header, names, position = _read_header(content, position, path)

        variables = _integer(header, "No. Variables", path)
        points = _integer(header, "No. Points", path)
        flags = header.get("Flags", "").lower().split()
        if header["data"] != "Binary":
            raise RawFileError(f"{path}: ASCII raw file; write it in binary")
        if "complex" in flags:
            raise RawFileError(f"{path}: complex data; only real transient data is read")
        if len(names) != variables:
            raise RawFileError(f"{path}: header names {len(names)} of {variables} variables")

        size = variables * points * 8
        if position + size > len(content):
            raise RawFileError(f"{path}: truncated, {points} points of {variables} "
                               f"variables need {size} bytes, "
                               f"{len(content) - position} are left")
        data = np.frombuffer(content, dtype="<f8", count=variables * points, offset=position)
        plots.append((header.get("Plotname", ""), names, data.reshape(points, variables)))
        position += size
    return plots


def read(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    if not content:
        raise RawFileError(f"{path}: empty raw file")

    plots = _read_plots(content, path)
    transient = [plot for plot in plots if plot[0].lower().startswith("transient")]
    if not transient:
        raise RawFileError(f"{path}: no transient plot among "
                           + ", ".join(repr(plot[0]) for plot in plots))
    plotname, names, data = transient[-1]

    if not names or names[0].lower() != "time":
        raise RawFileError(f"{path}: first vector is not time")
    if len(data) < 2:
        raise RawFileError(f"{path}: transient has {len(data)} points")
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RawFileError(f"{path}: time runs backwards")

    return Waveforms(path, plotname, names, data)
