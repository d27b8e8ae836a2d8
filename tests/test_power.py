import numpy as np
import pytest

from meas import power
from meas.common import MeasureError

T = np.linspace(0, 100e-9, 1001)
VDD = 1.2 + 0 * T


def test_mean_power_of_a_step_inside_the_window():
    """-100 uA before 50 ns, -300 uA after: 200 uA on average over 25 to 75 ns, 240 uW at 1.2 V."""
    idd = np.where(T < 50e-9, -100e-6, -300e-6)
    assert power.mean_power(T, VDD, idd, 25e-9, 75e-9) == pytest.approx(240e-6, rel=1e-3)
    assert power.mean_power(T, VDD, -idd, 25e-9, 75e-9) == pytest.approx(240e-6, rel=1e-3)
    assert power.mean_power(T, VDD, idd, 60e-9, 100e-9) == pytest.approx(360e-6, rel=1e-9)


def test_current_flowing_back_is_returned_energy():
    """-300 uA for 25 ns, then +100 uA for 25 ns: 100 uA net, 120 uW at 1.2 V, not the 240 uW of |v i|."""
    idd = np.where(T < 50e-9, -300e-6, 100e-6)
    assert power.mean_power(T, VDD, idd, 25e-9, 75e-9) == pytest.approx(120e-6, rel=2e-2)
    assert power.mean_power(T, VDD, -idd, 25e-9, 75e-9) == pytest.approx(120e-6, rel=2e-2)


def test_window_ends_between_samples():
    """p = 1.2 V x 1 mA x t / 100 ns: its mean over 10.05 to 20.05 ns is 1.2 mW x 15.05 / 100."""
    idd = -1e-3 * T / 100e-9
    assert power.mean_power(T, VDD, idd, 10.05e-9, 20.05e-9) == pytest.approx(1.2e-3 * 0.1505, rel=1e-9)


def test_uneven_time_steps():
    """ngspice's steps are uneven: the mean weights each sample by its time, here 1.2 V x 0.5 mA."""
    t = np.concatenate((np.linspace(0, 50e-9, 11), np.linspace(50e-9, 100e-9, 501)[1:]))
    idd = -1e-3 * t / 100e-9
    assert power.mean_power(t, 1.2 + 0 * t, idd, 0, 100e-9) == pytest.approx(600e-6, rel=1e-9)


def test_supplies_add_up(write_wrdata, capsys):
    path = write_wrdata({"time": T, "idd": -400e-6 + 0 * T, "vdd": VDD,
                         "idd_logic": -100e-6 + 0 * T, "vdd_logic": 1.0 + 0 * T})
    figures = power.main([str(path), "--t-start", "10e-9", "--t-stop", "90e-9"])
    assert figures == pytest.approx({"power_uw": 580, "power_logic_uw": 100})
    assert capsys.readouterr().out.splitlines() == ["power_uw = 580", "power_logic_uw = 100"]


def test_second_supply_at_vdd(write_wrdata):
    path = write_wrdata({"time": T, "idd": -400e-6 + 0 * T, "vdd": VDD, "idd_logic": -100e-6 + 0 * T})
    figures = power.main([str(path), "--t-start", "10e-9", "--t-stop", "90e-9"])
    assert figures == pytest.approx({"power_uw": 600, "power_logic_uw": 120})


@pytest.mark.parametrize("t_start, t_stop", [(50e-9, 150e-9), (-1e-9, 10e-9), (60e-9, 40e-9)])
def test_refuses_a_window_outside_the_record(t_start, t_stop):
    with pytest.raises(MeasureError, match="not inside the record"):
        power.mean_power(T, VDD, 0 * T, t_start, t_stop)


def test_refuses_a_file_without_idd(write_wrdata):
    path = write_wrdata({"time": T, "i(vdd)": 0 * T, "vdd": VDD})
    with pytest.raises(MeasureError, match="missing column 'idd'"):
        power.main([str(path), "--t-start", "0", "--t-stop", "1e-9"])
