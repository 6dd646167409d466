import re

import numpy as np
import pytest

from opal.measure import MeasureError


@pytest.fixture
def stage(load_bench):
    return load_bench("stage")


def selected(levels):
    """Units switched in by the stage's select gates, sel_k = row_(k//4) & col_(k%4) | row_(k//4+1)."""
    rows = [levels["row%d" % r] for r in range(4)] + [0]
    columns = [levels["col%d" % c] for c in range(4)]
    return [k for k in range(16) if rows[k // 4] & columns[k % 4] | rows[k // 4 + 1]]


def write_wave(path, frequency=1e9, current=3e-3, length=10e-9, points=4001):
    t = np.linspace(0, length, points)
    swing = 0.65 * np.sin(2 * np.pi * frequency * t)
    columns = [t, 0.65 + swing, 0.65 - swing, np.full(points, 1.3), np.full(points, current)]
    with open(path, "w") as handle:
        handle.write(" time v(p4) v(n4) v(ring_supply) i(vsense)\n")
        for row in zip(*columns):
            handle.write(" ".join("%.9e" % x for x in row) + "\n")


# decode

@pytest.mark.parametrize("band, lines", [
    (0, {"row3": 0, "row2": 0, "row1": 0, "row0": 1, "col3": 0, "col2": 0, "col1": 0, "col0": 0}),
    (1, {"row3": 0, "row2": 0, "row1": 0, "row0": 1, "col3": 0, "col2": 0, "col1": 0, "col0": 1}),
    (3, {"row3": 0, "row2": 0, "row1": 0, "row0": 1, "col3": 0, "col2": 1, "col1": 1, "col0": 1}),
    (4, {"row3": 0, "row2": 0, "row1": 1, "row0": 1, "col3": 0, "col2": 0, "col1": 0, "col0": 0}),
    (6, {"row3": 0, "row2": 0, "row1": 1, "row0": 1, "col3": 0, "col2": 0, "col1": 1, "col0": 1}),
    (9, {"row3": 0, "row2": 1, "row1": 1, "row0": 1, "col3": 0, "col2": 0, "col1": 0, "col0": 1}),
    (12, {"row3": 1, "row2": 1, "row1": 1, "row0": 1, "col3": 0, "col2": 0, "col1": 0, "col0": 0}),
    (15, {"row3": 1, "row2": 1, "row1": 1, "row0": 1, "col3": 0, "col2": 1, "col1": 1, "col0": 1}),
])
def test_known_codes(stage, band, lines):
    assert stage.decode(band) == lines


def test_each_code_selects_its_own_count_of_units(stage):
    for band in stage.BANDS:
        assert selected(stage.decode(band)) == list(range(band))


@pytest.mark.parametrize("band", [-1, 16])
def test_codes_outside_the_bank_are_refused(stage, band):
    with pytest.raises(ValueError):
        stage.decode(band)


def test_each_run_sets_the_lines_of_its_code(stage):
    blocks = stage.control().split("\n\n")[1:]
    assert len(blocks) == len(stage.BANDS)
    for band, block in zip(stage.BANDS, blocks):
        levels = dict(re.findall(r"^alter v(\w+) dc=(\S+)", block, re.M))
        assert sorted(levels) == sorted(stage.LINES)
        assert {line: int(float(level) > 0) for line, level in levels.items()} == stage.decode(band)
        assert re.search(r"^wrdata b%02d\.txt " % band, block, re.M)


# wave files

def test_a_clean_wave_reads_its_frequency(stage, tmp_path):
    write_wave(tmp_path / "b03.txt", frequency=1e9, current=2.95e-3)
    f, current, supply = stage.read_band(3)
    assert f == pytest.approx(1e9, rel=1e-4)
    assert current == pytest.approx(2.95e-3)
    assert supply == pytest.approx(1.3)


def test_a_missing_wave_fails(stage):
    with pytest.raises(MeasureError):
        stage.read_band(3)


@pytest.mark.parametrize("text", [
    "",
    "time v(p4) v(n4) v(ring_supply) i(vsense)\n",
    "time v(p4) v(n4) v(ring_supply) i(vsense)\n0 0.1 0.2\n1e-9 0.3 0.4\n",
    "time v(p4) v(n4) v(ring_supply) i(vsense)\n0 0.1 0.2 1.3 3e-3\n1e-9 nan 0.4 1.3 3e-3\n",
    "0 0.1 0.2 1.3 3e-3\n1e-9 0.3 0.4 1.3 3e-3\n",
    "time v(p4) v(n4)\n0 0.1 0.2\n1e-9 0.3 0.4\n",
])
def test_a_garbled_wave_fails(stage, tmp_path, text):
    (tmp_path / "b03.txt").write_text(text)
    with pytest.raises(MeasureError):
        stage.read_band(3)


def test_a_truncated_run_fails(stage, tmp_path):
    write_wave(tmp_path / "b03.txt", length=4e-9)
    with pytest.raises(MeasureError, match="ring cycles"):
        stage.read_band(3)


def test_a_ring_current_off_its_value_fails(stage, tmp_path):
    write_wave(tmp_path / "b03.txt", current=2.7e-3)
    with pytest.raises(MeasureError, match="ring current"):
        stage.read_band(3)
