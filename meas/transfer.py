"""Summed-current transfer over the active count: INL against the endpoint line, gain error, SL excursion."""

import argparse

import numpy as np

from meas import wrdata
from meas.common import MeasureError, data_path, parse_args, print_figures, real_column, run

DEFAULT_UNIT = 10e-6


def endpoint_line(n, i):
    """Slope and intercept of the line through the first and last points."""
    slope = (i[-1] - i[0]) / (n[-1] - n[0])
    return slope, i[0] - slope * n[0]


def inl_lsb(n, i):
    """Largest |deviation from the endpoint line|, in LSB = the line's slope."""
    slope, intercept = endpoint_line(n, i)
    if slope == 0:
        raise MeasureError("the summed current does not change with the count")
    return np.max(np.abs(i - (intercept + slope * n))) / abs(slope)


def gain_error_pct(n, i, unit):
    slope, _ = endpoint_line(n, i)
    return (slope / unit - 1) * 100


def excursion_mv(v):
    return (np.max(v) - np.min(v)) * 1e3


def oriented(isum):
    """isum with its sign chosen so that it rises with the count.

    For a current of one sign that grows with the count this is |isum|; a net current through zero (a
    standing offset at X) keeps its shape, which |isum| would fold.
    """
    return isum if isum[-1] >= isum[0] else -isum


def measure(n, isum, vsl, unit=DEFAULT_UNIT):
    if len(n) < 3:
        raise MeasureError(f"{len(n)} counts: at least 3 are needed for an INL")
    order = np.argsort(n, kind="stable")
    n, isum, vsl = n[order], isum[order], vsl[order]
    if np.any(np.diff(n) == 0):
        raise MeasureError("a count appears twice")
    if not unit > 0:
        raise MeasureError(f"nominal unit current {unit} A is not positive")
    i = oriented(isum)
    return {
        "inl_lsb": inl_lsb(n, i),
        "gain_err_pct": gain_error_pct(n, i, unit),
        "sl_excursion_mv": excursion_mv(vsl),
    }


def nominal_unit(data, option, source):
    """--unit, else |a constant column 'unit'|, else 10 uA (one count at X)."""
    if option is not None:
        return option
    if "unit" not in data:
        return DEFAULT_UNIT
    unit = real_column(data, "unit", source)
    if np.ptp(unit) > 1e-9 * np.max(np.abs(unit)):
        raise MeasureError(f"{source}: column 'unit' is not constant")
    return abs(float(unit[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.transfer", description=__doc__)
    parser.add_argument("file", nargs="?", default="transfer.txt",
                        help="wrdata file with n, isum (A, either sign), vsl (V), optional unit (A, sign ignored); "
                             "relative to $SIGNOFF_DIR (default: transfer.txt)")
    parser.add_argument("--unit", type=float, default=None,
                        help="nominal current per count at the measured node, A "
                             "(default: column 'unit', else 10e-6, one count at X)")
    args = parse_args(parser, argv)
    path = data_path(args.file)
    data = wrdata.read(path)
    n, isum, vsl = (real_column(data, name, path) for name in ("n", "isum", "vsl"))
    figures = measure(n, isum, vsl, nominal_unit(data, args.unit, path))
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
