"""Settling time of a step response into a band around its final value."""

import argparse

import numpy as np

from meas import wrdata
from meas.common import (
    MeasureError, check_increasing, data_path, parse_args, print_figures, real_column, run, tail_mean)

TAIL = 0.05


def last_exit(t, y, final, tol, t_from, t_settled):
    """Time at which y last leaves final +- tol after t_from, interpolated on the band's edge.

    None if y stays inside from t_from on; an error if y is still outside at or after t_settled.
    """
    error = y - final
    outside = (np.abs(error) > tol) & (t >= t_from)
    if not outside.any():
        return None
    k = int(np.flatnonzero(outside)[-1])
    if k == len(t) - 1 or t[k] >= t_settled:
        raise MeasureError(
            f"still outside the band at {t[k]:g} s, in the last part of the record: never settled")
    edge = np.sign(error[k]) * tol
    fraction = (error[k] - edge) / (error[k] - error[k + 1])
    return t[k] + fraction * (t[k + 1] - t[k])


def settle_time(t, i, t_step, tol, final=None):
    """From t_step to the last moment i is outside final +- tol (final: mean of the last 5 %)."""
    check_increasing(t, "time", "step record")
    if not t[0] <= t_step < t[-1]:
        raise MeasureError(f"t_step {t_step:g} s is not inside the record ({t[0]:g} to {t[-1]:g} s)")
    if not tol > 0:
        raise MeasureError(f"tolerance {tol:g} A is not positive")
    tail, t_cut = tail_mean(t, i, TAIL)
    if final is None:
        final = tail
    if t_cut <= t_step:
        raise MeasureError("the step lies in the last 5 % of the record")
    t_exit = last_exit(t, i, final, tol, t_step, t_cut)
    if t_exit is None:
        raise MeasureError("the signal never leaves the band after t_step: no step seen")
    return t_exit - t_step


def window_departures(v, ref):
    """Largest excursions below and above ref, each 0 if v never goes that way."""
    return max(ref - np.min(v), 0.0), max(np.max(v) - ref, 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.settle", description=__doc__)
    parser.add_argument("files", nargs="*", default=["step.txt"],
                        help="wrdata files with time and the current (A); relative to $SIGNOFF_DIR (default: step.txt)")
    parser.add_argument("--column", default="i", help="name of the current's column (default: i)")
    parser.add_argument("--names", nargs="*", default=None,
                        help="figure name for each file (default: settle_ns for a single file)")
    parser.add_argument("--t-step", type=float, required=True, help="time of the step, s")
    parser.add_argument("--tol", type=float, default=2.5e-6,
                        help="half-width of the band, A (default 2.5e-6: 0.25 LSB at X)")
    parser.add_argument("--final", type=float, default=None,
                        help="final value, A (default: mean of the last 5 %% of the record)")
    parser.add_argument("--sl-column", default=None,
                        help="column of a node voltage (V) whose dip and rise about --sl-ref are printed "
                             "as sl_dip_mv and sl_rise_mv, the largest over every file")
    parser.add_argument("--sl-ref", type=float, default=0.25, help="reference level of that node, V")
    args = parse_args(parser, argv)
    names = args.names if args.names is not None else ["settle_ns"]
    if len(names) != len(args.files):
        raise MeasureError(f"{len(args.files)} files but {len(names)} figure names")
    figures = {}
    dip = rise = 0.0
    for name, file in zip(names, args.files):
        path = data_path(file)
        data = wrdata.read(path)
        t = real_column(data, "time", path)
        seconds = settle_time(t, real_column(data, args.column, path), args.t_step, args.tol, args.final)
        figures[name] = seconds * 1e9
        if args.sl_column is not None:
            low, high = window_departures(real_column(data, args.sl_column, path), args.sl_ref)
            dip, rise = max(dip, low), max(rise, high)
    if args.sl_column is not None:
        figures["sl_dip_mv"] = dip * 1e3
        figures["sl_rise_mv"] = rise * 1e3
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
