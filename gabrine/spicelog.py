"""Reading ngspice batch output: .print tables and name = value lines."""

import re

import numpy as np

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")
_HEADER = re.compile(r"^Index\s+time\s+(.*\S)\s*$")


class LogError(ValueError):
    pass


def read_values(text):
    """Every 'name = number' line (from .meas and echo), last one wins."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_tables(text):
    """Columns of every .print tran table, keyed by their names, with 'time'.

    ngspice splits wide prints into several tables and repeats headers on every
    page, so rows are joined by their index.
    """
    columns = {}
    times = {}
    current = None
    for line in text.splitlines():
        header = _HEADER.match(line)
        if header:
            current = header.group(1).split()
            # ngspice cuts long vector names to the column width, which can make two alike
            if len(set(current)) != len(current):
                raise LogError(f"print columns with the same name, probably cut short: {current}")
            for name in current:
                columns.setdefault(name, {})
            continue
        if current is None or not line[:1].isdigit():
            continue
        fields = line.split()
        if len(fields) != len(current) + 2:
            raise LogError(f"print row with {len(fields)} fields under a header of {len(current) + 2}: {line!r}")
        try:
            index = int(fields[0])
            numbers = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise LogError(f"unreadable print row {line!r}") from error
        times[index] = numbers[0]
        for name, number in zip(current, numbers[1:]):
            columns[name][index] = number

    if not times:
        raise LogError("no .print table in the log")
    order = sorted(times)
    record = {"time": np.array([times[i] for i in order])}
    for name, rows in columns.items():
        if len(rows) != len(order):
            raise LogError(f"column {name} has {len(rows)} rows, time has {len(order)}")
        record[name.lower()] = np.array([rows[i] for i in order])
    return record


def read_deck_params(text):
    """Plain numeric .param assignments of a deck (expressions are skipped)."""
    params = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)(?=\s|$)", line[6:]):
            try:
                params[name.lower()] = spice_number(value)
            except ValueError:
                pass
    return params


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)
