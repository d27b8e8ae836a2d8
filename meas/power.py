"""Mean supply power over a time window: every idd column is one supply, and power_uw is their sum."""

import argparse

import numpy as np

from meas import wrdata
from meas.common import (
    MeasureError, check_increasing, data_path, parse_args, print_figures, real_column, run, window_mean)


def mean_power(t, vdd, idd, t_start, t_stop):
    """|(1 / (t_stop - t_start)) * integral of vdd * idd dt|, trapezoid.

    The magnitude is taken of the mean, not of each sample: charge that flows back into the supply
    for a moment (a node discharging through it) is returned energy, not spent energy.
    """
    return abs(window_mean(t, vdd * idd, t_start, t_stop))


def supplies(data, source):
    """Pairs {suffix: (vdd, idd)}: idd with vdd, idd_NAME with vdd_NAME (or vdd)."""
    pairs = {}
    for name in data:
        if name == "idd" or name.startswith("idd_"):
            suffix = name[4:]
            voltage = "vdd_" + suffix if suffix and "vdd_" + suffix in data else "vdd"
            pairs[suffix] = (real_column(data, voltage, source), real_column(data, name, source))
    if not pairs:
        raise MeasureError(f"{source}: missing column 'idd' (columns: {', '.join(data)})")
    return pairs


def measure(t, pairs, t_start, t_stop):
    check_increasing(t, "time", "power record")
    figures = {}
    for suffix, (vdd, idd) in pairs.items():
        if suffix:
            figures[f"power_{suffix}_uw"] = mean_power(t, vdd, idd, t_start, t_stop) * 1e6
    total = sum(mean_power(t, vdd, idd, t_start, t_stop) for vdd, idd in pairs.values())
    return {"power_uw": total * 1e6, **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.power", description=__doc__)
    parser.add_argument("file", nargs="?", default="power.txt",
                        help="wrdata file with time, idd (A, either sign), vdd (V), and optionally "
                             "idd_NAME with vdd_NAME (or vdd) for more supplies, each printed as "
                             "power_NAME_uw; relative to $SIGNOFF_DIR (default: power.txt)")
    parser.add_argument("--t-start", type=float, required=True, help="start of the window, s")
    parser.add_argument("--t-stop", type=float, required=True, help="end of the window, s")
    args = parse_args(parser, argv)
    path = data_path(args.file)
    data = wrdata.read(path)
    figures = measure(real_column(data, "time", path), supplies(data, path), args.t_start, args.t_stop)
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
