import numpy as np
import pytest

from meas import loop
from meas.common import MeasureError

F = np.logspace(2, 10, 801)
F1 = 1e4


def two_pole(f, t0, f2):
    return t0 / ((1 + 1j * f / F1) * (1 + 1j * f / f2))


def two_pole_margin(t0, f2):
    """Unity-gain frequency from |T|^2 = 1, a quadratic in f^2; margin 180 - atan(f/F1) - atan(f/f2)."""
    a, b = 1 / (F1 * f2) ** 2, 1 / F1**2 + 1 / f2**2
    f_unity = np.sqrt((-b + np.sqrt(b**2 + 4 * a * (t0**2 - 1))) / (2 * a))
    return f_unity, 180 - np.degrees(np.arctan(f_unity / F1) + np.arctan(f_unity / f2))


def probe(t, z_in, z_out):
    """Tian's four quantities for a loop broken at node x with a known impedance split.

    Loop: x drives the amplifier's input impedance z_in to ground; the amplifier is a voltage
    -A v(x) behind z_out at node y, so T = A z_in / (z_in + z_out). Probe: voltage source V from
    y to x (+ at x), current i through it from x to y (ngspice's i(V)); current source I into x.
    KCL at x: I = v(x) / z_in + i;  at y: i = (v(y) + A v(x)) / z_out;  v(x) - v(y) = V.
    With D = z_out + z_in (1 + A):
      run 1 (V = 1, I = 0): vx1 = z_in / D,          ix1 = -1 / D
      run 2 (V = 0, I = 1): vx2 = z_in z_out / D,    ix2 = z_in (1 + A) / D
    so 2 (ix1 vx2 - vx1 ix2) + vx1 + ix2 = z_in A / D, and -1 / (1 - D / (z_in A)) = T.
    """
    a = t * (z_in + z_out) / z_in
    d = z_out + z_in * (1 + a)
    return z_in / d, -1 / d, z_in * z_out / d, z_in * (1 + a) / d


def test_tian_recovers_the_loop_gain():
    t = two_pole(F, 1e3, 2e7)
    z_in = 1 / (1 / 50e3 + 2j * np.pi * F * 0.5e-12)
    z_out = 2e3 + 2j * np.pi * F * 1e-6
    assert loop.tian(*probe(t, z_in, z_out)) == pytest.approx(t, rel=1e-9)


def test_probe_sign_matters():
    t = two_pole(F, 1e3, 2e7)
    vx1, ix1, vx2, ix2 = probe(t, 10e3 + 0 * F, 1e3 + 0 * F)
    assert not np.allclose(loop.tian(vx1, -ix1, vx2, -ix2), t, rtol=1e-2)


@pytest.mark.parametrize("f2", [1e7, 2.5e7, 1e8])
def test_margin_of_a_two_pole_loop(f2):
    f_unity, pm = two_pole_margin(1e3, f2)
    measured_f, measured_pm = loop.margin(F, two_pole(F, 1e3, f2))
    assert measured_f == pytest.approx(f_unity, rel=2e-3)
    assert measured_pm == pytest.approx(pm, abs=0.1)


def test_phase_is_unwrapped_past_minus_180():
    """A third pole takes the phase below -180 deg before |T| = 1: the margin is negative, not 360 - x."""
    t = two_pole(F, 1e3, 1e6) / (1 + 1j * F / 2e6)
    f_unity, pm = loop.margin(F, t)
    assert -90 < pm < 0


def test_main_from_probe_and_from_t(write_wrdata, capsys):
    t = two_pole(F, 1e3, 2.5e7)
    vx1, ix1, vx2, ix2 = probe(t, 20e3 + 0j * F, 3e3 + 0j * F)
    first = write_wrdata({"frequency": F, "vx1": vx1, "ix1": ix1, "vx2": vx2, "ix2": ix2}, "loop0.txt")
    second = write_wrdata({"frequency": F, "t": two_pole(F, 1e3, 1e8)}, "loop16.txt")
    results = loop.main([str(first), str(second)])
    f_unity, pm = two_pole_margin(1e3, 2.5e7)
    assert results[0]["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert results[0]["ugf_mhz"] == pytest.approx(f_unity * 1e-6, rel=2e-3)
    assert results[1]["pm_deg"] == pytest.approx(two_pole_margin(1e3, 1e8)[1], abs=0.1)
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["pm_deg", "ugf_mhz", "pm_deg", "ugf_mhz"]


@pytest.mark.parametrize("t, message", [
    (two_pole(F, 0.5, 2e7), "< 1 at the lowest frequency"),
    (two_pole(np.logspace(2, 4, 101), 1e3, 2e7), "never falls through 1"),
    (-two_pole(F, 1e3, 2e7), "probe is reversed"),
])
def test_refuses(t, message):
    f = F if len(t) == len(F) else np.logspace(2, 4, 101)
    with pytest.raises(MeasureError, match=message):
        loop.margin(f, t)


def test_refuses_both_forms(write_wrdata):
    t = two_pole(F, 1e3, 2e7)
    path = write_wrdata({"frequency": F, "t": t, "vx1": t})
    with pytest.raises(MeasureError, match="both 't' and probe columns"):
        loop.main([str(path)])
