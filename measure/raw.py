# ------------------------------------------------------------------------
# raw.py    ngspice raw-file reader
# ------------------------------------------------------------------------
"""Read the plots of an ngspice raw file, binary or ASCII."""

import dataclasses
import sys

import numpy as np


class RawError(Exception):
    """A raw file that is missing, truncated or garbled."""


@dataclasses.dataclass
class Plot:
    name: str
    vectors: dict

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawError(f"no vector {key!r} in plot {self.name!r}; it has {', '.join(self.vectors)}") from None


def read(path):
    """The last plot of the file."""
    return read_all(path)[-1]


def read_all(path):
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    plots, at = [], 0
    while at < len(data):
        plot, at = _plot(data, at, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _plot(data, at, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise RawError(f"{path}: the header ends early")
        line = data[at:end].decode("latin-1").rstrip("\r")
        at = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", at)
                if end < 0:
                    raise RawError(f"{path}: the list of variables ends early")
                words = data[at:end].decode("latin-1").split()
                at = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if key:
            header[key] = value.strip()
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header lacks its counts") from None
    if count != len(names) or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    complex_ = "complex" in header.get("flags", "").lower()
    width = count * (2 if complex_ else 1)
    if key == "binary":
        size = width * points * 8
        if len(data) - at < size:
            raise RawError(f"{path} is truncated: {len(data) - at} bytes of {size}")
        table = np.frombuffer(data, dtype="<f8", count=width * points, offset=at).reshape(points, width)
        at += size
    else:
        table, at = _ascii(data, at, points, count, complex_, path)
    if complex_:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: a value is not finite")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if not complex_:
        for name in list(vectors):
            vectors[name] = vectors[name].real
    return Plot(header.get("plotname", ""), vectors), at


def _ascii(data, at, points, count, complex_, path):
    rows, row = [], []
    while len(rows) < points:
        end = data.find(b"\n", at)
        if end < 0:
            end = len(data)
        if at >= len(data):
            raise RawError(f"{path} is truncated after {len(rows)} of {points} points")
        words = data[at:end].decode("latin-1").split()
        at = end + 1
        if not words:
            continue
        if not row and len(words) == 2:
            if not words[0].isdigit() or int(words[0]) != len(rows):
                raise RawError(f"{path}: garbled point line {words}")
            words = words[1:]
        elif len(words) != 1 or not row:
            raise RawError(f"{path}: garbled value line {words}")
        try:
            values = [float(part) for part in words[0].split(",")]
        except ValueError:
            raise RawError(f"{path}: garbled value {words[0]!r}") from None
        if len(values) != (2 if complex_ else 1):
            raise RawError(f"{path}: garbled value {words[0]!r}")
        row += values
        if len(row) == count * len(values):
            rows.append(row)
            row = []
    while at < len(data) and not data[at:data.find(b"\n", at) if data.find(b"\n", at) >= 0 else len(data)].strip():
        next_line = data.find(b"\n", at)
        at = len(data) if next_line < 0 else next_line + 1
    return np.array(rows, dtype=float), at


if __name__ == "__main__":
    for plot in read_all(sys.argv[1]):
        print(plot.name, {name: len(vector) for name, vector in plot.vectors.items()})
