"""Readers for ngspice wrdata tables and raw files."""

import re
from pathlib import Path

import numpy as np

from espmiller.measure import MeasurementError

VOLTAGE = re.compile(r"v\((.*)\)")
BRANCH = re.compile(r"(.*)#branch")
SPACE = re.compile(rb"\s*")


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    data = path.read_bytes()
    if not data.strip():
        raise MeasurementError(f"{path}: empty file")
    return data


def read_table(path, scale="time"):
    """Columns of a wrdata table (wr_singlescale, wr_vecnames) by lower-case name, its scale first."""
    lines = _text(path).decode("latin-1").splitlines()
    names = lines[0].lower().split()
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names {names}; write it with wr_singlescale")
    if not names or names[0] != scale:
        raise MeasurementError(f"{path}: the first column is {names[:1]}, not {scale}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows of data")

    values = np.array(rows)
    if not np.isfinite(values).all():
        raise MeasurementError(f"{path}: values that are not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


def column(table, name, source="the table"):
    """One column of a table; its absence is an error."""
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"{source} has no column {name}; it has {', '.join(sorted(table))}")
    return table[key]


def _vector_name(name):
    name = name.lower()
    voltage = VOLTAGE.fullmatch(name)
    return voltage[1] if voltage else name


def _plot(data, position, path):
    """One plot's header and values; returns (plotname, {name: values}, next position)."""
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: the header ends before its values")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = header.get("no. variables", "")
            if not count.isdigit():
                raise MeasurementError(f"{path}: no valid 'No. Variables' line before the variables")
            for _ in range(int(count)):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split() if end >= 0 else []
                if len(fields) < 2:
                    raise MeasurementError(f"{path}: the list of variables is cut short")
                names.append(_vector_name(fields[1]))
                position = end + 1
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = rest.strip()

    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no valid 'No. Variables' or 'No. Points' line") from None
    if "complex" in header.get("flags", "").lower():
        raise MeasurementError(f"{path}: complex data, a transient raw file is real")
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    if len(set(names)) != count:
        raise MeasurementError(f"{path}: repeated variable names")

    if key == "binary":
        size = 8 * count * points
        if len(data) - position < size:
            raise MeasurementError(f"{path}: {len(data) - position} bytes of values, {size} declared")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
        position += size
    else:
        values, position = _ascii_values(data, position, count, points, path)

    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    for name in list(vectors):
        branch = BRANCH.fullmatch(name)
        if branch:
            vectors.setdefault(f"i({branch[1]})", vectors[name])
    return header.get("plotname", ""), vectors, position


def _ascii_values(data, position, count, points, path):
    # Each point is its index, then one value a line.
    tokens = []
    needed = points * (count + 1)
    while len(tokens) < needed:
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        if position >= len(data):
            raise MeasurementError(f"{path}: {len(tokens)} of {needed} values and indices")
        tokens.extend(data[position:end].split())
        position = end + 1
    if len(tokens) != needed:
        raise MeasurementError(f"{path}: values do not end where the declared points do")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError:
        raise MeasurementError(f"{path}: a value that is not a real number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: point indices out of order")
    return table[:, 1:], position


def read_raw(path):
    """Vectors of the last transient plot of an ngspice raw file, binary or ascii. Node voltages go by bare node
    name (v(xdut.n) is xdut.n), currents as i(vname)."""
    data = _text(path)
    plots = []
    position = SPACE.match(data).end()
    while position < len(data):
        name, vectors, position = _plot(data, position, path)
        plots.append((name, vectors))
        position = SPACE.match(data, position).end()

    transient = [vectors for name, vectors in plots if name.lower().startswith("transient")]
    if not transient:
        raise MeasurementError(f"{path}: no transient plot among {[name for name, _ in plots]}")
    vectors = transient[-1]
    if "time" not in vectors:
        raise MeasurementError(f"{path}: the transient plot has no time vector")
    if not all(np.isfinite(values).all() for values in vectors.values()):
        raise MeasurementError(f"{path}: values that are not finite")
    return vectors
