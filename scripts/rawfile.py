"""Reader for ngspice raw files (binary or ascii, real data)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name: numpy array} of the last plot in an ngspice raw file."""
    data = Path(path).read_bytes()
    plots = {}
    position = 0
    while data[position:].strip():
        position, plots = _read_plot(data, position)
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def _read_plot(data, position):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError("header ends before the data")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError("variable list is cut short")
                fields = data[position:end].decode("ascii").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"garbled variable line: {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise RawFileError("complex data is not read here")
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"header lacks a count: {error}") from error
    if len(names) != variables:
        raise RawFileError("variable count and list disagree")

    if key == "binary":
        size = variables * points * 8
        block = data[position:position + size]
        if len(block) != size:
            raise RawFileError(f"truncated: {len(block)} of {size} data bytes")
        values = np.frombuffer(block, dtype="<f8").reshape(points, variables)
        position += size
    else:
        values, position = _read_ascii(data, position, variables, points)

    if points < 2 or not np.all(np.isfinite(values)):
        raise RawFileError("too few points or values that are not finite")
    return position, {name: values[:, i].copy() for i, name in enumerate(names)}


def _read_ascii(data, position, variables, points):
    tokens = []
    end = position
    needed = variables * points
    text = data[position:].decode("ascii", errors="replace").split("\n")
    consumed = 0
    for line in text:
        consumed += len(line) + 1
        fields = line.split()
        if not fields:
            continue
        if len(tokens) % variables == 0:
            if len(fields) != 2:
                raise RawFileError(f"garbled point line: {line!r}")
            tokens.append(fields[1])
        else:
            if len(fields) != 1:
                raise RawFileError(f"garbled value line: {line!r}")
            tokens.append(fields[0])
        if len(tokens) == needed:
            end = position + consumed
            break
    if len(tokens) != needed:
        raise RawFileError(f"truncated: {len(tokens)} of {needed} values")
    try:
        values = np.array([float(t) for t in tokens]).reshape(points, variables)
    except ValueError as error:
        raise RawFileError(f"garbled number: {error}") from error
    return values, end
