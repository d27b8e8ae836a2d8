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
CYCLES = 6                  # clock cycles a conversion, both edges used
SWITCHES_OPEN = 100e-12     # from RSTX's fall to the reset switches and their dummies settled
SWITCHES_CLOSED = 0.9       # RSTX's level, of VDD, at which a reset's end is read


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
    """Per-frame reports, stray DONE edges, code_errors, conversions and DONE pulses per frame."""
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
    figures = {"code_errors": errors, "conversions": conversions,
               "done_per_conversion": len(found) / len(frames)}
    return lines, figures


def frame_edges(frames):
    """Per frame, the capture edges of its five decisions: the last is the next conversion's c0 edge,
    t_lo + T/2, and the four before it lie 2, 4, 6 and 8 periods earlier (T = (t_hi - t_lo) / 1.5).
    The logic acts on both of the clock's edges, so T here and below is half the clock's period."""
    edges = []
    for t_lo, t_hi, _ in frames:
        period = (t_hi - t_lo) / 1.5
        last = t_lo + period / 2
        edges.append((period, [last - 2 * k * period for k in (4, 3, 2, 1, 0)]))
    return edges


def capture_margin(t, clk, cmp, frames, vdd):
    """Least time from CMP's last crossing in a B cycle to the clock edge that captures it, in s.

    The capture edge is the bench clock's rising crossing nearest its nominal time; a decision whose
    CMP did not move in the cycle before its capture gives no figure."""
    rises = crossings(t, clk, vdd / 2, True)
    turns = np.concatenate((crossings(t, cmp, vdd / 2, True), crossings(t, cmp, vdd / 2, False)))
    if not rises.size:
        raise MeasureError("the clock never rises")
    margins = []
    for period, nominal in frame_edges(frames):
        for when in nominal:
            if when > t[-1] or when - period < t[0]:
                continue
            edge = rises[np.argmin(np.abs(rises - when))]
            if abs(edge - when) > period / 2:
                raise MeasureError(f"no clock edge near {when * 1e9:.3f} ns")
            inside = turns[(turns > edge - period) & (turns <= edge)]
            if inside.size:
                margins.append(edge - inside.max())
    if not margins:
        raise MeasureError("CMP never moved in a B cycle: no capture margin to measure")
    return min(margins)


def drift(t, node, frames):
    """Largest change of a node between the first and the last integration start of a conversion.

    An integration starts half a period after each capture edge but the last; N and the DAC's bias
    hold still through a conversion, so what moves is memory of the conversion before."""
    worst = 0.0
    for period, nominal in frame_edges(frames):
        first, last = nominal[0] - 2 * period + period / 2, nominal[-2] + period / 2
        if first < t[0] or last > t[-1]:
            continue
        worst = max(worst, abs(np.interp(last, t, node) - np.interp(first, t, node)))
    return worst


def conversion_starts(frames):
    """Per frame, the c0 edge that started its conversion (ACT moves only there) and the period."""
    starts = []
    for period, nominal in frame_edges(frames):
        starts.append((nominal[-1] - 2 * CYCLES * period, period))
    return starts


def reset_steps(t, node, rstx, vdd):
    """A node's change over each reset, from RSTX rising to RSTX falling (the start of integration)."""
    rises = crossings(t, rstx, vdd / 2, True)
    falls = crossings(t, rstx, vdd / 2, False)
    steps = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            steps.append(np.interp(later[0], t, node) - np.interp(rise, t, node))
    if not steps:
        raise MeasureError("RSTX never rises and falls: no reset to measure")
    return np.array(steps)


def capture_steps(t, node, frames, before=50e-12):
    """A node's change over each capture, from just before the capture edge to half a period after
    it, where the next integration starts."""
    steps = []
    for period, nominal in frame_edges(frames):
        for when in nominal:
            if when - before >= t[0] and when + period / 2 <= t[-1]:
                steps.append(np.interp(when + period / 2, t, node) - np.interp(when - before, t, node))
    if not steps:
        raise MeasureError("no capture edge inside the record")
    return np.array(steps)


def window_starts(t, rstx, vdd):
    """The start of every integration window: RSTX's falling crossings."""
    falls = crossings(t, rstx, vdd / 2, False)
    if not falls.size:
        raise MeasureError("RSTX never falls: no integration window to measure")
    return falls


def near_count(t, rstx, bits, frames, vdd, units=2):
    """The window starts (RSTX's falls) whose net current at X lies within the given units.

    The net current at X is 2N - 2b - 1 units for the count N that a frame converts and the trial
    code b on the DAC's bit lines when the reset ends; a reset outside every conversion is left out.
    A window with a larger net current starts off balance by that current through the reset switch,
    which only adds to its signal."""
    starts = []
    for (start, period), (_, _, count) in zip(conversion_starts(frames), frames):
        for end in window_starts(t, rstx, vdd):
            if start < end <= start + 2 * CYCLES * period and abs(2 * count - 2 * code_at(t, bits, end, vdd) - 1) <= units:
                starts.append(end)
    if not starts:
        raise MeasureError(f"no reset with a net current within {units} units inside the record")
    return np.array(starts)


def window_start_offset(t, x, xr, starts, after=SWITCHES_OPEN):
    """Largest |X - XR| at the given window starts, in V, read the given time after each: at RSTX's
    half-supply crossing the reset switches still conduct and their dummies have not yet switched."""
    starts = np.asarray(starts) + after
    return float(np.max(np.abs(np.interp(starts, t, x) - np.interp(starts, t, xr))))


def switches_closed(t, rstx, falls, vdd, level=SWITCHES_CLOSED):
    """For each of RSTX's falls given, the last time before it with RSTX at the given fraction of
    VDD, when the reset switches still conduct fully and their channel charge has not moved X."""
    tops = crossings(t, rstx, level * vdd, False)
    ends = []
    for fall in falls:
        earlier = tops[tops <= fall]
        if not earlier.size:
            raise MeasureError(f"RSTX falls at {fall * 1e9:.3f} ns without having reached {level:g} VDD")
        ends.append(earlier[-1])
    return np.array(ends)


def reset_residue(t, x, ends, level):
    """Largest |X - level| at the given ends of resets, in V."""
    return float(np.max(np.abs(np.interp(ends, t, x) - level)))


def act_kick(t, sl, frames, level=0.25, window=2e-9):
    """SL's largest departure from level within a window after each conversion's start."""
    worst = None
    for start, _ in conversion_starts(frames):
        if start < t[0] or start + window > t[-1]:
            continue
        inside = (t >= start) & (t <= start + window)
        grid = np.concatenate(([start], t[inside], [start + window]))
        departure = np.max(np.abs(np.interp(grid, t, sl) - level))
        worst = departure if worst is None else max(worst, departure)
    if worst is None:
        raise MeasureError("no conversion start inside the record")
    return worst


def extras(data, t, frames, vdd, source, vcmp=0.25):
    """Figures from the optional columns clk and cmp, x, vbn and mi, rstx (with vbn), sl, and x with
    rstx, xr and the trial code's bit lines b0..b4 (X against VCMP's source, vcmp, at each reset's end)."""
    figures = {}
    if "clk" in data and "cmp" in data:
        margin = capture_margin(t, real_column(data, "clk", source), real_column(data, "cmp", source),
                                frames, vdd)
        figures["cmp_margin_ns"] = margin * 1e9
    if "x" in data:
        first = min(t_lo for t_lo, _, _ in frames) - 2 * CYCLES * (frames[0][1] - frames[0][0]) / 1.5
        x = real_column(data, "x", source)[t >= first]
        if not x.size:
            raise MeasureError(f"{source}: no samples of x after the first conversion starts")
        figures["x_min_v"], figures["x_max_v"] = float(x.min()), float(x.max())
    for name in ("vbn", "mi"):
        if name in data:
            figures[f"{name}_drift_mv"] = drift(t, real_column(data, name, source), frames) * 1e3
    if "vbn" in data:
        vbn = real_column(data, "vbn", source)
        if "rstx" in data:
            steps = reset_steps(t, vbn, real_column(data, "rstx", source), vdd)
            figures["vbn_step_reset_mv"] = float(np.max(np.abs(steps))) * 1e3
        figures["vbn_step_capture_mv"] = float(np.max(np.abs(capture_steps(t, vbn, frames)))) * 1e3
    if "sl" in data:
        figures["sl_act_kick_mv"] = act_kick(t, real_column(data, "sl", source), frames) * 1e3
    trial = [f"b{k}" for k in range(5)]
    if "rstx" in data and "x" in data and all(name in data for name in trial):
        x, rstx = real_column(data, "x", source), real_column(data, "rstx", source)
        bits = [real_column(data, name, source) for name in trial]
        starts = near_count(t, rstx, bits, frames, vdd)
        figures["x_reset_mv"] = reset_residue(t, x, switches_closed(t, rstx, starts, vdd), vcmp) * 1e3
        if "xr" in data:
            figures["x_xr_start_mv"] = window_start_offset(t, x, real_column(data, "xr", source), starts) * 1e3
    return figures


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
                        help="wrdata file with time, done, code0..code4 (V), and optionally clk and cmp "
                             "(capture margin), x (its range), vbn and mi (drift within a conversion), "
                             "vbn (its step at each capture) and rstx (and at each reset), sl (its kick "
                             "after a conversion starts); relative to $SIGNOFF_DIR (default: column.txt)")
    parser.add_argument("--expected", required=True,
                        help="frames file, relative to the project root: lines 't_lo_ns t_hi_ns code' "
                             "(the window holding DONE's rising edge), '#' comments")
    parser.add_argument("--vcmp", type=float, default=0.25,
                        help="VCMP's source in the bench, V (default: 0.25)")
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
    figures.update(extras(data, t, frames, vdd, path, args.vcmp))
    print("\n".join(lines))
    print_figures(figures)
    return figures


if __name__ == "__main__":
    run(main)
