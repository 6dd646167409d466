import importlib.util
import os
import re

import numpy as np
import pytest

from opal.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def tuning(tmp_path, monkeypatch):
    for key, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(key, value)
    spec = importlib.util.spec_from_file_location("tuning_bench", os.path.join(ROOT, "benches", "tuning.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written(text):
    return re.findall(r"^wrdata (\S+)\.txt", text, re.M)


# deck split

def test_every_point_is_run_once(tuning):
    names = [name for text, _, _ in tuning.decks("kit.spice") for name in written(text)]
    points = [tuning.name(b, v) for b in tuning.BANDS for v in tuning.WINDOW]
    assert sorted(n for n in names if n.startswith("b")) == sorted(points)
    assert names.count("drift") == 1 and names.count("plates") == 1


def test_drift_run_follows_its_own_point(tuning):
    text, title, wave = tuning.decks("kit.spice")[0]
    assert wave == "drift.txt"
    assert written(text) == ["b00_v085", "drift"]
    assert re.search(r"^tran \$drift_step 4e-07 0 \$drift_step$", text, re.M)
    assert "alter vctrl dc=0.85" in text


def test_chains_hold_one_level_and_their_steps(tuning):
    for text, title, _ in tuning.decks("kit.spice")[1:]:
        levels = set(re.findall(r"^alter vctrl dc=(\S+)", text, re.M))
        assert len(levels) == 1
        steps = re.findall(r"^let step = estimate / (\d+)$", text, re.M)
        assert steps and set(steps) == {str(tuning.STEPS)}


def test_chain_estimates_follow_the_band_before(tuning):
    lines = tuning.level_control(0.50, list(tuning.BANDS))
    estimates = [line for line in lines if line.startswith("let estimate")]
    assert estimates[0] == "let estimate = %g" % (tuning.FIRST_PERIOD * tuning.FIRST_STEP_RATIO[0.50])
    assert estimates[1] == "let estimate = $period * %g" % tuning.FIRST_GROWTH
    assert all(line == "let estimate = $period * $growth" for line in estimates[2:])


# plate range

def write_wave(path, t, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for row in zip(t, *columns.values()):
            handle.write(" ".join("%.9e" % x for x in row) + "\n")


def test_plate_range_reads_the_tail(tuning, tmp_path):
    t = np.linspace(0, 100e-9, 2001)
    early = t < 50e-9
    top = np.where(early, 1.5, 0.9) * np.sin(2 * np.pi * 1e9 * t) ** 2
    bottom = np.where(early, -0.6, -0.2) * np.cos(2 * np.pi * 1e9 * t) ** 2
    write_wave(tmp_path / "plates.txt", t, {"clk": 0 * t, tuning.PLATES[0]: top, tuning.PLATES[1]: bottom})
    low, high = tuning.plate_range("plates.txt")
    assert low == pytest.approx(-0.2, abs=0.01)
    assert high == pytest.approx(0.9, abs=0.01)


def test_plate_range_refuses_a_short_run(tuning, tmp_path):
    t = np.linspace(0, 50e-9, 2001)
    write_wave(tmp_path / "plates.txt", t, {"clk": 0 * t, tuning.PLATES[0]: 0 * t, tuning.PLATES[1]: 0 * t})
    with pytest.raises(MeasureError):
        tuning.plate_range("plates.txt")


def test_point_refuses_too_few_cycles(tuning, tmp_path):
    t = np.linspace(0, 10e-9, 4001)
    clk = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 1e9 * t))
    write_wave(tmp_path / "b03_v085.txt", t, {"v(clk)": clk, "i(vsense)": 0 * t + 1e-4,
                                             "i(vunit)": 0 * t + 1e-6, "v(ring_supply)": 0 * t + 1.3})
    with pytest.raises(MeasureError):
        tuning.point(3, 0.85)


def test_point_measures_a_known_clock(tuning, tmp_path):
    t = np.linspace(0, 20e-9, 20001)
    clk = 0.9 - 0.9 * np.cos(2 * np.pi * 1e9 * t)
    write_wave(tmp_path / "b03_v085.txt", t, {"v(clk)": clk, "i(vsense)": 0 * t + 1e-4,
                                             "i(vunit)": 0 * t + 1e-6, "v(ring_supply)": 0 * t + 1.3})
    result = tuning.point(3, 0.85)
    assert result["f"] == pytest.approx(1e9, rel=1e-4)
    assert result["current"] == pytest.approx(1e-4, rel=1e-3)
