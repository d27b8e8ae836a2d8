import numpy as np
import pytest

from meas import settle
from meas.common import MeasureError

T = np.linspace(0, 40e-9, 40001)
T_STEP = 5e-9
FINAL = 80e-6
TAU_32 = 0.5e-9 * np.log(32)


def exponential(tau):
    return np.where(T < T_STEP, 0.0, FINAL * (1 - np.exp(-(T - T_STEP) / tau)))


def bump(centre, height, width=0.2e-9):
    """A triangle of the given height and half-width."""
    return height * np.clip(1 - np.abs(T - centre) / width, 0, None)


def test_first_order_step():
    """Settles to tol when FINAL exp(-t / tau) = tol: t = tau ln(FINAL / tol)."""
    assert settle.settle_time(T, exponential(0.5e-9), T_STEP, 2.5e-6) == pytest.approx(TAU_32, rel=1e-3)


@pytest.mark.parametrize("first, last", [(+5e-6, -4e-6), (-4e-6, +5e-6), (+4e-6, -5e-6)])
def test_last_exit_wins(first, last):
    """Two excursions beyond the band: the answer is the later one's exit through its own edge."""
    i = exponential(0.2e-9) + bump(15e-9, first) + bump(20e-9, last)
    exit_time = 20e-9 + 0.2e-9 * (1 - 2.5e-6 / abs(last))
    assert settle.settle_time(T, i, T_STEP, 2.5e-6) == pytest.approx(exit_time - T_STEP, rel=1e-4)


def test_given_final_value():
    i = exponential(0.5e-9)
    assert settle.settle_time(T, i, T_STEP, 2.5e-6, final=FINAL) == pytest.approx(TAU_32, rel=1e-3)
    nearer = settle.settle_time(T, i, T_STEP, 2.5e-6, final=FINAL - 1.5e-6)
    assert nearer == pytest.approx(0.5e-9 * np.log(20), rel=1e-3)


def test_sign_of_the_current_does_not_matter():
    assert settle.settle_time(T, -exponential(0.5e-9), T_STEP, 2.5e-6) == pytest.approx(TAU_32, rel=1e-3)


@pytest.mark.parametrize("i, t_step, message", [
    (exponential(0.5e-9) + 10e-6 * T / 1e-9, T_STEP, "never settled"),
    (exponential(0.5e-9) + bump(39.5e-9, 5e-6), T_STEP, "never settled"),
    (exponential(0.5e-9), 30e-9, "never leaves the band"),
    (exponential(0.5e-9), 50e-9, "not inside the record"),
    (exponential(0.5e-9), 39e-9, "last 5 %"),
])
def test_refuses(i, t_step, message):
    with pytest.raises(MeasureError, match=message):
        settle.settle_time(T, i, t_step, 2.5e-6)


def test_main(write_wrdata, capsys):
    path = write_wrdata({"time": T[::10], "i": exponential(0.5e-9)[::10]})
    figures = settle.main([str(path), "--t-step", "5e-9", "--tol", "2.5e-6"])
    assert figures["settle_ns"] == pytest.approx(0.5 * np.log(32), rel=1e-3)
    assert capsys.readouterr().out.startswith("settle_ns = 1.73")
