# ==============================================================================
# traces.py  Readers for ngspice wrdata and echo output
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np


class TraceError(ValueError):
    """A simulator output file is missing, incomplete or garbled."""


def read_lines(path):
    """The lines of a text file; a missing or unreadable one fails with its name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TraceError(f"{path}: file not found") from None
    except OSError as error:
        raise TraceError(f"{path}: cannot read ({error.strerror})") from None
    return path, text.splitlines()


def _parse_number(token):
    try:
        return float(token)
    except ValueError:
        return None


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def _column_groups(path, header):
    """Pair the header columns into (name, first column, is_complex)."""
    groups = []
    column = 0
    while column < len(header):
        name = header[column]
        width = 1
        while column + width < len(header) and header[column + width] == name:
            width += 1
        if width > 2:
            raise TraceError(f"{path}: column '{name}' appears {width} times in a row")
        groups.append((name, column, width == 2))
        column += width

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise TraceError(
                f"{path}: column '{name}' appears twice "
                "(set wr_singlescale before wrdata)")
        seen.add(name)
    return groups


def read_wrdata(path, names=None):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns one array per vector, keyed by the header name, the scale
    included. A vector written as two equal-named columns is complex.
    """
    path, lines = read_lines(path)
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)
                if line.strip()]
    if not numbered:
        raise TraceError(f"{path}: file is empty")

    _, header = numbered[0]
    if _parse_number(header[0]) is not None:
        raise TraceError(f"{path}: no header line (set wr_vecnames before wrdata)")
    groups = _column_groups(path, header)
    if groups[0][2]:
        raise TraceError(f"{path}: scale '{header[0]}' is complex")

    # data rows
    rows = []
    row_lines = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(header):
            raise TraceError(
                f"{path}: line {number} has {len(tokens)} columns, "
                f"header has {len(header)}")
        values = []
        for column, token in enumerate(tokens):
            value = _parse_number(token)
            if value is None:
                raise TraceError(
                    f"{path}: line {number}: '{token}' in column '{header[column]}' "
                    "is not a number")
            if not math.isfinite(value):
                raise TraceError(
                    f"{path}: line {number}: {token} in column '{header[column]}' "
                    "is not finite")
            values.append(value)
        if rows and values == rows[-1]:
            continue
        rows.append(values)
        row_lines.append(number)
    if not rows:
        raise TraceError(f"{path}: no data rows")

    table = np.array(rows, dtype=float)
    scale = table[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise TraceError(
            f"{path}: line {row_lines[bad]}: {header[0]} {scale[bad]:.9g} does not "
            f"increase from {scale[bad - 1]:.9g}")

    traces = {}
    for name, column, is_complex in groups:
        if is_complex:
            traces[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            traces[name] = table[:, column].copy()

    if names is not None:
        if isinstance(names, str):
            names = [names]
        missing = [name for name in names if name not in traces]
        if missing:
            hints = [f" ('{name.lower()}' is present)" if name.lower() in traces else ""
                     for name in missing]
            listed = ", ".join(f"'{name}'{hint}" for name, hint in zip(missing, hints))
            raise TraceError(f"{path}: missing trace(s) {listed}")
    return traces


# ------------------------------------------------------------------------------
# echo values
# ------------------------------------------------------------------------------

_VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_values(path):
    """Read 'name = number' lines, as written by echo in a control block."""
    path, lines = read_lines(path)
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = _VALUE_LINE.match(line)
        value = _parse_number(match.group(2)) if match else None
        if value is None:
            raise TraceError(f"{path}: line {number} is not 'name = number': {line.strip()}")
        name = match.group(1)
        if not math.isfinite(value):
            raise TraceError(f"{path}: line {number}: {name} is {match.group(2)}")
        if name in values:
            raise TraceError(f"{path}: line {number}: {name} is given twice")
        values[name] = value
    if not values:
        raise TraceError(f"{path}: no values")
    return values
