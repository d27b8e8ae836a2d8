"""The committed netlists and benches that scripts type out are what those scripts type out now."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("script, output", [
    ("ip/rigmac_dac.py", "ip/rigmac_dac.sp"),
    ("ip/rigmac_array.py", "ip/rigmac_array.sp"),
])
def test_netlist_is_current(script, output):
    assert load(ROOT / script).netlist() == (ROOT / output).read_text()


@pytest.mark.parametrize("name, rate", [("column", 40e6), ("column60", 60e6)])
def test_column_bench_is_current(name, rate):
    netlist, frames = load(ROOT / "benches/column.py").deck(rate)
    assert netlist == (ROOT / f"benches/{name}.sp").read_text()
    assert frames == (ROOT / f"benches/{name}_frames.txt").read_text()


@pytest.mark.parametrize("rate, writes", [(40e6, 1), (60e6, 2)])
def test_column_record_keeps_every_case(rate, writes):
    """The pattern's ones, its zeros and all its rows read back between the writes, then the counts in
    their order, each from as many rows as it counts."""
    bench = load(ROOT / "benches/column.py")
    slots = bench.schedule(1 / (rate * bench.CYCLES))
    ones = {row for row, value in enumerate(bench.PATTERN) if value}
    every = set(range(16))
    assert len(ones) == 8
    assert slots[:2 * writes + 3] == [("write", None)] * writes + [
        (ones, 8), (every - ones, 0), (every, 8)] + [("write", None)] * writes
    counts = slots[2 * writes + 3:]
    assert [code for _, code in counts] == [16, 0, 15, 16, 15, 0, 11, 16, 11, 0, 8, 16, 8, 5, 13, 2, 9,
                                            14, 1, 7, 12, 3, 10, 6, 4]
    assert all(len(rows) == code for rows, code in counts)


def test_power_bench_is_current():
    netlist, frames, window = load(ROOT / "benches/column.py").power_deck()
    assert netlist == (ROOT / "benches/power.sp").read_text()
    assert frames == (ROOT / "benches/power_frames.txt").read_text()
    assert window in (ROOT / "signoff/rigmac.toml").read_text()


def test_gates_bench_is_current():
    netlist, frames = load(ROOT / "benches/column.py").gates_deck()
    assert netlist == (ROOT / "benches/gates.sp").read_text()
    assert frames == (ROOT / "benches/gates_frames.txt").read_text()


def test_dac_weights():
    text = (ROOT / "ip/rigmac_dac.sp").read_text()
    units = {bit: text.count(f"XS{bit}_") for bit in range(5)}
    assert units == {0: 2, 1: 4, 2: 8, 3: 16, 4: 32}
    clamp = (ROOT / "ip/rigmac_clamp.sp").read_text()
    standing = clamp.count("VBN VSS VSS sg13_lv_nmos w=3u l=3u")
    assert standing == 3
    assert text.count("XSF_") == 1 + 2 * standing


def test_dac_compensation_is_a_third_of_each_group():
    text = (ROOT / "ip/rigmac_dac.sp").read_text()
    for bit in range(5):
        area = sum(2 * 3 for line in text.splitlines() if line.startswith(f"XC{bit}_"))
        assert area * 3 == 2 ** (bit + 1) * 9
