import math

import numpy as np
import pytest

from opal import margin
from opal.measure import MeasureError

RZ, C1, C2 = 10e3, 111.5e-12, 8.6e-12


def filter_point(f, rz=RZ, c1=C1, c2=C2):
    s = 2j * math.pi * f
    plate = 1 / (1 + s * rz * c1)
    return s * c2 + s * c1 * plate, plate


@pytest.mark.parametrize("f", [1e4, 5e5, 2e7])
def test_filter_values_known_network(f):
    values = margin.filter_values(f, *filter_point(f))
    assert values["rz"] == pytest.approx(RZ, rel=1e-9)
    assert values["c1"] == pytest.approx(C1, rel=1e-9)
    assert values["c2"] == pytest.approx(C2, rel=1e-9)


def test_filter_values_follow_each_element():
    values = margin.filter_values(5e5, *filter_point(5e5, rz=2 * RZ, c2=2 * C2))
    assert values["rz"] == pytest.approx(2 * RZ, rel=1e-9)
    assert values["c1"] == pytest.approx(C1, rel=1e-9)
    assert values["c2"] == pytest.approx(2 * C2, rel=1e-9)


def test_filter_values_bad_input_fails():
    admittance, plate = filter_point(5e5)
    with pytest.raises(MeasureError):
        margin.filter_values(5e5, admittance, plate.conjugate())
    with pytest.raises(MeasureError):
        margin.filter_values(5e5, admittance, 0)
    with pytest.raises(MeasureError):
        margin.filter_values(float("nan"), admittance, plate)
    with pytest.raises(MeasureError):
        margin.filter_values(5e5, admittance, 1.0 + 0j)


F = np.logspace(4, 8, 41)


def test_single_pole_from_phase():
    response = -0.13 / (1 + 1j * F / 20e6)
    assert margin.single_pole(F, response, 1e6) == pytest.approx(20e6, rel=1e-3)
    assert margin.single_pole(F, response / (1 + 1j * F / 40e6), 1e6) == pytest.approx(
        1 / (1 / 20e6 + 1 / 40e6), rel=1e-2)


def test_single_pole_flat_response_is_no_pole():
    assert margin.single_pole(F, np.full(F.size, 0.2 + 0j), 1e6) == math.inf


def test_single_pole_bad_input_fails():
    response = 1 / (1 + 1j * F / 20e6)
    with pytest.raises(MeasureError):
        margin.single_pole(F[:-1], response, 1e6)
    with pytest.raises(MeasureError):
        margin.single_pole(F, response, 1e9)
    with pytest.raises(MeasureError):
        margin.single_pole(F[::-1], response[::-1], 1e6)
    garbled = response.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        margin.single_pole(F, garbled, 1e6)


CONTROLS = [1.2, 0.9667, 0.7333, 0.5]


def line(low, high):
    return margin.Curve(CONTROLS, [low + (high - low) * (v - 0.5) / 0.7 for v in CONTROLS])


def test_curve_control_and_gain():
    # 500 to 850 MHz over 0.50 to 1.20 V: 500 MHz/V, 600 MHz at 0.70 V
    curve = line(500e6, 850e6)
    assert curve.control_for(600e6) == pytest.approx(0.70, abs=1e-9)
    assert curve.gain(0.70) == pytest.approx(500e6, rel=1e-6)
    with pytest.raises(MeasureError):
        curve.control_for(900e6)


def test_curve_cubic_gain():
    # f = 1e8 + 1e9 v^3: gain 3e9 v^2, 1.2e9 Hz/V at 0.632 V
    curve = margin.Curve(CONTROLS, [1e8 + 1e9 * v ** 3 for v in CONTROLS])
    v = math.sqrt(0.4)
    assert curve.gain(v) == pytest.approx(1.2e9, rel=1e-6)
    assert curve.control_for(1e8 + 1e9 * v ** 3) == pytest.approx(v, abs=1e-9)


def test_curve_bad_input_fails():
    with pytest.raises(MeasureError):
        margin.Curve(CONTROLS, [500e6, 600e6, 700e6, 800e6])
    with pytest.raises(MeasureError):
        margin.Curve(CONTROLS, [800e6, float("nan"), 600e6, 500e6])
    with pytest.raises(MeasureError):
        margin.Curve(CONTROLS[:3], [800e6, 600e6])


def test_lock_points_by_band():
    curves = {0: line(500e6, 900e6), 1: line(300e6, 620e6)}
    points = margin.lock_points(curves, 25e6, range(16, 33, 2))
    bands = {}
    for point in points:
        bands.setdefault(point["n"], []).append(point["band"])
    assert bands[16] == [1]
    assert bands[24] == [0, 1]
    assert bands[32] == [0]
    n24 = [p for p in points if p["n"] == 24]
    assert n24[0]["kvco"] == pytest.approx(400e6 / 0.7, rel=1e-6)
    assert n24[1]["kvco"] == pytest.approx(320e6 / 0.7, rel=1e-6)
    assert n24[0]["vctrl"] == pytest.approx(0.5 + 0.7 * 100 / 400, abs=1e-9)


def test_lock_points_carry_mid_window_gain():
    # f = 1e8 + 1e9 v^3 locks 400 MHz at 0.669 V; gain there 1.343e9 Hz/V, at 0.85 V 2.1675e9 Hz/V
    curve = margin.Curve(CONTROLS, [1e8 + 1e9 * v ** 3 for v in CONTROLS])
    point = margin.lock_points({0: curve}, 25e6, [16])[0]
    v = 0.3 ** (1 / 3)
    assert point["vctrl"] == pytest.approx(v, abs=1e-9)
    assert point["kvco"] == pytest.approx(3e9 * v ** 2, rel=1e-6)
    assert point["mid_kvco"] == pytest.approx(2.1675e9, rel=1e-6)


def test_lock_points_missing_ratio_fails():
    with pytest.raises(MeasureError):
        margin.lock_points({0: line(500e6, 900e6)}, 25e6, [16])


def sweep(p_code, unit, ratio_down=1.0):
    v = np.linspace(0.45, 1.25, 17)
    return {"vctrl": v, "up": p_code * unit * (1 + 0.5 * v), "down": ratio_down * p_code * unit * (1 + 0.5 * v)}


def test_pump_interpolates_per_unit():
    pumps = {8: sweep(8, 1.5e-6), 16: sweep(16, 1.6e-6, ratio_down=1.1)}
    up, down = margin.pump_at(pumps, 12, 0.85)
    assert up == pytest.approx(12 * 1.55e-6 * 1.425, rel=1e-9)
    assert down == pytest.approx(12 * 1.5e-6 * 1.425 * 0.5 + 12 * 1.6e-6 * 1.1 * 1.425 * 0.5, rel=1e-9)
    assert margin.pump_at(pumps, 16, 0.85)[0] == pytest.approx(16 * 1.6e-6 * 1.425, rel=1e-9)


def test_pump_outside_sweep_fails():
    pumps = {8: sweep(8, 1.5e-6), 16: sweep(16, 1.5e-6)}
    with pytest.raises(MeasureError):
        margin.pump_at(pumps, 17, 0.85)
    with pytest.raises(MeasureError):
        margin.pump_at(pumps, 12, 1.3)
    garbled = sweep(8, 1.5e-6)
    garbled["down"][3] = np.nan
    with pytest.raises(MeasureError):
        margin.pump_at({8: garbled, 16: sweep(16, 1.5e-6)}, 8, 0.85)


def test_margin_of_hand_case():
    # the hand-worked loop of the loop equations' tests: N = 24, 16 uA, 400 MHz/V, 59.0627 deg
    unit = 16e-6 / 12 / 1.425
    pumps = {8: sweep(8, unit), 16: sweep(16, unit)}
    point = {"n": 24, "band": 3, "vctrl": 0.85, "frequency": 600e6, "kvco": 400e6}
    common = dict(fref=25e6, delay=0.0)
    row, = margin.margins([point], pumps, common, lambda v: math.inf,
                          lambda n: dict(rz=10e3, c1=160e-12, c2=160e-12 / 15))
    assert row["icp"] == pytest.approx(16e-6, rel=1e-9)
    assert row["crossover"] == pytest.approx(2.5e6 / (2 * math.pi), rel=1e-6)
    assert row["margin"] == pytest.approx(59.0627, abs=0.001)
    assert row["mismatch"] == pytest.approx(0.0, abs=1e-12)


def test_mismatch_sign():
    pumps = {8: sweep(8, 1.5e-6, ratio_down=0.9), 16: sweep(16, 1.5e-6, ratio_down=0.9)}
    point = {"n": 16, "band": 0, "vctrl": 0.85, "frequency": 400e6, "kvco": 500e6}
    common = dict(fref=25e6, delay=1e-9)
    row, = margin.margins([point], pumps, common, lambda v: 20e6, lambda n: dict(rz=RZ, c1=C1, c2=C2))
    assert row["mismatch"] == pytest.approx(0.1 / 0.95, rel=1e-9)


def test_each_ratio_takes_its_own_filter():
    # the same lock point at N = 16 and 32 with Rz halved at 32: the margin follows each ratio's Rz
    pumps = {8: sweep(8, 1.5e-6), 16: sweep(16, 1.5e-6)}
    points = [{"n": n, "band": 2, "vctrl": 0.85, "frequency": 600e6, "kvco": 500e6} for n in (16, 32)]
    filters = {16: dict(rz=RZ, c1=C1, c2=C2), 32: dict(rz=RZ / 2, c1=C1, c2=C2)}
    rows = margin.margins(points, pumps, dict(fref=25e6, delay=1e-9), lambda v: 20e6, filters.__getitem__)
    for row in rows:
        alone, = margin.margins([row], pumps, dict(fref=25e6, delay=1e-9), lambda v: 20e6,
                                lambda n: filters[row["n"]])
        assert row["margin"] == pytest.approx(alone["margin"], abs=1e-9)
        assert row["rz"] == filters[row["n"]]["rz"]
    assert rows[0]["margin"] != pytest.approx(rows[1]["margin"], abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    rows = [{"band": 2, "margin": 55.0}, {"band": 5, "margin": 51.5}, {"band": 7, "margin": 53.0}][::order]
    assert margin.worst(rows)["band"] == 5


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        margin.worst([])


def test_gain_errors_known_answer():
    measured = [{"n": 16, "band": 3, "kvco": 500e6}, {"n": 32, "band": 1, "kvco": 800e6}]
    filled = [{"n": 32, "band": 1, "kvco": 840e6}, {"n": 16, "band": 3, "kvco": 490e6},
              {"n": 16, "band": 4, "kvco": 1e9}]
    errors = {(e["n"], e["band"]): e["error"] for e in margin.gain_errors(measured, filled)}
    assert errors == {(16, 3): pytest.approx(-0.02), (32, 1): pytest.approx(0.05)}


def test_gain_errors_need_every_measured_point():
    with pytest.raises(MeasureError):
        margin.gain_errors([{"n": 16, "band": 3, "kvco": 500e6}], [{"n": 16, "band": 4, "kvco": 500e6}])
    with pytest.raises(MeasureError):
        margin.gain_errors([], [])
