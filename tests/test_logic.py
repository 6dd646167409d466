import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from opal import logic, model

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


def load_bench(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.chdir(ROOT)
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_logic_bench_compiles(tmp_path, monkeypatch):
    bench = load_bench(tmp_path, monkeypatch)
    files = bench.parameters()
    assert sorted(files) == sorted(bench.SUITES)
    # the search must end on band 0 above the range and on band 15 below it
    assert files["above_range"][1][32] == 1 << 0
    assert files["below_range"][1][16] == 1 << 15
    executable = bench.build()
    assert os.path.getsize(executable) > 0


def ring_rows(scale=1.0):
    """Band b runs at scale 600 MHz (1 + v) / (1 + 0.1 b)."""
    return [{"band": b, "coefficients": [scale * 600e6 / (1 + 0.1 * b)] * 2, "low": 0.5, "high": 1.2}
            for b in range(16)]


def model_parameters(corner):
    return {"corner": corner, "vmid": 0.85, "pfd_reset": 4.9e-10, "pump_unit": {}, "ring": ring_rows(),
            "lock_points": []}


def case_file():
    return {"source": "made here", "corners": {c: logic.corner_ring(model_parameters(c), c) for c in logic.CORNERS}}


def test_corner_ring_takes_ring_reset_and_vmid():
    entry = logic.corner_ring(model_parameters("ss"), "ss")
    assert sorted(entry) == ["pfd_reset", "ring", "vmid"]
    assert entry["ring"] == ring_rows()
    assert entry["pfd_reset"] == 4.9e-10 and entry["vmid"] == 0.85
    assert logic.rings(case_file())["ss"] == entry


def swap_bands(parameters):
    rows = parameters["ring"]
    rows[0]["coefficients"], rows[1]["coefficients"] = rows[1]["coefficients"], rows[0]["coefficients"]


@pytest.mark.parametrize("change", [
    lambda p: p.update(corner="tt"),
    lambda p: p.pop("pfd_reset"),
    lambda p: p.pop("ring"),
    lambda p: p.update(pfd_reset=489.9),
    lambda p: p.update(vmid="0.85"),
    lambda p: p["ring"].pop(),
    lambda p: p["ring"][4].update(band=5),
    lambda p: p["ring"][4].update(coefficients=[1e9, float("nan")]),
    lambda p: p["ring"][4].update(coefficients=[1.2e9, -6e8]),
    swap_bands,
])
def test_corner_ring_refuses_garbled_parameters(change):
    parameters = model_parameters("ss")
    change(parameters)
    with pytest.raises(logic.LogicError):
        logic.corner_ring(parameters, "ss")


@pytest.mark.parametrize("change", [
    lambda d: d.pop("source"),
    lambda d: d.update(source=" "),
    lambda d: d["corners"].pop("ff"),
    lambda d: d["corners"].update(sf=d["corners"]["tt"]),
    lambda d: [row.update(band=15 - row["band"]) for row in d["corners"]["tt"]["ring"]],
    lambda d: d["corners"]["ff"].pop("vmid"),
])
def test_rings_refuses_garbled_case_file(change):
    data = case_file()
    change(data)
    with pytest.raises(logic.LogicError):
        logic.rings(data)


def test_committed_rings_read_and_name_their_generator():
    data = json.loads((ROOT / "tests/cases/logic_rings.json").read_text())
    corners = logic.rings(data)
    assert "tests/cases/logic_rings.py" in data["source"] and "f2b5853" in data["source"]
    # ss runs slower than tt, and tt slower than ff, in every band at vmid
    for band in (0, 15):
        at = {c: model.ring_frequency(corners[c], band, 0.85) for c in logic.CORNERS}
        assert at["ss"] < at["tt"] < at["ff"]


def run_generator(tmp_path, files):
    paths = []
    for corner in logic.CORNERS:
        path = tmp_path / f"model_parameters_{corner}.json"
        path.write_text(json.dumps(files[corner]))
        paths += [f"--{corner}", str(path)]
    out = tmp_path / "logic_rings.json"
    result = subprocess.run([sys.executable, "tests/cases/logic_rings.py", "--run", "model bench at three corners",
                             "--out", str(out)] + paths, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, out


def test_generator_writes_the_case_file(tmp_path):
    result, out = run_generator(tmp_path, {c: model_parameters(c) for c in logic.CORNERS})
    assert result.returncode == 0, result.stderr
    data = json.loads(out.read_text())
    assert data["source"] == "model bench at three corners; written by tests/cases/logic_rings.py"
    assert logic.rings(data)["ff"]["ring"] == ring_rows()


def test_generator_refuses_a_corner_run_twice(tmp_path):
    files = {c: model_parameters(c) for c in logic.CORNERS}
    files["ff"] = model_parameters("ss")
    result, out = run_generator(tmp_path, files)
    assert result.returncode != 0
    assert not out.exists()


def test_search_bands_known_answer():
    # band b at 1000 MHz / (1 + 0.1 b): at N = 32, band 2 gives 33.3 edges and band 3 gives 30.8
    frequency = [1000e6 / (1 + 0.1 * b) for b in range(16)]
    assert logic.search_bands(frequency, 32) == [2]
    # band 3 at 790 MHz counts 31.6 edges, 31 or 32
    frequency[3] = 790e6
    assert logic.search_bands(frequency, 32) == [2, 3]
    # at N = 16 the first band below 400 MHz is band 16, so the search ends on band 15
    assert logic.search_bands(frequency, 16) == [15]
    assert logic.search_bands([f / 3 for f in frequency], 32) == [0]


@pytest.mark.parametrize("frequency, n", [
    ([1e9] * 15, 32),
    ([1e9] * 15 + [float("nan")], 32),
    ([1e9] * 15 + [-1e9], 32),
    (["fast"] * 16, 32),
    ([1e9] * 16, 17),
    ([1e9] * 16, 34),
    ([1e9] * 16, True),
])
def test_search_bands_refuses_garbled_input(frequency, n):
    with pytest.raises(logic.LogicError):
        logic.search_bands(frequency, n)


def test_pump_limits_match_the_model(tmp_path, monkeypatch):
    bench = load_bench(tmp_path, monkeypatch)
    text = (ROOT / "model" / "pump.sv").read_text()
    limits = tuple(float(re.search(r"parameter real %s = ([0-9.]+)" % name, text).group(1))
                   for name in ("LOW_LIMIT", "HIGH_LIMIT"))
    assert bench.PUMP_LIMITS == limits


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


def test_kit_delay_is_the_ngspice_figure_of_each_corner():
    assert logic.KIT_DELAY_NS == {"tt": 0.375, "ss": 0.295, "ff": 0.271}


def path_wave(edges, stop=40e-9, rise=100e-12):
    """Rising ramps of 1.8 V crossing 0.9 V at the given times, one vector each."""
    t = np.arange(0, stop, 1e-12)
    waves = {"time": t}
    for name, times in edges.items():
        v = np.zeros(t.size)
        for when in times:
            v = np.maximum(v, np.clip((t - when) / rise + 0.5, 0, 1) * (t < when + 15e-9))
        waves[name] = 1.8 * v
    return waves


@pytest.mark.parametrize("net, reference, logic_reference, feedback", [
    ("ref_out", 200e-12, 450e-12, 250e-12),
    ("ref_in", 300e-12, 0.0, 150e-12),
])
def test_path_figures_known_delays(monkeypatch, net, reference, logic_reference, feedback):
    monkeypatch.setattr(logic, "LOGIC_REFERENCE", net)
    edges = {"v(ref_in)": [10e-9], "v(xfront.ref)": [10e-9 + reference],
             "v(fb)": [16.3e-9, 36.3e-9], "v(fb_out)": [16.3e-9 + feedback, 36.3e-9 + feedback]}
    if net != "ref_in":
        edges["v(%s)" % net] = [10e-9 + logic_reference]
    paths = logic.path_figures(path_wave(edges), 1.8)
    assert paths["reference"] == pytest.approx(reference, abs=2e-12)
    assert paths["logic_reference"] == pytest.approx(logic_reference, abs=2e-12)
    assert paths["feedback"] == pytest.approx(feedback, abs=2e-12)


def test_path_figures_refuse_swapped_or_missing(monkeypatch):
    monkeypatch.setattr(logic, "LOGIC_REFERENCE", "ref_in")
    # fb_out ahead of fb: each fb_out edge then follows the fb edge a period before it
    swapped = path_wave({"v(ref_in)": [10e-9], "v(xfront.ref)": [10.3e-9],
                         "v(fb)": [16.45e-9, 36.45e-9], "v(fb_out)": [16.3e-9, 36.3e-9]})
    with pytest.raises(logic.measure.MeasureError):
        logic.path_figures(swapped, 1.8)
    missing = path_wave({"v(ref_in)": [10e-9], "v(fb)": [16.3e-9, 36.3e-9], "v(fb_out)": [16.45e-9, 36.45e-9]})
    with pytest.raises(logic.measure.MeasureError):
        logic.path_figures(missing, 1.8)
    flat = path_wave({"v(ref_in)": [10e-9], "v(xfront.ref)": [10.3e-9], "v(fb)": [], "v(fb_out)": []})
    with pytest.raises(logic.measure.MeasureError):
        logic.path_figures(flat, 1.8)
