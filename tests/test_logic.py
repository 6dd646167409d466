import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from opal import logic

ROOT = Path(__file__).resolve().parents[1]


def run_reset(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/reset.py"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_reset_test_passes(tmp_path):
    result = run_reset(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()
    assert "latches = 0" in result.stdout.splitlines()


def test_reset_test_catches_unreset_register(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "benches", "opal", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = subprocess.run(["patch", "-p1", "-i", "tests/faults/unreset_bypass.patch"], cwd=copy,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    result = run_reset(copy, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 1" in result.stdout.splitlines()


def test_reset_test_fails_without_rtl(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("benches", "opal"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "rtl").mkdir()
    result = run_reset(copy, tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_logic_bench_compiles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    files = bench.parameters()
    assert sorted(files) == sorted(bench.SUITES)
    executable = bench.build()
    assert os.path.getsize(executable) > 0


def test_ring_fit_recovers_a_known_curve():
    centre, gain, step = 1.2e9, 0.5, 0.2
    band, lock_v = 3, 0.9
    target = logic.ring_curve(centre, gain, step, band, lock_v)
    scale = 800e6 / target
    figures = {"range_low_mhz": scale * logic.ring_curve(centre, gain, step, 15, 0.5) / 1e6,
               "range_high_mhz": scale * logic.ring_curve(centre, gain, step, 0, 1.2) / 1e6,
               "band_n32": band, "lock_vctrl": lock_v}
    fitted = logic.ring_fit(figures)
    assert fitted[0] == pytest.approx(scale * centre, rel=1e-6)
    assert fitted[1] == pytest.approx(gain, rel=1e-6)
    assert fitted[2] == pytest.approx(step, rel=1e-6)


def test_ring_table_orders_bands_and_voltages():
    figures = {"range_low_mhz": 225.6, "range_high_mhz": 1340.3, "band_n32": 2, "lock_vctrl": 0.836}
    table = logic.ring_table(figures)
    frequency = table["frequency"]
    assert table["vctrl"] == [0.50, 0.85, 1.20]
    assert frequency[15][0] == pytest.approx(225.6e6)
    assert frequency[0][2] == pytest.approx(1340.3e6)
    assert all(row[0] < row[1] < row[2] for row in frequency)
    assert all(frequency[b][1] > frequency[b + 1][1] for b in range(15))


@pytest.mark.parametrize("change", [
    {"range_low_mhz": None},
    {"range_low_mhz": "225.6"},
    {"band_n32": 16},
    {"range_high_mhz": 700.0},
    {"lock_vctrl": float("nan")},
])
def test_ring_fit_refuses_garbled_figures(change):
    figures = {"range_low_mhz": 225.6, "range_high_mhz": 1340.3, "band_n32": 2, "lock_vctrl": 0.836}
    figures.update(change)
    with pytest.raises(logic.LogicError):
        logic.ring_fit(figures)


RUN = """lock cold_tt_n32 band 2 us 13.358 phase -0.050
case cold_tt_n32 pass
miss edge_outside: locked at 1.000 us
case edge_outside fail
note power_down_wake: pd 120 ns and preset 160 ns after hold
case power_down_wake pass
cases = 3
misses = 1
model_checks = 0
"""


def test_parse_counts_cases_and_misses():
    result = logic.parse(RUN)
    assert result["verdicts"] == {"cold_tt_n32": True, "edge_outside": False, "power_down_wake": True}
    assert result["locks"]["cold_tt_n32"] == [(2, 13.358, -0.050)]
    assert result["checks"] == []


@pytest.mark.parametrize("text", [
    RUN.replace("cases = 3", "cases = 2"),
    RUN.replace("misses = 1", "misses = 0"),
    RUN.replace("model_checks = 0\n", ""),
    RUN + "vvp: something else\n",
    RUN.replace("us 13.358", "us 13.3.58"),
    "cases = 0\nmisses = 0\nmodel_checks = 0\n",
    "",
])
def test_parse_refuses_garbled_runs(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def test_parse_counts_model_checks():
    text = RUN.replace("model_checks = 0", "check failed: filter: out of range\nmodel_checks = 1")
    assert logic.parse(text)["checks"] == ["filter: out of range"]


def test_reset_counts():
    assert logic.reset_counts("during 2 of 8\nafter 0 of 8\n") == {"during": 2, "after": 0}
    assert logic.reset_counts("during 0 of 8\nafter 3 of 8\n") == {"during": 0, "after": 3}


@pytest.mark.parametrize("text", ["during 0 of 8\n", "during 0 of 8\nafter x of 8\n",
                                  "during 0 of 8\nafter 9 of 8\n", "during 0 of 8\nafter 0 of 8\nafter 0 of 8\n"])
def test_reset_counts_refuses_garbled_output(text):
    with pytest.raises(logic.LogicError):
        logic.reset_counts(text)


STAT = """=== pll_ctrl ===
      631 cells
       38   $_ANDNOT_
       17   $_DFFE_PN0N_
       12   sky130_fd_sc_hd__dlygate4sd3_1
"""


def test_latches_counted():
    assert logic.latches(STAT) == 0
    assert logic.latches(STAT + "        2   $_DLATCH_P_\n        1   $_DLATCH_PN0_\n") == 3


def test_latches_refuses_report_without_cells():
    with pytest.raises(logic.LogicError):
        logic.latches("=== pll_ctrl ===\n")
