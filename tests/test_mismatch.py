import pytest

from meas import mismatch
from meas.common import MeasureError


@pytest.mark.parametrize("inet, vos_i, expected", [
    (-5e-6, 0.0, 0.0),
    (-4e-6, 0.0, 0.1),
    (-6e-6, 0.0, -0.1),
    (-5e-6, 1e-6, 0.1),
    (-5e-6, -2e-6, -0.2),
    (-3e-6, -1e-6, 0.1),
])
def test_error_in_lsb(inet, vos_i, expected):
    """Ideal net current at 16.5 is -1 unit = -5 uA; 1 LSB = 10 uA at X."""
    assert mismatch.error_lsb(inet, vos_i) == pytest.approx(expected, abs=1e-12)


def test_ideal_and_lsb_are_parameters():
    assert mismatch.error_lsb(6e-6, 0.0, ideal=5e-6, lsb=5e-6) == pytest.approx(0.2)


def test_main(tmp_path, capsys):
    path = tmp_path / "mismatch.txt"
    path.write_text("* one sample\ninet = -4.2e-06\n\nvos_i   =  -3e-7\n")
    assert mismatch.main([str(path)])["err_lsb"] == pytest.approx(0.05)
    assert capsys.readouterr().out == "err_lsb = 0.05\n"
    assert mismatch.main([str(path), "--ideal", "-4e-6"])["err_lsb"] == pytest.approx(-0.05)


@pytest.mark.parametrize("text, message", [
    ("inet = -4e-6\n", "missing value 'vos_i'"),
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
