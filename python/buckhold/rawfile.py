"""Reader for ngspice raw files (binary or ASCII, real data)."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name: array} of the first plot in an ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "-1"))
            if count < 1:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points < 1 or not names:
        raise RawError(f"{path}: no points or no variables")

    if kind == "Binary":
        values = np.frombuffer(data, dtype="<f8", offset=position)
        if values.size < points * len(names):
            raise RawError(
                f"{path}: {values.size // len(names)} of {points} points present (truncated)")
        values = values[: points * len(names)].reshape(points, len(names))
    else:
        numbers = data[position:].decode("latin-1").split()
        rows = []
        step = len(names) + 1
        for index in range(points):
            chunk = numbers[index * step:(index + 1) * step]
            if len(chunk) < step:
                raise RawError(f"{path}: {index} of {points} points present (truncated)")
            rows.append([float(x) for x in chunk[1:]])
        values = np.array(rows)

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds nan or inf")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def voltage(vectors, node):
    """The voltage of a node, under either of ngspice's names for it."""
    node = node.lower()
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise RawError(f"no vector for node {node}")
