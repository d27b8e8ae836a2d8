import numpy as np
import pytest

from meas import startup
from meas.common import MeasureError

T = np.linspace(0, 5e-6, 50001)
T0 = 0.5e-6


def rise(final, tau):
    return np.where(T < T0, 0.0, final * (1 - np.exp(-(T - T0) / tau)))


@pytest.mark.parametrize("slow", ["v(vbn)", "v(sl)"])
def test_slowest_node_sets_the_time(slow):
    """A node settles to tol when final exp(-t / tau) = tol."""
    taus = {"v(vbn)": 0.1e-6, "v(sl)": 0.1e-6, slow: 0.3e-6}
    nodes = {"v(vbn)": rise(0.5, taus["v(vbn)"]), "v(sl)": rise(0.25, taus["v(sl)"])}
    final = 0.5 if slow == "v(vbn)" else 0.25
    seconds, name = startup.startup_time(T, nodes, T0, 1e-3)
    assert name == slow
    assert seconds == pytest.approx(0.3e-6 * np.log(final / 1e-3), rel=1e-3)


def test_tolerance_is_used():
    seconds, _ = startup.startup_time(T, {"v(a)": rise(0.5, 0.1e-6)}, T0, 10e-3)
    assert seconds == pytest.approx(0.1e-6 * np.log(50), rel=1e-3)


def test_refuses_an_unsettled_node():
    nodes = {"v(a)": rise(0.5, 0.1e-6), "v(b)": rise(0.5, 0.1e-6) + 10e-3 * T / 1e-7}
    with pytest.raises(MeasureError, match="node v\\(b\\): still outside.*never settled"):
        startup.startup_time(T, nodes, T0, 1e-3)


def test_refuses_nothing_starting():
    with pytest.raises(MeasureError, match="no start-up seen"):
        startup.startup_time(T, {"v(a)": 0 * T}, T0, 1e-3)


def test_main_judges_the_chosen_nodes(write_wrdata, capsys):
    path = write_wrdata({"time": T[::10], "v(a)": rise(0.5, 0.1e-6)[::10], "v(b)": rise(0.5, 0.3e-6)[::10]})
    figures = startup.main([str(path), "--t0", "0.5e-6"])
    assert figures["startup_us"] == pytest.approx(0.3 * np.log(500), rel=1e-3)
    assert startup.main([str(path), "--t0", "0.5e-6", "--nodes", "v(a)"])["startup_us"] == pytest.approx(
        0.1 * np.log(500), rel=1e-3)
    assert startup.main([str(path), "--t0", "0.5e-6", "--tol-mv", "10"])["startup_us"] == pytest.approx(
        0.3 * np.log(50), rel=1e-3)
    assert "slowest node: v(b)" in capsys.readouterr().out
    with pytest.raises(MeasureError, match="missing column 'v\\(c\\)'"):
        startup.main([str(path), "--nodes", "v(c)"])
