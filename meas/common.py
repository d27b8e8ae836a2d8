"""Shared pieces of the post scripts: errors, data paths, figure lines, time windows."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A file or a signal from which the figure cannot be measured."""


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def data_path(name):
    """A deck's output file: relative names lie in $SIGNOFF_DIR (or the current folder)."""
    path = Path(name)
    if path.is_absolute():
        return path
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / path


def column(data, name, source):
    """One named column of a file read by wrdata.read, or a clear error."""
    if name not in data:
        raise MeasureError(f"{source}: missing column '{name}' (columns: {', '.join(data)})")
    return data[name]


def real_column(data, name, source):
    values = column(data, name, source)
    if np.iscomplexobj(values):
        raise MeasureError(f"{source}: column '{name}' is complex, expected real values")
    return values


def check_increasing(values, name, source, strict=False):
    steps = np.diff(values)
    bad = steps <= 0 if strict else steps < 0
    if bad.any():
        k = int(np.argmax(bad)) + 1
        raise MeasureError(f"{source}: '{name}' does not increase at row {k + 1} ({values[k]:g})")


def figure_line(name, value):
    """'name = number', refusing a value that is not a finite number."""
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is {value}: not measured")
    return f"{name} = {value:.6g}"


def print_figures(figures):
    lines = [figure_line(name, value) for name, value in figures.items()]
    print("\n".join(lines))


def window_mean(t, y, t_start, t_stop):
    """Time average of y over [t_start, t_stop] by the trapezoid rule."""
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s is not inside the record ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(grid, t, y)
    return np.trapezoid(values, grid) / (t_stop - t_start)


def tail_mean(t, y, fraction):
    """Time average of y over the last fraction of the record."""
    t_cut = t[-1] - fraction * (t[-1] - t[0])
    return window_mean(t, y, t_cut, t[-1]), t_cut


def run(main):
    """Entry point of a post script: a MeasureError ends it with exit code 1."""
    try:
        main()
    except MeasureError as error:
        print(f"meas.{Path(sys.argv[0]).stem}: error: {error}", file=sys.stderr)
        sys.exit(1)


def parse_args(parser, argv=None):
    """parser.parse_args, reading '--final -8e-05' as '--final=-8e-05'.

    argparse takes a negative number written with an exponent for an option name.
    """
    tokens = list(sys.argv[1:] if argv is None else argv)
    joined = []
    for token in tokens:
        previous = joined[-1] if joined else ""
        action = parser._option_string_actions.get(previous)
        if token.startswith("-") and is_number(token) and action is not None and action.nargs is None:
            joined[-1] = f"{previous}={token}"
        else:
            joined.append(token)
    return parser.parse_args(joined)
