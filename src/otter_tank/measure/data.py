# ==============================================================================
# data.py           Readers for ngspice wrdata tables
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def read_ac(path, name, minimum_rows=3):
    """Frequency and the complex vector `name` from an AC wrdata file."""
    scale, columns = _read(path, "frequency", name, 2, minimum_rows)
    return scale, columns[:, 0] + 1j * columns[:, 1]


def read_tran(path, name, minimum_rows=3):
    """Time and the real vector `name` from a transient wrdata file."""
    scale, columns = _read(path, "time", name, 1, minimum_rows)
    return scale, columns[:, 0]


def read_spectrum(path, name, minimum_rows=3):
    """Frequency and the real vector `name` from a wrdata file of a noise analysis."""
    scale, columns = _read(path, "frequency", name, 1, minimum_rows)
    return scale, columns[:, 0]


def paired(first, second, least, names):
    """Two equal 1-D arrays of at least `least` finite samples, as floats."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < least:
        raise MeasureError(f"{names[0]} and {names[1]} differ in shape or hold fewer than "
                           f"{least} samples: {first.shape}, {second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{names[0]} or {names[1]} not finite")
    return first, second


def read_raw(path):
    """Scale and vectors of an ASCII raw file of one real plot, by lower-case name.

    A name written twice keeps its first vector, as read_columns() does.
    """
    lines = _lines(path, "raw file")

    fields = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key in ("Variables", "Values"):
            break
        if colon:
            fields[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex plot, a real one is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable and point counts") from None

    names = []
    for offset in range(1, count + 1):
        parts = lines[number + offset].split() if number + offset < len(lines) else []
        if len(parts) < 2 or parts[0] != str(offset - 1):
            raise MeasureError(f"{path}:{number + offset + 1}: variable {offset - 1} not listed")
        names.append(parts[1].lower())
    start = number + count + 1
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise MeasureError(f"{path}:{start + 1}: no Values section after the variables")

    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values, {points} points of {count} "
                           f"variables need {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: unparsed number among the values") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: points are not numbered 0 to {points - 1}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index + 1])
    return columns


def read_columns(path, minimum_rows=1):
    """Every vector of a wrdata file by its lower-case name, the first of a repeated name kept.

    An operating point or a `wrdata ... all` writes a scale column per plot, so
    a name may stand more than once.
    """
    header, rows = _table(path)
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {minimum_rows} needed")
    table = np.array([values for _, values in rows])
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), table[:, index])
    return columns


def read_figures(path, names=()):
    """Figures of a "name = value" file by name, each of `names` present, every one finite.

    Lines that start with # are comments.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: figures file not found") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found:
            raise MeasureError(f"{path}:{number}: not a figure: {line}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed number in: {line}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value not finite in: {line}")
        if found.group(1) in figures:
            raise MeasureError(f"{path}:{number}: {found.group(1)} given twice")
        figures[found.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def _lines(path, what):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {what} unreadable: {error}") from None


def _table(path):
    """Header and numbered rows of a wrdata file, every row as wide as the header."""
    lines = _lines(path, "data file")
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty data file")
    header = numbered[0][1]
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, "
                               f"the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed number in: "
                               f"{' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite in: {' '.join(fields)}")
        rows.append((number, values))
    return header, rows


def _read(path, scale_name, name, width, minimum_rows):
    header, rows = _table(path)
    if header[0] != scale_name or header.count(scale_name) != 1:
        raise MeasureError(f"{path}: no header line starting with '{scale_name}' "
                           f"(wrdata needs wr_singlescale and wr_vecnames)")
    found = [i for i, column in enumerate(header) if column == name]
    if not found:
        raise MeasureError(f"{path}: no vector {name!r} in the header")
    if len(found) != width or found[-1] - found[0] != width - 1:
        kind = "complex" if width == 2 else "real"
        raise MeasureError(f"{path}: vector {name!r} fills {len(found)} columns, "
                           f"a {kind} vector given once fills {width}")
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {minimum_rows} needed")

    table = np.array([values for _, values in rows])
    scale = table[:, 0]
    falls = np.flatnonzero(np.diff(scale) <= 0)
    if falls.size:
        number = rows[falls[0] + 1][0]
        raise MeasureError(f"{path}:{number}: {scale_name} does not rise strictly")
    return scale, table[:, found[0]:found[0] + width]
