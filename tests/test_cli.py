import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import settle
from meas.common import MeasureError, data_path, figure_line

ROOT = Path(__file__).resolve().parent.parent
T = np.linspace(0, 100e-9, 201)
STEP = np.where(T < 10e-9, 0.0, 80e-6 * (1 - np.exp(-np.clip(T - 10e-9, 0, None) / 1e-9)))
F = np.logspace(3, 10, 71)

# options and valid columns; tests remove or spoil the first column after the scale
CASES = {
    "transfer": ([], {"n": np.arange(17.0), "isum": 10e-6 * np.arange(1, 18.0), "vsl": 0.25 + 0 * T[:17]}),
    "settle": (["--t-step", "10e-9"], {"time": T, "i": STEP}),
    "startup": (["--t0", "10e-9", "--nodes", "v(vbn)"], {"time": T, "v(vbn)": STEP * 1e4}),
    "power": (["--t-start", "0", "--t-stop", "50e-9"], {"time": T, "idd": -STEP, "vdd": 1.2 + 0 * T}),
    "noise": ([], {"frequency": F, "inoise": 1e-12 + 0 * F}),
    "loop": ([], {"frequency": F, "t": 1e3 / (1 + 1j * F / 1e4)}),
    "column": (["--expected", str(ROOT / "tests/cases/frames.txt"), "--vdd", "1.2"],
               {"time": T, "done": 1.2 * ((T > 20e-9) & (T < 22e-9)),
                **{f"code{k}": 0 * T + 1.2 * (k == 0) for k in range(5)}}),
}


def main_of(name):
    return importlib.import_module(f"meas.{name}").main


@pytest.mark.parametrize("name", CASES)
def test_valid_file(name, write_wrdata):
    options, columns = CASES[name]
    main_of(name)([str(write_wrdata(columns))] + options)


@pytest.mark.parametrize("name", CASES)
def test_missing_file(name, tmp_path):
    options, _ = CASES[name]
    with pytest.raises(MeasureError, match="absent.txt: missing file"):
        main_of(name)([str(tmp_path / "absent.txt")] + options)


@pytest.mark.parametrize("name", CASES)
def test_missing_column(name, write_wrdata):
    options, columns = CASES[name]
    spoiled = dict(columns)
    removed = list(columns)[1]
    del spoiled[removed]
    wanted = "vx1" if removed == "t" else removed
    with pytest.raises(MeasureError, match=re.escape(f"missing column '{wanted}'")):
        main_of(name)([str(write_wrdata(spoiled))] + options)


@pytest.mark.parametrize("name", CASES)
def test_nan(name, write_wrdata):
    options, columns = CASES[name]
    path = write_wrdata(columns)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split()[1], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 4: nan"):
        main_of(name)([str(path)] + options)


@pytest.mark.parametrize("name", CASES)
def test_garbled_line(name, write_wrdata):
    options, columns = CASES[name]
    path = write_wrdata(columns)
    path.write_text(path.read_text() + "1.0e-9 0.5 oops\n")
    with pytest.raises(MeasureError, match="garbled row"):
        main_of(name)([str(path)] + options)


@pytest.mark.parametrize("name", list(CASES) + ["mismatch"])
def test_help(name, capsys):
    with pytest.raises(SystemExit) as stop:
        main_of(name)(["--help"])
    assert stop.value.code == 0
    assert capsys.readouterr().out.startswith(f"usage: python3 -m meas.{name}")


def test_files_lie_in_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert data_path("step.txt") == tmp_path / "step.txt"
    assert data_path("/abs/step.txt") == Path("/abs/step.txt")


def test_negative_option_value(write_wrdata):
    path = write_wrdata({"time": T, "i": -STEP})
    figures = settle.main([str(path), "--t-step", "10e-9", "--final", "-80e-6"])
    assert figures["settle_ns"] == pytest.approx(np.log(32), rel=0.02)


def test_figure_lines():
    assert figure_line("code_errors", np.int64(3)) == "code_errors = 3"
    assert figure_line("inl_lsb", 0.0421) == "inl_lsb = 0.0421"
    with pytest.raises(MeasureError, match="not measured"):
        figure_line("pm_deg", float("nan"))


def run_module(name, directory, *options):
    environment = {**os.environ, "SIGNOFF_DIR": str(directory), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", f"meas.{name}", *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_figures(write_wrdata):
    path = write_wrdata(CASES["settle"][1], "step.txt")
    done = run_module("settle", path.parent, "--t-step", "10e-9")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "settle_ns" and float(value) == pytest.approx(np.log(32), rel=0.02)


def test_post_script_fails_loudly(tmp_path):
    done = run_module("settle", tmp_path, "--t-step", "10e-9")
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("meas.settle: error: ") and "step.txt: missing file" in done.stderr
