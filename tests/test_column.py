import re

import numpy as np
import pytest

from meas import column
from meas.common import MeasureError

VDD = 1.2
T = np.arange(0, 120e-9, 10e-12)
RISES = [10e-9, 35e-9, 60e-9, 85e-9]
CODES = [1, 16, 11, 24]
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")


def pulse(start, stop, edge=50e-12):
    """1 between start and stop, with linear edges centred on them."""
    return np.clip((T - start) / edge + 0.5, 0, 1) * np.clip((stop - T) / edge + 0.5, 0, 1)


def waveforms(rises=RISES, codes=CODES, done_rises=None):
    """DONE high for 2 ns from each rise; CODE right only from 0.3 to 1.7 ns into the pulse, its
    complement from 0.5 ns before to 0.5 ns after it, so that reading at either edge gives a wrong code."""
    done_rises = rises if done_rises is None else done_rises
    data = {"time": T, "done": VDD * sum((pulse(t, t + 2e-9) for t in done_rises), 0 * T)}
    for k in range(5):
        level = 0 * T
        for t, code in zip(rises, codes):
            right, wrong = (code >> k) & 1, (~code >> k) & 1
            level += wrong * pulse(t - 0.5e-9, t + 2.5e-9) + (right - wrong) * pulse(t + 0.3e-9, t + 1.7e-9)
        data[f"code{k}"] = VDD * level
    return data


def frames_file(tmp_path, before=1e-9, after=1e-9, codes=CODES):
    lines = ["# t_lo_ns t_hi_ns code"]
    for t, code in zip(RISES, codes):
        lines.append(f"{(t - before) * 1e9:g} {(t + after) * 1e9:g} {code}  # frame")
    path = tmp_path / "frames.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(write_wrdata, tmp_path, data, **frames):
    frames = frames_file(tmp_path, **frames)
    return column.main([str(write_wrdata(data)), "--expected", frames, "--vdd", "1.2"])


def test_all_codes_right(write_wrdata, tmp_path, capsys):
    assert run(write_wrdata, tmp_path, waveforms()) == {"code_errors": 0, "conversions": 4,
                                                         "done_per_conversion": 1}
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == [f"frame {k + 1}: expected {code} got {code}" for k, code in enumerate(CODES)]
    assert not any(FIGURE.match(line) for line in lines[:4])
    assert lines[4:] == ["code_errors = 0", "conversions = 4", "done_per_conversion = 1"]


def test_wrong_code(write_wrdata, tmp_path, capsys):
    figures = run(write_wrdata, tmp_path, waveforms(codes=[1, 16, 10, 24]))
    assert figures == {"code_errors": 1, "conversions": 4, "done_per_conversion": 1}
    assert "frame 3: expected 11 got 10" in capsys.readouterr().out


def test_bit_order(write_wrdata, tmp_path):
    figures = run(write_wrdata, tmp_path, waveforms(), codes=[16, 1, 26, 3])
    assert figures == {"code_errors": 4, "conversions": 4, "done_per_conversion": 1}


def test_missing_pulse(write_wrdata, tmp_path, capsys):
    figures = run(write_wrdata, tmp_path, waveforms(done_rises=[10e-9, 60e-9, 85e-9]))
    assert figures == {"code_errors": 1, "conversions": 3, "done_per_conversion": 0.75}
    assert "frame 2: expected 16 got none" in capsys.readouterr().out


def test_stray_pulse(write_wrdata, tmp_path, capsys):
    figures = run(write_wrdata, tmp_path, waveforms(done_rises=RISES + [110e-9]))
    assert figures == {"code_errors": 1, "conversions": 4, "done_per_conversion": 1.25}
    assert "stray DONE at 110.000 ns" in capsys.readouterr().out


def test_two_pulses_in_one_window(write_wrdata, tmp_path):
    figures = run(write_wrdata, tmp_path, waveforms(done_rises=RISES + [37.5e-9]), after=3e-9)
    assert figures["code_errors"] == 1


def test_window_holds_the_rising_edge(write_wrdata, tmp_path):
    """DONE falls 2 ns after it rises: windows around the rises find every pulse, around the falls none."""
    assert run(write_wrdata, tmp_path, waveforms(), before=0.5e-9, after=0.5e-9)["code_errors"] == 0
    assert run(write_wrdata, tmp_path, waveforms(), before=-1.5e-9, after=2.5e-9) == {
        "code_errors": 8, "conversions": 0, "done_per_conversion": 1}


def test_done_high_at_the_end(write_wrdata, tmp_path, capsys):
    data = waveforms(rises=RISES[:3] + [118.5e-9], done_rises=RISES[:3] + [118.5e-9])
    path = tmp_path / "frames.txt"
    path.write_text("9 11 1\n34 36 16\n59 61 11\n118 119 24\n")
    figures = column.main([str(write_wrdata(data)), "--expected", str(path), "--vdd", "1.2"])
    assert figures == {"code_errors": 1, "conversions": 4, "done_per_conversion": 1}
    assert "frame 4: expected 24 got none (DONE still high at the end)" in capsys.readouterr().out


def test_supply_level(write_wrdata, tmp_path, monkeypatch):
    data = waveforms()
    frames = frames_file(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert column.main([str(write_wrdata(data)), "--expected", frames])["code_errors"] == 0
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    data["done"] = 0 * T
    figures = column.main([str(write_wrdata(data)), "--expected", frames])
    assert figures == {"code_errors": 4, "conversions": 0, "done_per_conversion": 0}
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="DONE never rises"):
        column.main([str(write_wrdata(data)), "--expected", frames])


@pytest.mark.parametrize("text, message", [
    ("9 11 1\n34 36\n", "line 2: expected 't_lo_ns t_hi_ns code'"),
    ("9 11 1\n34 36 x\n", "line 2: expected"),
    ("9 11 1\n12 10 3\n", "line 2: empty window"),
    ("9 11 1\n10 12 3\n", "windows overlap"),
    ("# nothing\n", "no frames"),
    ("9 11 40\n", "does not fit in 5 bits"),
])
def test_refuses_frames(write_wrdata, tmp_path, text, message):
    path = tmp_path / "frames.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        column.main([str(write_wrdata(waveforms())), "--expected", str(path), "--vdd", "1.2"])


def test_refuses_a_missing_frames_file(write_wrdata, tmp_path):
    with pytest.raises(MeasureError, match="frames.txt: missing file"):
        column.main([str(write_wrdata(waveforms())), "--expected", str(tmp_path / "frames.txt")])


def test_refuses_code_columns_with_a_gap(write_wrdata, tmp_path):
    data = waveforms()
    del data["code2"]
    with pytest.raises(MeasureError, match="code0, code1"):
        run(write_wrdata, tmp_path, data)


# CAPTURE MARGIN, X RANGE AND DRIFT
# One frame whose DONE window is 49 to 52 ns: period 2 ns, the next c0 edge at 50 ns, and the five
# capture edges two periods apart, at 34, 38, 42, 46 and 50 ns.
PERIOD = 2e-9
CAPTURES = [34e-9, 38e-9, 42e-9, 46e-9, 50e-9]
ONE_FRAME = [(49e-9, 52e-9, 0)]


def clock():
    """Rising edges every 2 ns at even ns, 50 ps edges."""
    return VDD * sum((pulse(t, t + PERIOD / 2) for t in np.arange(0, 120e-9, PERIOD)), 0 * T)


def test_frame_edges():
    ((period, edges),) = column.frame_edges(ONE_FRAME)
    assert period == pytest.approx(PERIOD)
    assert edges == pytest.approx(CAPTURES)


@pytest.mark.parametrize("lead", [(0.9e-9, 0.3e-9), (0.3e-9, 0.9e-9)])
def test_capture_margin_is_the_least_lead(lead):
    """CMP turns 0.9 ns before one capture and 0.3 ns before another, in either order: 0.3 ns."""
    first, second = lead
    cmp = VDD * pulse(CAPTURES[1] - first, CAPTURES[2] - second)
    margin = column.capture_margin(T, clock(), cmp, ONE_FRAME, VDD)
    assert margin == pytest.approx(0.3e-9, abs=20e-12)


def test_capture_margin_ignores_a_turn_outside_its_b_cycle():
    """A turn 0.2 ns after a capture is 3.8 ns before the next one, outside that capture's B cycle;
    the one turn inside a B cycle, 1.5 ns before its capture, sets the margin."""
    cmp = VDD * pulse(CAPTURES[1] + 0.2e-9, CAPTURES[3] - 1.5e-9)
    margin = column.capture_margin(T, clock(), cmp, ONE_FRAME, VDD)
    assert margin == pytest.approx(1.5e-9, abs=20e-12)


def test_capture_margin_needs_a_moving_cmp():
    with pytest.raises(MeasureError, match="never moved"):
        column.capture_margin(T, clock(), 0 * T, ONE_FRAME, VDD)


def test_drift_between_first_and_last_integration():
    """Integrations start at 31, 35, 39, 43, 47 ns; a node moving 1 mV/ns drifts 16 mV over them."""
    node = 0.4 - 1e6 * T
    assert column.drift(T, node, ONE_FRAME) == pytest.approx(16e-3, rel=1e-3)
    assert column.drift(T, 0.4 + 1e6 * T, ONE_FRAME) == pytest.approx(16e-3, rel=1e-3)
    assert column.drift(T, 0.4 + 0 * T, ONE_FRAME) == 0


def test_extras_x_range_after_the_first_conversion_starts(write_wrdata):
    """The conversion of the one frame starts at 26 ns; an excursion before it is not counted."""
    assert 26e-9 == pytest.approx(CAPTURES[-1] - 12 * PERIOD)
    x = 0.25 + 0.3 * pulse(60e-9, 61e-9) - 0.1 * pulse(30e-9, 31e-9) - 0.2 * pulse(5e-9, 6e-9)
    figures = column.extras({"x": x}, T, ONE_FRAME, VDD, "test")
    assert figures["x_min_v"] == pytest.approx(0.15, abs=1e-3)
    assert figures["x_max_v"] == pytest.approx(0.55, abs=1e-3)


# VBN STEPS AND THE ACT KICK
# The one frame's conversion starts at 26 ns (its ACT edge); resets rise at 30, 34, 38, 42 and 46 ns
# and fall 1 ns later.
RESETS = [30e-9, 34e-9, 38e-9, 42e-9, 46e-9]


def test_reset_steps_from_rise_to_fall():
    """VBN climbs 2 mV during the third reset and falls 5 mV during the fifth: steps +2 and -5 mV."""
    rstx = VDD * sum((pulse(t, t + 1e-9) for t in RESETS), 0 * T)
    vbn = 0.5 + 2e-3 * np.clip((T - 38.2e-9) / 0.5e-9, 0, 1) - 5e-3 * np.clip((T - 46.2e-9) / 0.5e-9, 0, 1)
    steps = column.reset_steps(T, vbn, rstx, VDD)
    assert steps == pytest.approx([0, 0, 2e-3, 0, -5e-3], abs=1e-5)
    assert column.reset_steps(T, -vbn, rstx, VDD) == pytest.approx([0, 0, -2e-3, 0, 5e-3], abs=1e-5)


def test_reset_steps_need_a_reset():
    with pytest.raises(MeasureError, match="RSTX never rises"):
        column.reset_steps(T, 0 * T, 0 * T, VDD)


def test_capture_steps_to_half_a_period_later():
    """A 3 mV step 0.2 ns after the 42 ns capture on a 0.1 mV/ns ramp: 0.105 mV over each capture's
    1.05 ns, and the step only at that capture."""
    vbn = 0.5 + 3e-3 * (T > 42.2e-9) + 1e5 * T
    steps = column.capture_steps(T, vbn, ONE_FRAME)
    assert steps == pytest.approx([1.05e-4, 1.05e-4, 3.105e-3, 1.05e-4, 1.05e-4], abs=2e-6)


def test_capture_steps_need_a_capture_inside_the_record():
    with pytest.raises(MeasureError, match="no capture edge"):
        column.capture_steps(T[:1000], 0 * T[:1000], ONE_FRAME)


@pytest.mark.parametrize("rise, dip", [(0.03, -0.05), (0.05, -0.03)])
def test_act_kick_is_the_largest_departure(rise, dip):
    """SL rises by one amount and dips by the other within 2 ns of the 26 ns start: the larger counts;
    a 0.2 V excursion 3 ns after the start lies outside the window."""
    sl = 0.25 + rise * pulse(26.3e-9, 26.8e-9) + dip * pulse(27e-9, 27.6e-9) + 0.2 * pulse(29e-9, 29.5e-9)
    assert column.act_kick(T, sl, ONE_FRAME) == pytest.approx(0.05, abs=1e-4)


def test_extras_with_rstx_and_sl():
    rstx = VDD * sum((pulse(t, t + 1e-9) for t in RESETS), 0 * T)
    vbn = 0.5 + 4e-3 * np.clip((T - 34.2e-9) / 0.5e-9, 0, 1)
    data = {"vbn": vbn, "rstx": rstx, "sl": 0.25 + 0.02 * pulse(26.5e-9, 27e-9)}
    figures = column.extras(data, T, ONE_FRAME, VDD, "test")
    assert figures["vbn_step_reset_mv"] == pytest.approx(4, abs=0.01)
    assert figures["vbn_step_capture_mv"] == pytest.approx(4, abs=0.01)
    assert figures["sl_act_kick_mv"] == pytest.approx(20, abs=0.1)


# X AT THE START OF EACH WINDOW
# The one frame converts N = 0; its resets fall at 31, 35, 39, 43 and 47 ns (RESETS above, 1 ns long).
def resets():
    return VDD * sum((pulse(t, t + 1e-9) for t in RESETS), 0 * T)


def bit_lines(codes):
    """b0..b4 holding codes[k] from each reset's rise to the next one's."""
    edges = RESETS + [60e-9]
    lines = [0 * T for _ in range(5)]
    for code, lo, hi in zip(codes, edges, edges[1:]):
        for bit in range(5):
            if code >> bit & 1:
                lines[bit] = lines[bit] + VDD * pulse(lo, hi)
    return lines


def test_near_count_keeps_the_tests_beside_the_count():
    """With N = 0 only b = 0 (net -1 unit) lies within two units: the third and fifth resets."""
    starts = column.near_count(T, resets(), bit_lines([15, 7, 0, 3, 0]), ONE_FRAME, VDD)
    assert starts == pytest.approx([39e-9, 47e-9], abs=0.05e-9)


def test_near_count_needs_a_reset_near_the_count():
    with pytest.raises(MeasureError, match="within 2 units"):
        column.near_count(T, resets(), bit_lines([15, 7, 3, 5, 6]), ONE_FRAME, VDD)


def test_near_count_needs_a_falling_rstx():
    with pytest.raises(MeasureError, match="RSTX never falls"):
        column.near_count(T, 0 * T, bit_lines([0] * 5), ONE_FRAME, VDD)


@pytest.mark.parametrize("first, second", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_window_start_offset_is_the_largest(first, second):
    """X leads XR by one amount at one window's start and trails by the other at the next."""
    x = 0.25 + first * pulse(38.5e-9, 39.5e-9) + second * pulse(46.5e-9, 47.5e-9)
    offset = column.window_start_offset(T, x, 0.25 + 0 * T, np.array([39e-9, 47e-9]))
    assert offset == pytest.approx(5e-3, abs=1e-5)


def test_extras_near_the_count_only():
    """X ends the third reset 3 mV high, the second (b = 7, net -15 units) 40 mV low: only the
    3 mV counts, against VCMP's source and against XR."""
    x = 0.25 + 3e-3 * pulse(38.5e-9, 39.5e-9) - 0.04 * pulse(34.5e-9, 35.5e-9)
    data = {"x": x, "xr": 0.25 + 0 * T, "rstx": resets()}
    data.update({f"b{k}": line for k, line in enumerate(bit_lines([15, 7, 0, 1, 2]))})
    figures = column.extras(data, T, ONE_FRAME, VDD, "test")
    assert figures["x_xr_start_mv"] == pytest.approx(3, abs=0.01)
    assert figures["x_reset_mv"] == pytest.approx(3, abs=0.01)
    figures = column.extras(data, T, ONE_FRAME, VDD, "test", vcmp=0.24)
    assert figures["x_reset_mv"] == pytest.approx(13, abs=0.01)


def test_reset_end_read_while_the_switches_conduct():
    """RSTX falls from VDD over 0.2 ns from 39 ns; X steps 5 mV as it crosses 0.6 VDD, after the
    0.9 VDD crossing at which the reset's end is read."""
    rstx = VDD * np.clip((39.2e-9 - T) / 0.2e-9, 0, 1) * (T > 38e-9)
    x = 0.25 - 5e-3 * (T > 39.08e-9)
    ends = column.switches_closed(T, rstx, column.window_starts(T, rstx, VDD), VDD)
    assert ends == pytest.approx([39.02e-9], abs=2e-12)
    assert column.reset_residue(T, x, ends, 0.25) == pytest.approx(0, abs=1e-6)


def test_reset_end_needs_rstx_high():
    rstx = 0.5 * VDD * np.clip((39.2e-9 - T) / 0.2e-9, 0, 1) * (T > 38e-9) + 0.3 * VDD * (T < 38e-9)
    with pytest.raises(MeasureError, match="without having reached"):
        column.switches_closed(T, rstx, np.array([39.1e-9]), VDD)
