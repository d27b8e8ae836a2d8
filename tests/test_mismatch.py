import pytest

from meas import mismatch
from meas.common import MeasureError


@pytest.mark.parametrize("inet, vos_i, err, net, comparator", [
    (-5e-6, 0.0, 0.0, 0.0, 0.0),
    (-4e-6, 0.0, 0.1, 0.1, 0.0),
    (-6e-6, 0.0, -0.1, -0.1, 0.0),
    (-5e-6, 1e-6, 0.1, 0.0, 0.1),
    (-5e-6, -2e-6, -0.2, 0.0, -0.2),
    (-3e-6, -1e-6, 0.1, 0.2, -0.1),
])
def test_shares_in_lsb(inet, vos_i, err, net, comparator):
    """Ideal net current at 16.5 is -1 unit = -5 uA; 1 LSB = 10 uA at X."""
    figures = mismatch.shares(inet, vos_i, -5e-6)
    assert figures == pytest.approx({"err_lsb": err, "net_lsb": net, "cmp_lsb": comparator}, abs=1e-12)


def test_ideal_and_lsb_are_parameters():
    assert mismatch.shares(6e-6, 1e-6, ideal=5e-6, lsb=5e-6) == pytest.approx(
        {"err_lsb": 0.4, "net_lsb": 0.2, "cmp_lsb": 0.2})


def test_main(tmp_path, capsys):
    path = tmp_path / "mismatch.txt"
    path.write_text("* one sample\ninet = -2.5e-06\n\nvos_i   =  -1.8e-6\nideal = -5e-6\n")
    assert mismatch.main([str(path)]) == pytest.approx({"err_lsb": 0.07, "net_lsb": 0.25, "cmp_lsb": -0.18})
    assert capsys.readouterr().out == "err_lsb = 0.07\nnet_lsb = 0.25\ncmp_lsb = -0.18\n"


def test_ideal_comes_from_the_file(tmp_path):
    """Code 23 at N = 16: 34 - 49 = -15 units = -75 uA."""
    path = tmp_path / "mismatch.txt"
    path.write_text("inet = -7.4e-05\nvos_i = -3e-7\nideal = -7.5e-05\n")
    assert mismatch.main([str(path)]) == pytest.approx({"err_lsb": 0.07, "net_lsb": 0.1, "cmp_lsb": -0.03})


def test_summary_over_samples(tmp_path, capsys):
    """Net shares 0.1, 0.3, 0.2 (mean 0.2, sigma 0.1); comparator shares -0.1, -0.1, -0.4 (sigma 0.173)."""
    names = []
    for k, (inet, vos_i) in enumerate([(-4e-6, -1e-6), (-2e-6, -1e-6), (-3e-6, -4e-6)]):
        path = tmp_path / f"s{k}.txt"
        path.write_text(f"inet = {inet}\nvos_i = {vos_i}\nideal = -5e-6\n")
        names.append(str(path))
    figures = mismatch.main(names)
    assert figures["samples"] == 3
    assert figures["net_lsb_mean"] == pytest.approx(0.2)
    assert figures["net_lsb_sigma"] == pytest.approx(0.1)
    assert figures["cmp_lsb_mean"] == pytest.approx(-0.2)
    assert figures["cmp_lsb_sigma"] == pytest.approx(0.3 / 3**0.5)
    assert figures["err_lsb_mean"] == pytest.approx(0.0)
    assert "samples = 3\nerr_lsb_mean = " in capsys.readouterr().out


def test_summary_needs_two_samples():
    with pytest.raises(MeasureError, match="a sigma needs two"):
        mismatch.summary([{"err_lsb": 0.1}])


def test_summary_refuses_a_bad_sample(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("inet = -5e-6\nvos_i = 0\nideal = -5e-6\n")
    bad = tmp_path / "bad.txt"
    bad.write_text("inet = -5e-6\nideal = -5e-6\n")
    with pytest.raises(MeasureError, match="bad.txt: missing value 'vos_i'"):
        mismatch.main([str(good), str(bad)])


@pytest.mark.parametrize("text, message", [
    ("inet = -4e-6\nideal = -5e-6\n", "missing value 'vos_i'"),
    ("inet = -4e-6\nvos_i = 0\n", "missing value 'ideal'"),
    ("inet = -4e-6\nvos_i 1e-7\n", "line 2: garbled"),
    ("inet = -4e-6\nvos_i = abc\n", "line 2: 'abc' is not a number"),
    ("inet = nan\nvos_i = 0\n", "line 1: inet is nan"),
    ("inet = 1e-6\ninet = 2e-6\nvos_i = 0\n", "given twice"),
    ("", "empty file"),
])
def test_refuses(tmp_path, text, message):
    path = tmp_path / "mismatch.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        mismatch.main([str(path)])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        mismatch.main([str(tmp_path / "mismatch.txt")])
