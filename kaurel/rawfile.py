"""Reader for ngspice raw files holding real transient data."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """The raw file is missing, truncated or not in a form we read."""


class MissingVectorError(RawFileError, KeyError):
    """A vector asked for is not in the raw file."""

    def __str__(self):
        return str(self.args[0])


class Vectors(dict):
    """Vectors keyed by lower-case name, with a clear error for a missing one."""

    def __init__(self, source, *args):
        super().__init__(*args)
        self.source = source

    def __missing__(self, name):
        raise self.error(name)

    def error(self, name):
        return MissingVectorError(
            f"{self.source}: no vector {name!r}, it holds {', '.join(sorted(self))}"
        )


def read_raw(path, names=()):
    """Return the first transient plot of an ngspice raw file as numpy arrays.

    Every name in names must be present, so a bench fails at the read rather than
    at a later lookup.
    """
    vectors = read_plot(path, "transient", names)
    if "time" not in vectors:
        raise RawFileError(f"{path}: transient plot without a time vector")
    return vectors


def read_plot(path, plotname, names=()):
    """Vectors of the first plot whose name starts with plotname, from any real raw file.

    An operating point or a noise spectrum is read this way; read_raw stays the reader of
    transients.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file")

    offset = 0
    while offset < len(data):
        header, offset = _read_header(data, offset, path)
        columns, offset = _read_values(data, offset, header, path)
        if header["plotname"].lower().startswith(plotname.lower()):
            vectors = Vectors(path, zip(header["names"], columns))
            missing = [name for name in names if name.lower() not in vectors]
            if missing:
                raise vectors.error(missing[0])
            return vectors
    raise RawFileError(f"{path}: no plot named {plotname!r}")


def _read_header(data, offset, path):
    header = {"plotname": "", "flags": "", "names": []}
    variables = None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data (truncated or unknown format)")
        line = data[offset:end].decode("ascii", errors="replace").strip()
        offset = end + 1

        if variables is not None and len(header["names"]) < variables:
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: bad variable line {line!r}")
            header["names"].append(fields[1].lower())
            continue

        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key == "plotname":
            header["plotname"] = value
        elif key == "flags":
            header["flags"] = value.lower()
        elif key == "no. variables":
            header["count"] = _to_int(value, line, path)
        elif key == "no. points":
            header["points"] = _to_int(value, line, path)
        elif key == "variables":
            if "count" not in header:
                raise RawFileError(f"{path}: variable list before its count")
            variables = header["count"]
        elif key in ("binary", "values"):
            if variables is None or len(header["names"]) != variables or "points" not in header:
                raise RawFileError(f"{path}: incomplete header before the data")
            if "complex" in header["flags"].split() or "real" not in header["flags"].split():
                raise RawFileError(f"{path}: flags {header['flags']!r}, only real data is read")
            header["format"] = key
            return header, offset
        elif key not in ("title", "date", "command", "option", "dimensions"):
            raise RawFileError(f"{path}: unknown header line {line!r}")


def _to_int(text, line, path):
    try:
        return int(text)
    except ValueError:
        raise RawFileError(f"{path}: bad header line {line!r}") from None


def _read_values(data, offset, header, path):
    count = len(header["names"])
    points = header["points"]

    if header["format"] == "binary":
        size = 8 * count * points
        if len(data) - offset < size:
            raise RawFileError(
                f"{path}: truncated, {len(data) - offset} bytes of data for {size} expected"
            )
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=offset)
        return table.reshape(points, count).T.copy(), offset + size

    # ascii: one index then one value per vector for every point
    end = data.find(b"\nTitle:", offset)
    end = len(data) if end < 0 else end + 1
    tokens = data[offset:end].split()
    if len(tokens) < points * (count + 1):
        raise RawFileError(f"{path}: truncated, {len(tokens)} values for {points * (count + 1)} expected")
    try:
        table = np.array(tokens[: points * (count + 1)], dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RawFileError(f"{path}: unreadable ascii values") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: ascii point indices out of order")
    return table[:, 1:].T.copy(), end
