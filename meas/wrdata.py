"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np

from meas.common import MeasureError, is_number


def parse_rows(lines, source):
    rows = []
    for number, line in lines:
        try:
            row = [float(token) for token in line.split()]
        except ValueError:
            raise MeasureError(f"{source}: line {number}: garbled row: {line.strip()[:80]!r}") from None
        rows.append((number, row))
    return rows


def group_names(names):
    """Runs of equal consecutive names: [(name, count), ...]."""
    groups = []
    for name in names:
        if groups and groups[-1][0] == name:
            groups[-1][1] += 1
        else:
            groups.append([name, 1])
    return [(name, count) for name, count in groups]


def read(path):
    """Columns of a wrdata file by vector name, complex where ngspice wrote real and imaginary parts.

    ngspice 45 writes a complex vector's name over both of its columns; a name written once over two
    columns (older releases) is accepted when every vector but the scale is complex. A vector that
    repeats the scale, or a real vector written twice, gives equal columns and is read once.
    """
    source = str(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{source}: missing file") from None
    except OSError as error:
        raise MeasureError(f"{source}: cannot read: {error}") from None
    lines = [(k + 1, line) for k, line in enumerate(text.splitlines()) if line.strip()]
    if not lines:
        raise MeasureError(f"{source}: empty file")
    names = lines[0][1].split()
    if is_number(names[0]):
        raise MeasureError(f"{source}: no header line of vector names (set wr_vecnames)")
    rows = parse_rows(lines[1:], source)
    if not rows:
        raise MeasureError(f"{source}: no data rows")
    width = len(rows[0][1])
    for number, row in rows:
        if len(row) != width:
            raise MeasureError(
                f"{source}: line {number}: {len(row)} numbers where the first row has {width}")
    table = np.array([row for _, row in rows])
    for k in range(width):
        bad = ~np.isfinite(table[:, k])
        if bad.any():
            number = rows[int(np.argmax(bad))][0]
            raise MeasureError(f"{source}: line {number}: {table[bad, k][0]} in column {k + 1}")

    scale = names[0]
    groups = group_names(names[1:])
    if width == len(names):
        spans = [(scale, 1)] + groups
    elif width == 1 + 2 * (len(names) - 1) and all(count == 1 for _, count in groups):
        spans = [(scale, 1)] + [(name, 2) for name in names[1:]]
    else:
        raise MeasureError(f"{source}: {len(names)} names in the header but {width} numbers a row")

    data = {}
    first = 0
    for name, count in spans:
        block = table[:, first:first + count]
        first += count
        if count == 1:
            values = block[:, 0]
        elif count == 2 and np.array_equal(block[:, 0], block[:, 1]):
            values = block[:, 0]
        elif count == 2:
            values = block[:, 0] + 1j * block[:, 1]
        else:
            raise MeasureError(f"{source}: vector '{name}' spans {count} columns")
        if name in data:
            if np.array_equal(data[name], values):
                continue
            raise MeasureError(f"{source}: vector '{name}' appears twice with different values "
                               "(several plots, or no wr_singlescale?)")
        data[name] = values
    return data
