"""Reading ngspice binary raw files (write in a .control block)."""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of the one real analysis in a binary raw file, keyed by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section (only binary raw files are read)")
    header = data[:marker].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    flags = ""
    in_variables = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip().lower()
        elif line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            words = line.split()
            if len(words) >= 3:
                names.append(words[1].lower())
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: header gives {count} variables and lists {len(names)}")
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not read")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise RawError(f"{path}: {body.size} values for {points} points of {count} variables")
    table = body[:count * points].reshape(points, count)
    if points < 2 or not np.all(np.diff(table[:, 0]) >= 0):
        raise RawError(f"{path}: time is not increasing")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
