"""Phase margin and unity-gain frequency of a loop probed by Tian's method."""

import argparse

import numpy as np

from meas import wrdata
from meas.common import (
    MeasureError, check_increasing, column, data_path, parse_args, print_figures, real_column, run)

PROBE = ("vx1", "ix1", "vx2", "ix2")


def tian(vx1, ix1, vx2, ix2):
    """Loop gain T = -1 / (1 - 1 / (2 (ix1 vx2 - vx1 ix2) + vx1 + ix2)).

    Run 1: probe voltage source at ac 1, current source at ac 0; run 2 the other way round. vx is the
    voltage at the probe source's + node, where the current source feeds in; ix is the probe source's
    current (ngspice's i(V): into its + node).
    """
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def margin(f, t):
    """Where |T| first falls through 1 (interpolated in log f), and 180 + phase(T) there, in degrees."""
    check_increasing(f, "frequency", "loop gain", strict=True)
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive for a logarithmic interpolation")
    if np.any(t == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    gain = np.log(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if gain[0] < 0:
        raise MeasureError(f"|T| = {np.abs(t[0]):.3g} < 1 at the lowest frequency {f[0]:g} Hz")
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"phase(T) = {phase[0]:.1f} deg at the lowest frequency: start the sweep below the loop's "
            "first pole, or the probe is reversed (positive feedback)")
    below = np.flatnonzero(gain < 0)
    if not below.size:
        raise MeasureError(f"|T| never falls through 1 up to {f[-1]:g} Hz")
    k = int(below[0]) - 1
    logf = np.log(f)
    fraction = gain[k] / (gain[k] - gain[k + 1])
    f_unity = np.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))
    phase_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
    return f_unity, 180 + phase_unity


def loop_gain(data, source):
    """T from a column 't', or from the four Tian probe columns."""
    has_probe = [name for name in PROBE if name in data]
    if "t" in data:
        if has_probe:
            raise MeasureError(
                f"{source}: both 't' and probe columns ({', '.join(has_probe)}): write one or the other")
        return data["t"]
    return tian(*(column(data, name, source) for name in PROBE))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.loop", description=__doc__)
    parser.add_argument("files", nargs="*", default=["loop.txt"], metavar="file",
                        help="wrdata files with frequency and either vx1 ix1 vx2 ix2 (complex) or t "
                             "(complex loop gain); relative to $SIGNOFF_DIR (default: loop.txt); "
                             "each prints its own pm_deg and ugf_mhz")
    args = parse_args(parser, argv)
    results = []
    for name in args.files:
        path = data_path(name)
        data = wrdata.read(path)
        results.append(margin(real_column(data, "frequency", path), loop_gain(data, path)))
    for f_unity, pm in results:
        print_figures({"pm_deg": pm, "ugf_mhz": f_unity * 1e-6})
    return [{"pm_deg": pm, "ugf_mhz": f_unity * 1e-6} for f_unity, pm in results]


if __name__ == "__main__":
    run(main)
