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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.settle", description=__doc__)
    parser.add_argument("file", nargs="?", default="step.txt",
                        help="wrdata file with time and the current (A); relative to $SIGNOFF_DIR (default: step.txt)")
    parser.add_argument("--column", default="i", help="name of the current's column (default: i)")
    parser.add_argument("--t-step", type=float, required=True, help="time of the step, s")
    parser.add_argument("--tol", type=float, default=2.5e-6,
                        help="half-width of the band, A (default 2.5e-6: 0.25 LSB at X)")
    parser.add_argument("--final", type=float, default=None,
                        help="final value, A (default: mean of the last 5 %% of the record)")
    args = parse_args(parser, argv)
    path = data_path(args.file)
    data = wrdata.read(path)
    seconds = settle_time(real_column(data, "time", path), real_column(data, args.column, path),
                          args.t_step, args.tol, args.final)
    figures = {"settle_ns": seconds * 1e9}
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
