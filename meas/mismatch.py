"""Input-referred error at threshold 16.5, split into the net current's and the comparator's shares."""

import argparse
import math
import re
import statistics

from meas.common import MeasureError, data_path, parse_args, print_figures, run

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LSB = 10e-6


def read_values(path):
    """'name = number' lines; blank lines and '*' or '#' comments skipped, anything else refused."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith(("*", "#")):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: line {number}: garbled: {line.strip()[:80]!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number}: {name} is {value}")
        if name in values:
            raise MeasureError(f"{path}: line {number}: {name} given twice")
        values[name] = value
    if not values:
        raise MeasureError(f"{path}: empty file")
    return values


def shares(inet, vos_i, ideal, lsb=LSB):
    """The net current's error (inet - ideal) / lsb, the comparator's offset vos_i / lsb and their sum."""
    net = (inet - ideal) / lsb
    comparator = vos_i / lsb
    return {"err_lsb": net + comparator, "net_lsb": net, "cmp_lsb": comparator}


def summary(samples):
    """Mean and sigma (n - 1) of every figure over the samples, a list of dicts with the same keys."""
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} sample: a sigma needs two or more")
    figures = {"samples": len(samples)}
    for name in samples[0]:
        values = [sample[name] for sample in samples]
        figures[f"{name}_mean"] = statistics.mean(values)
        figures[f"{name}_sigma"] = statistics.stdev(values)
    return figures


def read_sample(path, lsb):
    values = read_values(path)
    for name in ("inet", "vos_i", "ideal"):
        if name not in values:
            raise MeasureError(f"{path}: missing value '{name}' (has: {', '.join(values)})")
    return shares(values["inet"], values["vos_i"], values["ideal"], lsb)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.mismatch", description=__doc__)
    parser.add_argument("files", nargs="*", default=["mismatch.txt"],
                        help="lines 'inet = A' (the core's net current at X), 'vos_i = A' (comparator offset "
                             "at X) and 'ideal = A' (the net current of an exact count, -5e-6 at N = 16, b = 16); "
                             "relative to $SIGNOFF_DIR (default: mismatch.txt). With several files, one a "
                             "sample, prints each figure's mean and sigma")
    parser.add_argument("--lsb", type=float, default=LSB, help="one LSB at X, A (default 10e-6)")
    args = parse_args(parser, argv)
    if not args.lsb > 0:
        raise MeasureError(f"LSB {args.lsb:g} A is not positive")
    samples = [read_sample(data_path(name), args.lsb) for name in args.files]
    figures = samples[0] if len(samples) == 1 else summary(samples)
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
