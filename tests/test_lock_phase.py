import tomllib
from pathlib import Path

import numpy as np
import pytest

from opal.measure import MeasureError, phase_trend, remaining_fraction, rising_root

PS = 1e-12
TREF = 40e-9
TAIL = 5


def row_limits():
    with open(Path(__file__).resolve().parents[1] / "signoff" / "pll.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["lock_phase_end"]["max"], rows["lock_phase_slope"]["max"] * PS


def passes(errors):
    most_remaining, steepest = row_limits()
    return (remaining_fraction(errors, TAIL) <= most_remaining
            and abs(phase_trend(errors, TAIL)[1]) <= steepest)


def loop_errors(crossover, offset=300 * PS, static=0.0, cycles=10, step=20 * PS):
    """Phase error at each reference edge of the linear loop with the first-cut filter."""
    rz, c1, c2 = 10e3, 111.5e-12, 8.6e-12
    s = 2j * np.pi * crossover
    impedance = (1 + s * rz * c1) / (s * (c1 + c2) * (1 + s * rz * c1 * c2 / (c1 + c2)))
    gain = abs(s / impedance)
    error, plate, control, errors = offset, 0.0, 0.0, []
    per_cycle = round(TREF / step)
    for k in range(cycles * per_cycle + 1):
        if k % per_cycle == 0:
            errors.append(error)
        through = (control - plate) / rz
        control += step * (error - static - through) / c2
        plate += step * through / c1
        error -= step * gain * control
    return np.array(errors)


# trend line

def test_trend_of_a_line_in_both_directions():
    k = np.arange(11)
    end, slope = phase_trend((300 - 25 * k) * PS, TAIL)
    assert end == pytest.approx(50 * PS)
    assert slope == pytest.approx(-25 * PS)
    end, slope = phase_trend((-300 + 25 * k) * PS, TAIL)
    assert end == pytest.approx(-50 * PS)
    assert slope == pytest.approx(25 * PS)


def test_trend_reads_the_tail_only():
    errors = np.array([300, 300, 300, 300, 300, 300, 100, 80, 60, 40, 20]) * PS
    end, slope = phase_trend(errors, TAIL)
    assert end == pytest.approx(20 * PS)
    assert slope == pytest.approx(-20 * PS)


def test_remaining_fraction_keeps_the_sign_out():
    k = np.arange(11)
    assert remaining_fraction((300 - 25 * k) * PS, TAIL) == pytest.approx(50 / 300)
    assert remaining_fraction((300 - 35 * k) * PS, TAIL) == pytest.approx(50 / 300)
    assert remaining_fraction((-300 + 25 * k) * PS, TAIL) == pytest.approx(50 / 300)


def test_trend_garbled_input_fails():
    errors = np.linspace(300, 50, 11) * PS
    with pytest.raises(MeasureError):
        phase_trend(np.where(np.arange(11) == 8, np.nan, errors), TAIL)
    with pytest.raises(MeasureError):
        phase_trend(errors[:4], TAIL)
    with pytest.raises(MeasureError):
        phase_trend(errors, 1)
    with pytest.raises(MeasureError):
        phase_trend(errors, 2.5)
    with pytest.raises(MeasureError):
        phase_trend([], TAIL)
    with pytest.raises(MeasureError):
        remaining_fraction(np.concatenate(([0.0], errors[1:])), TAIL)


# the rows' limits against the loop's physics

@pytest.mark.parametrize("crossover", [0.4e6, 0.65e6, 1.0e6])
def test_a_loop_correcting_300_ps_passes(crossover):
    assert passes(loop_errors(crossover))


@pytest.mark.parametrize("static", [-60 * PS, 60 * PS])
def test_a_loop_with_static_phase_error_passes(static):
    assert passes(loop_errors(0.65e6, static=static))


def test_the_model_loop_removes_most_of_the_offset():
    errors = loop_errors(0.65e6)
    assert errors[0] == pytest.approx(300 * PS)
    assert 0 < errors[-1] < 30 * PS
    assert np.all(np.diff(errors) < 0)


@pytest.mark.parametrize("drift", [0.0, 8 * PS, -8 * PS])
def test_a_loop_without_pump_fails(drift):
    # the ring holds its start frequency, here 0 or 0.02 % from N times the reference
    errors = 300 * PS - drift * np.arange(11)
    assert not passes(errors)


@pytest.mark.parametrize("start", [300 * PS, -600 * PS])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_loop_off_frequency_fails(start, sign):
    # 0.3 % off moves the feedback edge 120 ps a reference period, wherever it starts
    errors = start + sign * 0.003 * TREF * np.arange(11)
    assert not passes(errors)


# lock voltage of the fitted ring

def test_rising_root_known_answer():
    assert rising_root(np.poly1d([2.0, 1.0, 0.0]), 1.0, 0.0, 1.0) == pytest.approx(0.5)
    assert rising_root([-1e8, 900e6, 200e6], 800e6, 0.5, 1.2) == pytest.approx(
        (9 - np.sqrt(81 - 24)) / 2, rel=1e-9)


def test_rising_root_skips_a_falling_crossing():
    poly = np.poly1d([1.0, -2.0, 1.5])
    assert rising_root(poly, 1.0, 0.0, 2.0) == pytest.approx(1 + np.sqrt(0.5))
    with pytest.raises(MeasureError):
        rising_root(poly, 1.0, 0.0, 1.0)


def test_rising_root_garbled_input_fails():
    poly = np.poly1d([2.0, 1.0, 0.0])
    with pytest.raises(MeasureError):
        rising_root(poly, 10.0, 0.0, 1.0)
    with pytest.raises(MeasureError):
        rising_root(poly, np.nan, 0.0, 1.0)
    with pytest.raises(MeasureError):
        rising_root(poly, 1.0, 1.0, 0.0)
