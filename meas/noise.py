"""Rms noise of an integrate-and-dump window, |H(f)| = |sinc(f T)|, from a noise spectral density."""

import argparse

import numpy as np

from meas import wrdata
from meas.common import MeasureError, check_increasing, data_path, parse_args, print_figures, real_column, run


def window_rms(f, density, window):
    """sqrt( integral of S(f) |H(f)|^2 df ), S = density^2 one-sided, H = sin(pi f T) / (pi f T)."""
    check_increasing(f, "frequency", "noise spectrum", strict=True)
    if f[0] < 0:
        raise MeasureError("negative frequency in the noise spectrum")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if not window > 0:
        raise MeasureError(f"window {window:g} s is not positive")
    if f[-1] < 2 / window:
        raise MeasureError(
            f"the spectrum stops at {f[-1]:g} Hz, below 2 / T = {2 / window:g} Hz: "
            "the window's band is cut off")
    s = density**2
    h = np.sinc(f * window)
    return np.sqrt(np.trapezoid(s * h**2, f))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.noise", description=__doc__)
    parser.add_argument("file", nargs="?", default="noise.txt",
                        help="wrdata file with frequency and the density (A/sqrt(Hz)); "
                             "relative to $SIGNOFF_DIR (default: noise.txt)")
    parser.add_argument("--column", default="inoise", help="density column (default: inoise)")
    parser.add_argument("--window", type=float, default=1.04e-9,
                        help="integration window T, s (default 1.04e-9)")
    parser.add_argument("--lsb", type=float, default=10e-6, help="one LSB, A (default 10e-6 at X)")
    args = parse_args(parser, argv)
    if not args.lsb > 0:
        raise MeasureError(f"LSB {args.lsb:g} A is not positive")
    path = data_path(args.file)
    data = wrdata.read(path)
    rms = window_rms(real_column(data, "frequency", path), real_column(data, args.column, path), args.window)
    figures = {"in_rms_lsb": rms / args.lsb}
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
