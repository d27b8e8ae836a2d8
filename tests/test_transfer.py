import numpy as np
import pytest

from meas import transfer
from meas.common import MeasureError

N = np.arange(17.0)


def currents(slope, bends, offset=10e-6):
    """offset + slope n with the deviations {n: amps} added; the endpoints stay on the line."""
    i = offset + slope * N
    for n, amps in bends.items():
        i[n] += amps
    return i


@pytest.mark.parametrize("bends", [{5: 0.5e-6, 11: -0.8e-6}, {5: -0.8e-6, 11: 0.5e-6}])
def test_inl_is_the_largest_deviation(bends):
    assert transfer.inl_lsb(N, currents(10e-6, bends)) == pytest.approx(0.08)


def test_inl_in_lsb_of_the_measured_slope():
    assert transfer.inl_lsb(N, currents(20e-6, {8: 1e-6})) == pytest.approx(0.05)


def test_measure_takes_magnitudes_and_sorts_counts():
    order = np.arange(17)[::-1]
    isum = -currents(10.2e-6, {3: 2.04e-6})
    vsl = 0.25 + 0.4e-3 * N
    figures = transfer.measure(N[order], isum[order], vsl[order], unit=10e-6)
    assert figures["inl_lsb"] == pytest.approx(0.2)
    assert figures["gain_err_pct"] == pytest.approx(2.0)
    assert figures["sl_excursion_mv"] == pytest.approx(6.4)


@pytest.mark.parametrize("sign", [1, -1])
def test_net_current_through_zero(sign):
    """2N - 1 units at X: -5 uA at N = 0, +155 uA at N = 16; the offset leaves INL and gain alone."""
    isum = sign * currents(10e-6, {9: -1e-6}, offset=-5e-6)
    figures = transfer.measure(N, isum, 0 * N, unit=10e-6)
    assert figures["inl_lsb"] == pytest.approx(0.1)
    assert figures["gain_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gain_error_sign():
    assert transfer.measure(N, currents(9.9e-6, {}), 0 * N, unit=10e-6)["gain_err_pct"] == pytest.approx(-1.0)
    assert transfer.measure(N, currents(5.1e-6, {}), 0 * N, unit=5e-6)["gain_err_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("n, isum, message", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([1.0, 2.0, 2.0, 3.0]), "appears twice"),
    (np.array([0.0, 16.0]), np.array([1.0, 2.0]), "at least 3"),
    (N, 0 * N + 1e-6, "does not change"),
])
def test_refuses(n, isum, message):
    with pytest.raises(MeasureError, match=message):
        transfer.measure(n, isum, 0 * n)


def test_main_unit_from_option_column_or_default(write_wrdata, capsys):
    columns = {"n": N, "isum": -currents(5.05e-6, {}), "vsl": 0.25 + 0 * N}
    path = write_wrdata(columns)
    assert transfer.main([str(path), "--unit", "5e-6"])["gain_err_pct"] == pytest.approx(1.0)
    assert transfer.main([str(path)])["gain_err_pct"] == pytest.approx(-49.5)
    path = write_wrdata({**columns, "unit": 0 * N - 5e-6})
    assert transfer.main([str(path)])["gain_err_pct"] == pytest.approx(1.0)
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()[-3:]]
    assert [name for name, _ in printed] == ["inl_lsb", "gain_err_pct", "sl_excursion_mv"]
    assert [float(value) for _, value in printed] == pytest.approx([0, 1, 0], abs=1e-6)
