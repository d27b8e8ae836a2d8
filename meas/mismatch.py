"""Input-referred error at threshold 16.5 from the net current at X and the comparator's offset."""

import argparse
import math
import re

from meas.common import MeasureError, data_path, parse_args, print_figures, run

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
IDEAL = -5e-6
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


def error_lsb(inet, vos_i, ideal=IDEAL, lsb=LSB):
    """((inet - ideal) + vos_i) / lsb: the net current's error plus the comparator's offset, in LSB."""
    return (inet - ideal + vos_i) / lsb


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.mismatch", description=__doc__)
    parser.add_argument("file", nargs="?", default="mismatch.txt",
                        help="lines 'inet = A' (net current at X, N = 16, b = 16) and 'vos_i = A' "
                             "(comparator offset at X); relative to $SIGNOFF_DIR (default: mismatch.txt)")
    parser.add_argument("--ideal", type=float, default=IDEAL,
                        help="ideal net current at X, A (default -5e-6: 2 x 17 - (2 x 16 + 3) = -1 unit)")
    parser.add_argument("--lsb", type=float, default=LSB, help="one LSB at X, A (default 10e-6)")
    args = parse_args(parser, argv)
    if not args.lsb > 0:
        raise MeasureError(f"LSB {args.lsb:g} A is not positive")
    path = data_path(args.file)
    values = read_values(path)
    for name in ("inet", "vos_i"):
        if name not in values:
            raise MeasureError(f"{path}: missing value '{name}' (has: {', '.join(values)})")
    figures = {"err_lsb": error_lsb(values["inet"], values["vos_i"], args.ideal, args.lsb)}
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
