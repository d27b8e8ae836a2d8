from pathlib import Path

import numpy as np
import pytest

from meas import wrdata
from meas.common import MeasureError

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_real_columns(write_wrdata):
    data = wrdata.read(write_wrdata({"time": [0, 1e-9, 2e-9], "v(x)": [0.1, 0.2, -0.3]}))
    assert list(data) == ["time", "v(x)"]
    assert data["v(x)"] == pytest.approx([0.1, 0.2, -0.3])
    assert not np.iscomplexobj(data["v(x)"])


def test_ngspice_ac_file():
    """rc_ac.txt is ngspice 45's own output of rc_ac.sp: v(out) = 1 / (1 + j 2 pi f R C)."""
    data = wrdata.read(CASES / "rc_ac.txt")
    f = data["frequency"]
    assert not np.iscomplexobj(f)
    expected = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-9)
    assert data["v(out)"] == pytest.approx(expected, rel=1e-6)
    assert data["i(v1)"] == pytest.approx(-(1 - expected) / 1e3, rel=1e-5)


def test_name_once_over_two_columns(tmp_path):
    path = write(tmp_path, "frequency v(a) i(b)\n1 0.5 -0.25 2 3\n10 0.1 0.2 0.3 -0.4\n")
    data = wrdata.read(path)
    assert data["v(a)"] == pytest.approx([0.5 - 0.25j, 0.1 + 0.2j])
    assert data["i(b)"] == pytest.approx([2 + 3j, 0.3 - 0.4j])


def test_scale_written_again_is_read_once(tmp_path):
    data = wrdata.read(write(tmp_path, "n n isum\n0 0 1\n1 1 3\n"))
    assert list(data) == ["n", "isum"]
    data = wrdata.read(write(tmp_path, "frequency frequency frequency v v\n1 1 0 2 3\n10 10 0 4 5\n"))
    assert list(data) == ["frequency", "v"]
    assert data["v"] == pytest.approx([2 + 3j, 4 + 5j])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    ("time v(x)\n", "no data rows"),
    ("0 1\n1 2\n", "no header"),
    ("time v(x)\n0 1\n1 2x\n", "line 3: garbled"),
    ("time v(x)\n0 1\n1 2 3\n", "line 3: 3 numbers"),
    ("time v(x)\n0 1\n1 nan\n", "line 3: nan"),
    ("time v(x)\n0 -inf\n1 2\n", "line 2: -inf"),
    ("time v(x) v(y)\n0 1\n1 2\n", "3 names in the header but 2 numbers"),
    ("time v(x) v(y) v(x)\n0 1 2 3\n1 2 3 4\n", "'v\\(x\\)' appears twice"),
    ("time v v v\n0 1 2 3\n1 2 3 4\n", "spans 3 columns"),
])
def test_bad_files(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.read(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        wrdata.read(tmp_path / "absent.txt")
