"""Conversion check of the whole column: the code read at each DONE pulse against the expected frames."""

import argparse
import os
import re
from pathlib import Path

import numpy as np

from meas import wrdata
from meas.common import MeasureError, check_increasing, data_path, parse_args, print_figures, real_column, run

CODE = re.compile(r"^code(\d+)$")
MIN_HIGH = 0.3


def read_frames(path):
    """Expected frames [(t_lo, t_hi, code)] in seconds from lines 't_lo_ns t_hi_ns code'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing file") from None
    frames = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            if len(fields) != 3:
                raise ValueError
            t_lo, t_hi, code = float(fields[0]), float(fields[1]), int(fields[2])
        except ValueError:
            raise MeasureError(
                f"{path}: line {number}: expected 't_lo_ns t_hi_ns code', got {text[:80]!r}") from None
        if not t_lo < t_hi or code < 0:
            raise MeasureError(f"{path}: line {number}: empty window or negative code")
        frames.append((t_lo * 1e-9, t_hi * 1e-9, code))
    if not frames:
        raise MeasureError(f"{path}: no frames")
    ordered = sorted(frames)
    for (_, hi, _), (lo, _, _) in zip(ordered, ordered[1:]):
        if lo <= hi:
            raise MeasureError(f"{path}: windows overlap near {lo * 1e9:g} ns")
    return frames


def crossings(t, y, level, rising):
    """Interpolated times where y crosses level upwards (rising) or downwards."""
    above = y >= level
    k = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])


def pulses(t, done, vdd):
    """DONE pulses as (rise, fall) times at VDD / 2; fall is None for a pulse still high at the end."""
    rises = crossings(t, done, vdd / 2, True)
    falls = crossings(t, done, vdd / 2, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        found.append((rise, later[0] if later.size else None))
    return found


def code_at(t, bits, when, vdd):
    """CODE at time when, bit k from column codek above VDD / 2."""
    return sum(1 << k for k, v in enumerate(bits) if np.interp(when, t, v) > vdd / 2)


def check(t, done, bits, frames, vdd):
    """Per-frame reports, stray DONE edges, code_errors and conversions."""
    found = pulses(t, done, vdd)
    lines, errors, conversions = [], 0, 0
    for number, (t_lo, t_hi, expected) in enumerate(frames, 1):
        inside = [(rise, fall) for rise, fall in found if t_lo <= rise <= t_hi]
        conversions += len(inside)
        if not inside:
            got = "none"
        elif inside[0][1] is None:
            got = "none (DONE still high at the end)"
        else:
            rise, fall = inside[0]
            got = str(code_at(t, bits, (rise + fall) / 2, vdd))
            if len(inside) > 1:
                got += f" and {len(inside) - 1} more DONE pulses"
        if got != str(expected):
            errors += 1
        lines.append(f"frame {number}: expected {expected} got {got}")
    for rise, _ in found:
        if not any(t_lo <= rise <= t_hi for t_lo, t_hi, _ in frames):
            errors += 1
            lines.append(f"stray DONE at {rise * 1e9:.3f} ns")
    return lines, {"code_errors": errors, "conversions": conversions}


def code_columns(data, source):
    numbers = sorted(int(m.group(1)) for m in map(CODE.match, data) if m)
    if not numbers or numbers != list(range(len(numbers))):
        raise MeasureError(f"{source}: CODE columns must be code0, code1, ... (columns: {', '.join(data)})")
    return [real_column(data, f"code{k}", source) for k in numbers]


def supply(option, done, source):
    """--vdd, else $SIGNOFF_VDD, else the highest DONE level."""
    if option is not None:
        return option
    if os.environ.get("SIGNOFF_VDD"):
        try:
            return float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    high = float(np.max(done))
    if high < MIN_HIGH:
        raise MeasureError(f"{source}: DONE never rises above {high:.3g} V: give --vdd")
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.column", description=__doc__)
    parser.add_argument("file", nargs="?", default="column.txt",
                        help="wrdata file with time, done, code0..code4 (V); relative to $SIGNOFF_DIR "
                             "(default: column.txt)")
    parser.add_argument("--expected", required=True,
                        help="frames file, relative to the project root: lines 't_lo_ns t_hi_ns code' "
                             "(the window holding DONE's rising edge), '#' comments")
    parser.add_argument("--vdd", type=float, default=None,
                        help="logic high level, V (default: $SIGNOFF_VDD, else the highest DONE level)")
    args = parse_args(parser, argv)
    frames = read_frames(Path(args.expected))
    path = data_path(args.file)
    data = wrdata.read(path)
    t = real_column(data, "time", path)
    check_increasing(t, "time", path)
    done = real_column(data, "done", path)
    bits = code_columns(data, path)
    for _, _, code in frames:
        if code >= 1 << len(bits):
            raise MeasureError(f"{args.expected}: code {code} does not fit in {len(bits)} bits")
    vdd = supply(args.vdd, done, path)
    if not vdd > 0:
        raise MeasureError(f"VDD {vdd:g} V is not positive")
    lines, figures = check(t, done, bits, frames, vdd)
    print("\n".join(lines))
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
