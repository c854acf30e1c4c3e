# ngspice wrdata reader

import io
import math

import numpy as np


class WrdataError(Exception):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = str(path)
        self.reason = reason


class Table:
    def __init__(self, path, scale_name, scale, columns):
        self.path = str(path)
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def names(self):
        return list(self.columns)

    def column(self, name):
        if name in self.columns:
            return self.columns[name]
        for known, values in self.columns.items():
            if known.lower() == name.lower():
                return values
        held = ", ".join(self.columns) or "no vectors"
        raise WrdataError(self.path, f"no column '{name}' (the file holds {held})")

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise WrdataError(self.path, f"column '{name}' is complex, a real vector was expected")
        return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _diagnose(path, rows, width):
    # Blame the header when every row agrees on another width
    widths = {len(fields) for _, fields in rows}
    if len(widths) == 1 and width not in widths:
        raise WrdataError(path, f"the header names {width} columns but every row holds {widths.pop()}; "
                                "a vector named by an expression with spaces (v(a) - v(b)) splits the "
                                "header, so assign it with let before wrdata")

    # Locate the first bad field with its true line number
    for number, fields in rows:
        if len(fields) != width:
            raise WrdataError(path, f"line {number} has {len(fields)} fields, the header names {width}")
        for field in fields:
            if not _is_number(field):
                raise WrdataError(path, f"line {number}: field '{field}' is not a number")
    raise WrdataError(path, "data rows cannot be parsed")


def _group(path, names, data):
    columns = {}
    scale_name = names[0]
    index = 1
    while index < len(names):
        name = names[index]
        if name == scale_name:
            raise WrdataError(path, f"scale '{scale_name}' repeats in the header, so the file was "
                                    "written without 'set wr_singlescale'")
        if name in columns:
            raise WrdataError(path, f"column '{name}' appears twice in the header")

        # Two adjacent columns of one name are the real and imaginary parts of a complex vector
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def read(path):
    path = str(path)

    # Load the text
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise WrdataError(path, "file not found") from None
    except IsADirectoryError:
        raise WrdataError(path, "is a directory, not a data file") from None
    except UnicodeDecodeError:
        raise WrdataError(path, "not a text file") from None
    except OSError as exc:
        raise WrdataError(path, f"cannot be read ({exc.strerror})") from None

    # Split off the header
    lines = text.splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WrdataError(path, "file is empty")
    header_number, names = numbered[0]
    if any(_is_number(name) for name in names):
        raise WrdataError(path, "no header line of vector names (write with 'set wr_vecnames')")
    rows = numbered[1:]
    if not rows:
        raise WrdataError(path, "header but no data rows")
    width = len(names)
    if width < 2:
        raise WrdataError(path, "header names a scale but no vector")

    # Parse the numbers, with a slow pass only to explain a failure
    body = "\n".join(lines[header_number:])
    try:
        data = np.loadtxt(io.StringIO(body), dtype=float, comments=None, ndmin=2)
    except ValueError:
        _diagnose(path, rows, width)
    if data.shape != (len(rows), width):
        _diagnose(path, rows, width)

    # Reject non-finite values
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        kind = "NaN" if math.isnan(data[row, col]) else "infinite value"
        raise WrdataError(path, f"line {rows[row][0]}: {kind} in column '{names[col]}'")

    # Check the scale
    scale = data[:, 0]
    steps = np.diff(scale)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        reason = (f"scale '{names[0]}' does not increase at line {rows[row][0]} "
                  f"({scale[row]:.9g} after {scale[row - 1]:.9g})")
        if steps[row - 1] == 0:
            # ngspice prints 9 significant digits by default, which merges time points a few fs apart
            reason += "; a repeated value usually means too few printed digits, so write with 'set numdgt=12'"
        raise WrdataError(path, reason)

    return Table(path, names[0], scale, _group(path, names, data))
