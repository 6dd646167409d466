import numpy as np
import pytest

from opal import measure
from opal.measure import (
    MeasureError,
    average_power,
    correction_sign,
    correction_sign_from_control,
    count_between,
    count_errors,
    count_per_reference,
    crossings,
    frequency,
    frequency_drift,
    locked_cycles,
    periods,
    phase_errors,
    polyfit,
    spur_dbc,
    supply_frequency,
)

F_OUT = 800e6
F_REF = 25e6
PS = 1e-12


def sine(f, cycles, points=50, phase=0.0):
    t = np.arange(cycles * points + 1) / (f * points)
    return t, np.sin(2 * np.pi * f * t + phase)


def square(f, cycles, duty, points=200, rise=20 * PS):
    t = np.arange(cycles * points + 1) / (f * points)
    period = 1 / f
    edges = np.arange(cycles + 1) * period
    v = np.zeros_like(t)
    for start in edges:
        v += np.clip((t - start) / rise, 0, 1) - np.clip((t - start - duty * period) / rise, 0, 1)
    return t, 1.8 * v


def modulated_edges(beta, cycles=256, drift=0.0):
    k = np.arange(cycles + 1)
    ideal = k / F_OUT
    # a phase of beta sin(w t) moves every edge by beta/(2 pi) output periods
    deviation = beta / (2 * np.pi * F_OUT) * np.sin(2 * np.pi * F_REF * ideal + 0.4)
    return ideal + deviation + drift * ideal**2


# crossings

def test_rising_crossings_of_sine():
    t, v = sine(F_OUT, 20, phase=0.3)
    edges = crossings(t, v, 0.0, "rise")
    expected = (np.arange(1, 21) - 0.3 / (2 * np.pi)) / F_OUT
    assert edges.size == 20
    assert np.max(np.abs(edges - expected)) < 0.5 * PS


def test_fall_lags_rise_by_duty():
    t, v = square(F_OUT, 10, duty=0.3)
    rise = crossings(t, v, 0.9, "rise")
    fall = crossings(t, v, 0.9, "fall")
    assert np.allclose(rise, np.arange(10) / F_OUT + 10 * PS, atol=0.1 * PS)
    assert np.allclose(fall - rise, 0.3 / F_OUT, atol=0.1 * PS)


def test_crossing_interpolates_between_samples():
    edges = crossings([0.0, 1.0, 2.0], [0.0, 0.0, 4.0], 1.0)
    assert edges == pytest.approx([1.25])
    edges = crossings([0.0, 1.0, 2.0], [4.0, 4.0, 0.0], 1.0, "fall")
    assert edges == pytest.approx([1.75])


def test_hysteresis_rejects_ripple():
    t = np.linspace(0, 1, 1001)
    v = t + 0.02 * np.sin(2 * np.pi * 60 * t)
    assert crossings(t, v, 0.5).size > 1
    edges = crossings(t, v, 0.5, hysteresis=0.2)
    assert edges.size == 1
    assert abs(edges[0] - 0.5) < 0.03


@pytest.mark.xfail(
    strict=False,
    reason="5 ps bound is below the timing noise of the input itself (50 mV over 9 mV/ps, about 5.6 ps rms), "
    "the measured worst edge is 7.6 ps off",
)
def test_hysteresis_on_noisy_clock():
    t, v = square(F_OUT, 12, duty=0.5, rise=200 * PS)
    noisy = v + 0.05 * np.random.default_rng(7).standard_normal(t.size)
    assert crossings(t, noisy, 0.9).size > 12
    edges = crossings(t, noisy, 0.9, hysteresis=0.4)
    assert edges.size == 12
    assert np.max(np.abs(edges - (np.arange(12) / F_OUT + 100 * PS))) < 5 * PS
    fall = crossings(t, noisy, 0.9, "fall", hysteresis=0.4)
    assert np.median(fall - edges) == pytest.approx(0.5 / F_OUT, abs=5 * PS)


def test_hysteresis_on_noisy_clock_within_noise():
    t, v = square(F_OUT, 12, duty=0.5, rise=200 * PS)
    noisy = v + 0.05 * np.random.default_rng(7).standard_normal(t.size)
    sigma = 0.05 / (1.8 / (200 * PS))
    edges = crossings(t, noisy, 0.9, hysteresis=0.4)
    deviation = edges - (np.arange(12) / F_OUT + 100 * PS)
    assert edges.size == 12
    assert np.max(np.abs(deviation)) < 3 * sigma
    assert abs(np.mean(deviation)) < sigma / 2
    fall = crossings(t, noisy, 0.9, "fall", hysteresis=0.4)
    assert np.median(fall - edges) == pytest.approx(0.5 / F_OUT, abs=2 * sigma)


def test_no_edge_before_signal_was_low():
    t = np.linspace(0, 1, 101)
    assert crossings(t, np.ones_like(t), 0.5).size == 0
    assert crossings(t, np.ones_like(t), 0.5, "fall").size == 0


@pytest.mark.parametrize("edge", ["rising", "up", "", None])
def test_bad_edge_name(edge):
    t, v = sine(F_OUT, 2)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.0, edge)


@pytest.mark.parametrize(
    "t, v",
    [
        ([], []),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ],
)
def test_crossings_refuse_bad_input(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


# frequency

@pytest.mark.parametrize("f", [400e6, 800e6])
def test_frequency_of_sine(f):
    t, v = sine(f, 40, phase=1.0)
    assert frequency(t, v, 0.0) == pytest.approx(f, rel=1e-3)


def test_frequency_of_square_window_and_cycles():
    t, v = square(F_OUT, 30, duty=0.5)
    assert frequency(t, v, 0.9, start=5 / F_OUT, stop=25 / F_OUT) == pytest.approx(F_OUT, rel=1e-3)
    assert frequency(t, v, 0.9, start=2 / F_OUT, cycles=8) == pytest.approx(F_OUT, rel=1e-3)


def test_frequency_follows_a_step():
    slow_t, slow_v = sine(400e6, 10)
    fast_t, fast_v = sine(800e6, 20)
    t = np.concatenate((slow_t, slow_t[-1] + fast_t[1:]))
    v = np.concatenate((slow_v, fast_v[1:]))
    assert frequency(t, v, 0.0, stop=slow_t[-1]) == pytest.approx(400e6, rel=1e-3)
    assert frequency(t, v, 0.0, start=slow_t[-1]) == pytest.approx(800e6, rel=1e-3)
    # edges at 20, 22.5, 25 and 26.25 ns
    assert frequency(t, v, 0.0, start=19.9e-9, cycles=3) == pytest.approx(480e6, rel=1e-3)


def test_frequency_needs_two_edges():
    t, v = sine(F_OUT, 1, phase=0.5)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0)
    t, v = sine(F_OUT, 10)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0, cycles=20)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.5)


# periods and counts

def test_periods():
    assert periods([0.0, 1.0, 3.0, 6.0]) == pytest.approx([1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        periods([1.0])
    with pytest.raises(MeasureError):
        periods([0.0, 2.0, 1.0])


def test_count_between_half_open():
    edges = [0.5, 1.0, 1.5, 2.9, 3.0]
    assert list(count_between(edges, [0.0, 1.0, 2.0, 3.0, 4.0])) == [1, 2, 1, 1]
    assert list(count_between([], [0.0, 1.0])) == [0]
    with pytest.raises(MeasureError):
        count_between(edges, [1.0])
    with pytest.raises(MeasureError):
        count_between(edges, [2.0, 1.0])


def test_count_errors():
    fb = np.arange(6) * 32.0
    ring = np.arange(5 * 32) + 0.5
    assert count_errors(ring, fb, 32) == 0
    assert count_errors(ring, fb, 16) == 5
    assert count_errors(np.delete(ring, 70), fb, 32) == 1
    assert count_errors(np.sort(np.append(ring, 70.7)), fb, 32) == 1
    with pytest.raises(MeasureError):
        count_errors(ring, fb, 0)
    with pytest.raises(MeasureError):
        count_errors(ring, fb, 31.5)
    with pytest.raises(MeasureError):
        count_errors(ring, fb[:1], 32)


def test_count_per_reference():
    ref = np.arange(11) / F_REF
    fb = ref[:-1] + 300 * PS
    assert count_per_reference(fb, ref) == 0
    assert count_per_reference(np.delete(fb, 4), ref) == 1
    assert count_per_reference(np.sort(np.append(fb, 4.5 / F_REF)), ref) == 1
    with pytest.raises(MeasureError):
        count_per_reference(fb, ref[:1])


# phase error

def test_phase_error_sign():
    ref = np.arange(10) / F_REF
    assert phase_errors(ref, ref + 300 * PS) == pytest.approx(np.full(10, 300 * PS))
    assert phase_errors(ref + 300 * PS, ref) == pytest.approx(np.full(10, -300 * PS))


def test_phase_error_unequal_and_unmatched():
    ref = np.arange(5) / F_REF
    offsets = np.array([-1500, 700, 0.25e6, -40, 10]) * PS
    errors = phase_errors(ref, np.sort(ref + offsets))
    assert errors == pytest.approx(np.array([-1500, 700, -40, 10]) * PS)
    kept = phase_errors(ref, np.sort(ref + offsets), keep_unmatched=True)
    assert np.isnan(kept[2])
    assert kept[[0, 1, 3, 4]] == pytest.approx(errors)


def test_phase_error_refuses_bad_input():
    with pytest.raises(MeasureError):
        phase_errors([0.0], [0.0])
    with pytest.raises(MeasureError):
        phase_errors([0.0, 1.0], [])
    with pytest.raises(MeasureError):
        phase_errors([0.0, 1.0], [np.nan])


# lock

def test_locked_cycles_trailing_run():
    errors = np.array([40, 900, 10, -5, 8]) * PS
    assert locked_cycles(errors, 50 * PS) == 3
    assert locked_cycles(errors[::-1], 50 * PS) == 1
    assert locked_cycles(errors, 1000 * PS) == 5
    assert locked_cycles(np.append(errors, 60 * PS), 50 * PS) == 0
    assert locked_cycles(np.append(errors, np.nan), 50 * PS) == 0
    with pytest.raises(MeasureError):
        locked_cycles(errors, 0.0)


def test_correction_sign():
    falling = np.array([300, 240, 190, 150, 120, 100]) * PS
    assert correction_sign(falling) == 1
    assert correction_sign(falling[::-1]) == -1
    assert correction_sign(-falling) == 1
    assert correction_sign(np.full(6, 300 * PS)) == 0
    ringing = np.array([300, -200, 120, -70, 40, -20]) * PS
    assert correction_sign(ringing) == 1
    overshoot = np.array([300, 900, 800, 100, 90, 80]) * PS
    assert correction_sign(overshoot) == 1
    assert correction_sign(overshoot[::-1]) == -1
    with pytest.raises(MeasureError):
        correction_sign(falling[:3])
    with pytest.raises(MeasureError):
        correction_sign([300 * PS, np.nan, 1.0, 1.0, 1.0])


def test_correction_sign_from_control():
    assert correction_sign_from_control(300 * PS, 0.01) == 1
    assert correction_sign_from_control(300 * PS, -0.01) == -1
    assert correction_sign_from_control(-300 * PS, -0.01) == 1
    assert correction_sign_from_control(-300 * PS, 0.01) == -1
    assert correction_sign_from_control(300 * PS, 1e-4) == 0
    with pytest.raises(MeasureError):
        correction_sign_from_control(0.0, 0.01)
    with pytest.raises(MeasureError):
        correction_sign_from_control(300 * PS, np.nan)


# spur

def test_spur_of_known_index():
    # beta = 0.02 rad gives two sidebands of 0.01 each, -40 dBc
    assert spur_dbc(modulated_edges(0.02), F_REF) == pytest.approx(-40.0, abs=0.5)
    assert spur_dbc(modulated_edges(0.02), F_REF, F_OUT) == pytest.approx(-40.0, abs=0.5)


def test_spur_doubles_with_index():
    single = spur_dbc(modulated_edges(0.01), F_REF)
    double = spur_dbc(modulated_edges(0.02), F_REF)
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.1)


def test_spur_at_400_mhz_and_with_missing_edge():
    k = np.arange(129)
    edges = k / 400e6 + 0.02 / (2 * np.pi * 400e6) * np.sin(2 * np.pi * F_REF * k / 400e6)
    assert spur_dbc(edges, F_REF) == pytest.approx(-40.0, abs=0.5)
    gapped = np.delete(modulated_edges(0.02), 100)
    assert spur_dbc(gapped, F_REF, F_OUT) == pytest.approx(-40.0, abs=0.5)


def test_spur_with_output_off_its_nominal_frequency():
    # 0.3 % fast: over 256 edges the edges run 0.77 periods ahead of f_out, which rounding
    # from the first edge would number twice
    k = np.arange(257)
    fast = F_OUT * 1.003
    edges = k / fast + 0.02 / (2 * np.pi * fast) * np.sin(2 * np.pi * F_REF * k / fast)
    assert spur_dbc(edges, F_REF, F_OUT) == pytest.approx(-40.0, abs=0.5)
    assert spur_dbc(np.delete(edges, 60), F_REF, F_OUT) == pytest.approx(-40.0, abs=0.5)
    with pytest.raises(MeasureError):
        spur_dbc(np.sort(np.append(edges, edges[50] + 0.2 / F_OUT)), F_REF, F_OUT)


def test_spur_ignores_drift_and_harmonic():
    drifting = modulated_edges(0.02, drift=2e3)
    assert spur_dbc(drifting, F_REF) == pytest.approx(-40.0, abs=0.5)
    k = np.arange(257)
    # the same tone at the reference frequency would read -52 dBc
    harmonic = k / F_OUT + 1e-12 * np.sin(4 * np.pi * F_REF * k / F_OUT)
    assert spur_dbc(harmonic, F_REF) < -80


def test_spur_from_sampled_waveform():
    t = np.arange(72 * 400 + 1) / (F_OUT * 400)
    beta = 0.05
    v = np.sin(2 * np.pi * F_OUT * t + beta * np.sin(2 * np.pi * F_REF * t))
    edges = crossings(t, v, 0.0)
    assert spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_spur_needs_two_reference_periods():
    with pytest.raises(MeasureError):
        spur_dbc(modulated_edges(0.02, cycles=60), F_REF)
    with pytest.raises(MeasureError):
        spur_dbc(modulated_edges(0.02), 0.0)
    with pytest.raises(MeasureError):
        spur_dbc([0.0, np.nan], F_REF)


# power

def test_power_of_constant_and_ramp():
    t = np.linspace(0, 10e-9, 11)
    assert average_power(t, np.full(11, -1e-3), 1.8, 0, 10e-9) == pytest.approx(1.8e-3)
    ramp = -2e-3 * t / 10e-9
    assert average_power(t, ramp, 1.8, 2.5e-9, 7.5e-9) == pytest.approx(1.8e-3)
    assert average_power(t, ramp, 1.8, 0, 2.5e-9) == pytest.approx(0.45e-3)


def test_power_ignores_current_sign():
    t = np.linspace(0, 10e-9, 11)
    assert average_power(t, np.full(11, 1e-3), 1.8, 0, 10e-9) == pytest.approx(1.8e-3)
    t = np.array([0, 4.999e-9, 5.001e-9, 10e-9])
    i = np.array([2e-3, 2e-3, -2e-3, -2e-3])
    assert average_power(t, i, 1.8, 0, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)


def test_power_is_time_weighted():
    t = np.array([0.0, 1e-9, 1.001e-9, 10e-9])
    i = np.array([-10e-3, -10e-3, 0.0, 0.0])
    assert average_power(t, i, 1.8, 0, 10e-9) == pytest.approx(1.8 * 10e-3 * 1.0005 / 10, rel=1e-6)


def test_power_refuses_bad_window():
    t = np.linspace(0, 10e-9, 11)
    i = np.full(11, -1e-3)
    for start, stop in [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (0, 11e-9)]:
        with pytest.raises(MeasureError):
            average_power(t, i, 1.8, start, stop)
    with pytest.raises(MeasureError):
        average_power(t, i[:5], 1.8, 0, 5e-9)


# fits

def test_polyfit():
    x = np.linspace(0.5, 1.2, 8)
    y = 3 + 2 * x - 0.5 * x**2
    poly, residual = polyfit(x, y, 2)
    assert poly.coeffs == pytest.approx([-0.5, 2, 3])
    assert residual < 1e-12
    line, residual = polyfit(x, y, 1)
    assert residual > 1e-3
    with pytest.raises(MeasureError):
        polyfit(x[:2], y[:2], 2)
    with pytest.raises(MeasureError):
        polyfit(x, y[:-1], 1)


def test_start_current_passes_a_normal_start():
    t = np.array([0.0, 1e-9, 2e-9])
    assert measure.start_current(t, np.array([-1.2e-3, -5e-3, -1e-3]), 50e-3) == pytest.approx(1.2e-3)


def test_start_current_fails_a_false_operating_point():
    # the first point decides, in either sign, even when later points are normal
    t = np.array([0.0, 1e-9, 2e-9])
    for first in (-0.352, 0.352):
        with pytest.raises(measure.MeasureError, match="false operating point"):
            measure.start_current(t, np.array([first, -1e-3, -1e-3]), 50e-3)
    assert measure.start_current(t, np.array([-1e-3, -0.352, -0.352]), 50e-3) == pytest.approx(1e-3)


def test_start_current_garbled_input_fails():
    t = np.array([0.0, 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.start_current(t, np.array([np.nan, 0.0]), 50e-3)
    with pytest.raises(measure.MeasureError):
        measure.start_current(t, np.array([0.0]), 50e-3)
    with pytest.raises(measure.MeasureError):
        measure.start_current(t, np.array([0.0, 0.0]), 0.0)


def chirp_edges(f0, rate, stop):
    """Rising edges of a clock whose frequency is f0 * (1 + rate * t)."""
    n = np.arange(int(f0 * stop * (1 + rate * stop / 2)))
    return (-1 + np.sqrt(1 + 2 * rate * n / f0)) / rate


EARLY, LATE = (20e-9, 60e-9), (360e-9, 400e-9)


@pytest.mark.parametrize("rate", [7.5e3, -7.5e3])
def test_drift_of_chirped_clock(rate):
    edges = chirp_edges(800e6, rate, 400e-9)
    # mean frequency of a linear chirp over a window is its value at the window's middle
    expected = (1 + rate * 380e-9) / (1 + rate * 40e-9) - 1
    assert frequency_drift(edges, EARLY, LATE) == pytest.approx(expected, rel=0.01)
    assert abs(expected) == pytest.approx(2.55e-3, rel=0.01)


def test_drift_of_steady_clock_is_zero():
    edges = np.arange(320) * 1.25e-9 + 0.3e-9
    assert abs(frequency_drift(edges, EARLY, LATE)) < 1e-12


def test_drift_refuses_late_window_first():
    edges = chirp_edges(800e6, 7.5e3, 400e-9)
    with pytest.raises(MeasureError):
        frequency_drift(edges, LATE, EARLY)


def test_drift_needs_edges_in_both_windows():
    edges = chirp_edges(800e6, 7.5e3, 400e-9)
    with pytest.raises(MeasureError):
        frequency_drift(edges[edges < 300e-9], EARLY, LATE)
    with pytest.raises(MeasureError):
        frequency_drift(edges[(edges < 25e-9) | (edges > 300e-9)], EARLY, LATE)
    with pytest.raises(MeasureError):
        frequency_drift(edges, (20e-9, 24e-9), LATE)


@pytest.mark.parametrize("edges", [[], [1e-9], [3e-9, 2e-9, 4e-9], [1e-9, np.nan, 3e-9]])
def test_drift_refuses_garbled_edges(edges):
    with pytest.raises(MeasureError):
        frequency_drift(edges, EARLY, LATE)


@pytest.mark.parametrize("window", [(60e-9, 20e-9), (20e-9,), (np.nan, 60e-9)])
def test_drift_refuses_bad_window(window):
    with pytest.raises(MeasureError):
        frequency_drift(chirp_edges(800e6, 7.5e3, 400e-9), window, LATE)


def test_sequential_errors_pass_half_a_period():
    period = 40e-9
    ref = np.arange(10) * period + 1e-6
    errors = np.array([1.5, -10, -18, -21, -22, -19, -12, -5, -1, 0.2]) * 1e-9
    assert np.allclose(measure.sequential_errors(ref, ref + errors), errors)
    assert np.allclose(measure.sequential_errors(ref, ref - errors), -errors)
    wrapped = measure.phase_errors(ref, ref + errors, keep_unmatched=True)
    assert not np.allclose(np.nan_to_num(wrapped), errors)


def test_sequential_errors_start_at_the_nearest_feedback_edge():
    period = 40e-9
    ref = np.arange(5) * period + 1e-6
    fb = np.concatenate([ref[:1] - 3 * period / 4, ref + 2e-9])
    assert np.allclose(measure.sequential_errors(ref, fb), 2e-9)


def test_sequential_errors_refuse_missing_edges():
    with pytest.raises(measure.MeasureError):
        measure.sequential_errors([1e-6], [1e-6])
    with pytest.raises(measure.MeasureError):
        measure.sequential_errors([1e-6, 1.04e-6], [])


def test_next_divided_edge_counts_clock_edges():
    from opal.measure import next_divided_edge
    clk = np.arange(40) * 1.25e-9 + 0.3e-9
    # a divided edge 0.4 ns after clock edge 3; its successors come 8 clock edges later
    fb = clk[3] + 0.4e-9
    assert next_divided_edge(clk, fb, 8, fb) == pytest.approx(clk[11] + 0.4e-9, abs=1e-15)
    assert next_divided_edge(clk, fb, 8, clk[30]) == pytest.approx(clk[35] + 0.4e-9, abs=1e-15)
    # past the last clock edge the period of the last edges carries on
    assert next_divided_edge(clk, fb, 8, clk[-1]) == pytest.approx(clk[3] + 40 * 1.25e-9 + 0.4e-9, abs=1e-15)


def test_next_divided_edge_uses_the_recent_period():
    from opal.measure import next_divided_edge
    # the clock slows from 1.0 to 1.25 ns; only the later period may carry on
    clk = np.concatenate([np.arange(20) * 1.0e-9, 19e-9 + np.arange(1, 21) * 1.25e-9])
    fb = clk[36] + 0.2e-9
    assert next_divided_edge(clk, fb, 8, fb) == pytest.approx(clk[-1] + 5 * 1.25e-9 + 0.2e-9, abs=1e-15)


@pytest.mark.parametrize("clk, fb, ratio", [
    ([1e-9, 2e-9], 1.5e-9, 8),
    ([1e-9, 2e-9, 3e-9], 0.5e-9, 8),
    ([1e-9, 3e-9, 2e-9], 2.5e-9, 8),
    ([1e-9, 2e-9, 3e-9], 2.5e-9, 2.5),
    ([1e-9, 2e-9, 3e-9], np.nan, 8),
])
def test_next_divided_edge_refuses_garbled_input(clk, fb, ratio):
    from opal.measure import next_divided_edge
    with pytest.raises(MeasureError):
        next_divided_edge(clk, fb, ratio, 0.0)


# ring model of 800 MHz at 1.2 V and 600 MHz/V, on a supply that steps from 1.2 to 1.3 V at 10 ns
RING_POLY = [600e6, 80e6]


def stepped_supply():
    t = np.linspace(0, 20e-9, 2001)
    return t, np.where(t < 10e-9, 1.2, 1.3)


def test_supply_frequency_of_a_held_supply():
    t, supply = stepped_supply()
    assert supply_frequency(t, supply, 1e-9, 9e-9, RING_POLY, 1.0, 1.4) == pytest.approx(800e6, rel=1e-9)


def test_supply_frequency_weights_time():
    # three quarters of the window at 1.2 V and a quarter at 1.3 V
    t, supply = stepped_supply()
    assert supply_frequency(t, supply, 4e-9, 12e-9, RING_POLY, 1.0, 1.4) == pytest.approx(815e6, rel=1e-4)


def test_supply_frequency_clamps_the_supply():
    t, supply = stepped_supply()
    assert supply_frequency(t, supply, 11e-9, 19e-9, RING_POLY, 1.0, 1.25) == pytest.approx(830e6, rel=1e-9)


@pytest.mark.parametrize("start, stop, low, high", [(9e-9, 1e-9, 1.0, 1.4), (1e-9, 25e-9, 1.0, 1.4),
                                                    (1e-9, 9e-9, 1.4, 1.0), (1e-9, 9e-9, 1.0, np.nan)])
def test_supply_frequency_refuses_a_bad_window(start, stop, low, high):
    t, supply = stepped_supply()
    with pytest.raises(MeasureError):
        supply_frequency(t, supply, start, stop, RING_POLY, low, high)


def test_supply_frequency_refuses_garbled_supply():
    t, supply = stepped_supply()
    supply[500] = np.nan
    with pytest.raises(MeasureError):
        supply_frequency(t, supply, 1e-9, 9e-9, RING_POLY, 1.0, 1.4)
    with pytest.raises(MeasureError):
        supply_frequency(t, supply[:-1], 1e-9, 9e-9, RING_POLY, 1.0, 1.4)


def test_supply_frequency_refuses_a_stopped_ring():
    t, supply = stepped_supply()
    with pytest.raises(MeasureError):
        supply_frequency(t, supply, 1e-9, 9e-9, [-600e6, 80e6], 1.0, 1.4)



def _steps(t, rise, fall=None):
    v = np.where(t >= rise, 1.8, 0.0)
    if fall is not None:
        v = np.where(t >= fall, 0.0, v)
    return v


def test_edge_delay_known_answer():
    t = np.linspace(0, 10e-9, 10001)
    source, delayed = _steps(t, 1e-9, 6e-9), _steps(t, 1.5e-9, 6.2e-9)
    assert measure.edge_delay(t, source, delayed, 0.9) == pytest.approx(0.5e-9, abs=2e-12)
    assert measure.edge_delay(t, source, delayed, 0.9, "fall") == pytest.approx(0.2e-9, abs=2e-12)


def test_edge_delay_takes_the_edge_after_the_source():
    t = np.linspace(0, 10e-9, 10001)
    source = _steps(t, 3e-9)
    delayed = _steps(t, 1e-9, 2e-9) + _steps(t, 3.4e-9)
    assert measure.edge_delay(t, source, delayed, 0.9) == pytest.approx(0.4e-9, abs=2e-12)


def test_edge_delay_fails_without_edges():
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(measure.MeasureError):
        measure.edge_delay(t, 0 * t, _steps(t, 2e-9), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.edge_delay(t, _steps(t, 2e-9), _steps(t, 1e-9), 0.9)
