"""Start-up time: from the supply ramp until every judged node stays within its final value +- tol."""

import argparse

from meas import wrdata
from meas.common import (
    MeasureError, check_increasing, data_path, parse_args, print_figures, real_column, run, tail_mean)
from meas.settle import last_exit

TAIL = 0.02


def startup_time(t, nodes, t0, tol):
    """Largest time from t0 to a node's last exit from its band (final: mean of the last 2 %).

    Returns the time and the name of the slowest node.
    """
    check_increasing(t, "time", "start-up record")
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 {t0:g} s is not inside the record ({t[0]:g} to {t[-1]:g} s)")
    if not tol > 0:
        raise MeasureError(f"tolerance {tol:g} V is not positive")
    slowest, worst = None, None
    for name, v in nodes.items():
        final, t_cut = tail_mean(t, v, TAIL)
        if t_cut <= t0:
            raise MeasureError("t0 lies in the last 2 % of the record")
        try:
            t_exit = last_exit(t, v, final, tol, t0, t_cut)
        except MeasureError as error:
            raise MeasureError(f"node {name}: {error}") from None
        if t_exit is not None and (worst is None or t_exit > worst):
            slowest, worst = name, t_exit
    if worst is None:
        raise MeasureError("no judged node leaves its band after t0: no start-up seen")
    return worst - t0, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.startup", description=__doc__)
    parser.add_argument("file", nargs="?", default="startup.txt",
                        help="wrdata file with time and node voltages; relative to $SIGNOFF_DIR "
                             "(default: startup.txt)")
    parser.add_argument("--t0", type=float, default=0.0, help="start of the supply ramp, s (default 0)")
    parser.add_argument("--tol-mv", type=float, default=1.0, help="half-width of the band, mV (default 1)")
    parser.add_argument("--nodes", nargs="+", default=None, metavar="NAME",
                        help="columns to judge (default: all but time)")
    args = parse_args(parser, argv)
    path = data_path(args.file)
    data = wrdata.read(path)
    t = real_column(data, "time", path)
    names = args.nodes if args.nodes is not None else [name for name in data if name != "time"]
    if not names:
        raise MeasureError(f"{path}: no node columns besides time")
    nodes = {name: real_column(data, name, path) for name in names}
    seconds, slowest = startup_time(t, nodes, args.t0, args.tol_mv * 1e-3)
    print(f"slowest node: {slowest}")
    figures = {"startup_us": seconds * 1e6}
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
