# -----------------------------------------------------------------------------
# readers.py : ngspice wrdata and ASCII raw readers
# -----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise DataError(f"{path}: file is empty")
    return text


def parse_number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise DataError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: value '{token}' is not finite")
    return value


def read_lines(path):
    """Lines of a file that ngspice finished writing."""
    text = read_text(path)
    if not text.endswith("\n"):
        raise DataError(f"{path}: last line is cut short (file truncated)")
    return text.splitlines()


# -----------------------------------------------------------------------------
# wrdata with wr_singlescale and wr_vecnames
# -----------------------------------------------------------------------------

def read_wrdata(path):
    """Return (scale name, scale array, {vector name: array})."""
    lines = read_lines(path)
    names = lines[0].split()
    if not names:
        raise DataError(f"{path}: header line is empty")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise DataError(f"{path}: header line is missing (first line holds numbers)")

    # column groups, a doubled name is one complex vector
    groups = []
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            groups.append((name, column, True))
            column += 2
        else:
            groups.append((name, column, False))
            column += 1
    seen = [name for name, _, _ in groups]
    if len(set(seen)) != len(seen) or names[0] in seen:
        raise DataError(f"{path}: a vector name appears twice in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        where = f"{path} line {number}"
        if len(tokens) != len(names):
            raise DataError(f"{where}: {len(tokens)} columns where the header has {len(names)} (truncated or garbled)")
        rows.append([parse_number(token, where) for token in tokens])
    if not rows:
        raise DataError(f"{path}: no data rows")

    table = np.array(rows)
    vectors = {}
    for name, column, is_complex in groups:
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return names[0], table[:, 0], vectors


def vector(vectors, name, path, complex_data=None):
    if name not in vectors:
        raise DataError(f"{path}: vector '{name}' is missing (found {', '.join(sorted(vectors)) or 'none'})")
    data = vectors[name]
    if complex_data is True and not np.iscomplexobj(data):
        raise DataError(f"{path}: vector '{name}' should be complex (two columns)")
    if complex_data is False and np.iscomplexobj(data):
        raise DataError(f"{path}: vector '{name}' should be real (one column)")
    return data


# -----------------------------------------------------------------------------
# ASCII raw files
# -----------------------------------------------------------------------------

def read_raw_plots(path):
    """Return every plot of an ASCII raw file as a dict with name, flags and vectors."""
    lines = read_lines(path)
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        plot, index = parse_raw_plot(lines, index, path)
        plots.append(plot)
    if not plots:
        raise DataError(f"{path}: no plot found")
    return plots


def read_raw(path):
    """Return {vector name: array} of a raw file holding one plot."""
    plots = read_raw_plots(path)
    if len(plots) != 1:
        raise DataError(f"{path}: holds {len(plots)} plots where one is expected")
    return plots[0]["vectors"]


def parse_raw_plot(lines, index, path):
    header = {}
    while True:
        if index >= len(lines):
            raise DataError(f"{path}: header ends before 'Values:' (truncated or not a raw file)")
        line = lines[index]
        index += 1
        key, colon, value = line.partition(":")
        if not colon:
            raise DataError(f"{path} line {index}: '{line.strip()}' is not a raw file header line")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise DataError(f"{path}: header line '{key}' is missing")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise DataError(f"{path}: variable or point count is not an integer") from None
    if count < 1 or points < 1:
        raise DataError(f"{path}: plot '{header['plotname']}' holds no data")
    is_complex = "complex" in header["flags"].lower()

    names = []
    for _ in range(count):
        if index >= len(lines):
            raise DataError(f"{path}: variable list is truncated")
        fields = lines[index].split()
        index += 1
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise DataError(f"{path} line {index}: bad variable line '{lines[index - 1].strip()}'")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise DataError(f"{path}: a variable name appears twice")
    if index < len(lines) and lines[index].strip().lower() == "binary:":
        raise DataError(f"{path}: binary raw file, write it after 'set filetype=ascii'")
    if index >= len(lines) or lines[index].strip().lower() != "values:":
        raise DataError(f"{path}: 'Values:' line missing after the variable list")
    index += 1

    # each point is its index then one value per line
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        while index < len(lines) and not lines[index].strip():
            index += 1
        for variable in range(count):
            if index >= len(lines):
                raise DataError(f"{path}: values stop at point {point} of {points} (file truncated)")
            fields = lines[index].split()
            index += 1
            where = f"{path} line {index}"
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise DataError(f"{where}: expected point {point} with its first value")
                fields = fields[1:]
            elif len(fields) != 1:
                raise DataError(f"{where}: expected one value, found '{lines[index - 1].strip()}'")
            values[point, variable] = parse_value(fields[0], is_complex, where)

    vectors = {name: values[:, column] for column, name in enumerate(names)}
    return {"plotname": header["plotname"], "flags": header["flags"], "vectors": vectors}, index


def parse_value(token, is_complex, where):
    if not is_complex:
        return parse_number(token, where)
    parts = token.split(",")
    if len(parts) != 2:
        raise DataError(f"{where}: '{token}' is not a complex value")
    return complex(parse_number(parts[0], where), parse_number(parts[1], where))


def raw_node(vectors, node):
    """Voltage of a node by its ngspice name, ground as zeros."""
    node = node.lower()
    if node in ("0", "gnd"):
        return np.zeros(len(next(iter(vectors.values()))))
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    return None


def read_key_values(path):
    """Lines 'key = value' of a small text file."""
    entries = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        key, sign, value = line.partition("=")
        if not sign or not key.strip() or not value.strip():
            raise DataError(f"{path} line {number}: expected 'key = value', found '{line.strip()}'")
        key = key.strip().lower()
        if key in entries:
            raise DataError(f"{path}: key '{key}' appears twice")
        entries[key] = value.strip()
    return entries
