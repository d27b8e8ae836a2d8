import numpy as np
import pytest

from meas import noise
from meas.common import MeasureError

F = np.logspace(3, 13, 10001)


@pytest.mark.parametrize("window", [1.04e-9, 2.08e-9])
def test_white_noise(window):
    """One-sided S through |sinc(f T)|^2: integral of S sinc^2(f T) df from 0 to infinity = S / (2 T)."""
    density = 3e-12 + 0 * F
    expected = np.sqrt(density[0] ** 2 / (2 * window))
    assert noise.window_rms(F, density, window) == pytest.approx(expected, rel=2e-3)


def test_band_limited_noise_below_the_window():
    """Noise only far below 1 / T passes whole: |H| = 1 there."""
    density = np.where(F < 1e6, 1e-9, 0.0)
    assert noise.window_rms(F, density, 1.04e-9) == pytest.approx(1e-9 * np.sqrt(1e6 - 1e3), rel=1e-3)


def test_main_in_lsb(write_wrdata, capsys):
    path = write_wrdata({"frequency": F, "inoise": 2e-11 + 0 * F})
    rms = np.sqrt(4e-22 / (2 * 1e-9))
    assert noise.main([str(path), "--window", "1e-9", "--lsb", "5e-6"])["in_rms_lsb"] == pytest.approx(
        rms / 5e-6, rel=2e-3)
    assert capsys.readouterr().out.startswith("in_rms_lsb = 0.0894")


@pytest.mark.parametrize("f, density, message", [
    (np.logspace(3, 9, 101), 1e-12 + 0 * np.logspace(3, 9, 101), "below 2 / T"),
    (F[::-1], 1e-12 + 0 * F, "does not increase"),
    (F, -1e-12 + 0 * F, "negative noise density"),
])
def test_refuses(f, density, message):
    with pytest.raises(MeasureError, match=message):
        noise.window_rms(f, density, 1.04e-9)
