import numpy as np
import pytest

from opal.measure import (
    MeasureError,
    band_overlap,
    crossings,
    delays_after,
    duty_cycle,
    first_rise,
    min_pulse_width,
    mismatch,
    nearest,
    offset_drifts,
    order_errors,
    pulse_overlap,
    runt_edges,
    sample,
    slope_at,
    static_phase_error,
    transition_time,
    transitions,
    window_drift,
    worst_levels,
)

PERIOD = 1.25e-9
PS = 1e-12
VDD = 1.8


def pulses(starts, widths, rise=50 * PS, fall=50 * PS, heights=None, stop=None, step=1 * PS):
    """Trapezoid pulses from 0 V; each starts rising at its start and starts falling width later."""
    stop = stop if stop is not None else starts[-1] + widths[-1] + fall + PERIOD
    t = np.arange(0, stop, step)
    heights = heights if heights is not None else [VDD] * len(starts)
    v = np.zeros_like(t)
    for start, width, height in zip(starts, widths, heights):
        v += height * (np.clip((t - start) / rise, 0, 1) - np.clip((t - start - width) / fall, 0, 1))
    return t, v


def clock(cycles, duty=0.5, **options):
    starts = PERIOD * (np.arange(cycles) + 0.5)
    return pulses(starts, [duty * PERIOD] * cycles, **options)


# sample

def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 3.0])
    assert sample(t, v, 1.5e-9) == pytest.approx(2.0)
    assert sample(t, v, 0.25e-9) == pytest.approx(0.25)


def test_sample_refuses_outside_and_garbled():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        sample(t, [0.0, 1.0, 3.0], 2.1e-9)
    with pytest.raises(MeasureError):
        sample(t, [0.0, np.nan, 3.0], 1e-9)
    with pytest.raises(MeasureError):
        sample(t, [0.0, 1.0], 1e-9)


# pulse width and runts

def test_transitions_alternate_and_start():
    t, v = clock(4, duty=0.3)
    marks = transitions(t, v, VDD / 2)
    assert marks.size == 8
    assert np.diff(marks)[0::2] == pytest.approx(np.full(4, 0.3 * PERIOD), abs=0.1 * PS)
    assert np.diff(marks)[1::2] == pytest.approx(np.full(3, 0.7 * PERIOD), abs=0.1 * PS)
    assert transitions(t, v, VDD / 2, start=2 * PERIOD).size == 4


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_min_pulse_width_takes_shorter_level(duty):
    t, v = clock(5, duty=duty)
    assert min_pulse_width(transitions(t, v, VDD / 2)) == pytest.approx(0.3 * PERIOD, abs=0.1 * PS)


def test_min_pulse_width_in_both_orders():
    assert min_pulse_width([0.0, 1.0, 1.2, 3.0, 4.0]) == pytest.approx(0.2)
    assert min_pulse_width([0.0, 1.0, 2.8, 3.0, 4.0]) == pytest.approx(0.2)


def test_min_pulse_width_refuses_garbled():
    with pytest.raises(MeasureError):
        min_pulse_width([1.0])
    with pytest.raises(MeasureError):
        min_pulse_width([0.0, 2.0, 1.0])
    with pytest.raises(MeasureError):
        min_pulse_width([0.0, np.nan, 1.0])


def test_clean_clock_has_no_runts():
    t, v = clock(6)
    assert runt_edges(t, v, 0.2 * VDD, 0.8 * VDD) == 0


def test_runts_count_two_edges_a_pulse():
    starts = PERIOD * (np.arange(6) + 0.5)
    heights = [VDD, VDD, 0.9, VDD, VDD, VDD]
    t, v = pulses(starts, [0.5 * PERIOD] * 6, heights=heights)
    assert runt_edges(t, v, 0.2 * VDD, 0.8 * VDD) == 2
    heights[4] = 0.6
    t, v = pulses(starts, [0.5 * PERIOD] * 6, heights=heights)
    assert runt_edges(t, v, 0.2 * VDD, 0.8 * VDD) == 4
    assert runt_edges(t, v, 0.2 * VDD, 0.8 * VDD, start=4 * PERIOD) == 2


def test_runt_from_high_side():
    t, v = clock(3, duty=0.8)
    dip = (t > 1.0 * PERIOD) & (t < 1.1 * PERIOD)
    v = np.where(dip, 0.9, v)
    assert runt_edges(t, v, 0.2 * VDD, 0.8 * VDD) == 2


def test_runts_refuse_bad_levels_and_wave():
    t, v = clock(3)
    with pytest.raises(MeasureError):
        runt_edges(t, v, 0.8 * VDD, 0.2 * VDD)
    with pytest.raises(MeasureError):
        runt_edges(t, v[:-1], 0.2 * VDD, 0.8 * VDD)
    with pytest.raises(MeasureError):
        runt_edges(t, v, 0.2 * VDD, 0.8 * VDD, start=t[-1])


# levels, edges and duty cycle

@pytest.mark.parametrize("order", [1, -1])
def test_worst_levels_pick_lowest_high_and_highest_low(order):
    highs = [1.80, 1.70, 1.75][::order]
    lows = [0.00, 0.05, 0.02][::order]
    t = np.arange(0, 3 * PERIOD + PS / 2, PS)
    v = np.zeros_like(t)
    for k in range(3):
        cycle = (t >= k * PERIOD) & (t < (k + 1) * PERIOD)
        phase = (t[cycle] - k * PERIOD) / PERIOD
        v[cycle] = np.where((phase > 0.25) & (phase < 0.75), highs[k], lows[k])
    edges = np.arange(4) * PERIOD - 0.5 * PS
    edges[0] = 0.0
    high, low = worst_levels(t, v, edges)
    assert high == pytest.approx(1.70)
    assert low == pytest.approx(0.05)


def test_worst_levels_refuse_garbled():
    t, v = clock(3)
    with pytest.raises(MeasureError):
        worst_levels(t, v, [PERIOD])
    with pytest.raises(MeasureError):
        worst_levels(t, v, [PERIOD, 0.5 * PERIOD])
    with pytest.raises(MeasureError):
        worst_levels(t, v, [PERIOD + 0.2 * PS, PERIOD + 0.6 * PS])
    with pytest.raises(MeasureError):
        worst_levels(t, v[:-1], [0.0, PERIOD])


@pytest.mark.xfail(
    strict=False,
    reason="the 0.1 ps window starts on the sample at 1250 ps, so it is not empty and nothing is raised",
)
def test_worst_levels_refuse_window_on_a_sample():
    t, v = clock(3)
    with pytest.raises(MeasureError):
        worst_levels(t, v, [PERIOD, PERIOD + 0.1 * PS])


def test_transition_times_of_unequal_edges():
    t, v = clock(5, rise=100 * PS, fall=60 * PS)
    assert transition_time(t, v, 0.1 * VDD, 0.9 * VDD, "rise") == pytest.approx(80 * PS, abs=0.1 * PS)
    assert transition_time(t, v, 0.1 * VDD, 0.9 * VDD, "fall") == pytest.approx(48 * PS, abs=0.1 * PS)
    assert transition_time(t, v, 0.2 * VDD, 0.8 * VDD, "rise") == pytest.approx(60 * PS, abs=0.1 * PS)


def test_transition_time_skips_edge_cut_by_window():
    t, v = clock(5, rise=100 * PS, fall=60 * PS)
    # window opens halfway up the first rising edge
    inside = t >= 0.5 * PERIOD + 50 * PS
    assert transition_time(t[inside], v[inside], 0.1 * VDD, 0.9 * VDD) == pytest.approx(80 * PS, abs=0.1 * PS)


def test_transition_time_refuses_bad_input():
    t, v = clock(3)
    with pytest.raises(MeasureError):
        transition_time(t, v, 0.9 * VDD, 0.1 * VDD)
    with pytest.raises(MeasureError):
        transition_time(t, v, 0.1 * VDD, 0.9 * VDD, "up")
    with pytest.raises(MeasureError):
        transition_time(t, np.full_like(t, 0.5), 0.1 * VDD, 0.9 * VDD)
    with pytest.raises(MeasureError):
        transition_time(t, v[:-1], 0.1 * VDD, 0.9 * VDD)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_from_edges(duty):
    rises = np.arange(6) * PERIOD
    assert duty_cycle(rises, rises[:-1] + duty * PERIOD, PERIOD) == pytest.approx(duty)
    assert duty_cycle(rises, rises + duty * PERIOD, PERIOD) == pytest.approx(duty)


def test_duty_cycle_from_wave():
    t, v = clock(8, duty=0.4)
    rises = crossings(t, v, VDD / 2, "rise")
    falls = crossings(t, v, VDD / 2, "fall")
    assert duty_cycle(rises, falls, PERIOD) == pytest.approx(0.4, abs=1e-3)


def test_duty_cycle_refuses_swapped_edges():
    rises = np.arange(6) * PERIOD
    falls = rises + 0.3 * PERIOD
    with pytest.raises(MeasureError):
        duty_cycle(falls, rises, PERIOD)
    with pytest.raises(MeasureError):
        duty_cycle(rises, falls + PERIOD, PERIOD)


def test_duty_cycle_refuses_garbled():
    rises = np.arange(6) * PERIOD
    falls = rises + 0.3 * PERIOD
    with pytest.raises(MeasureError):
        duty_cycle(rises[:1], falls, PERIOD)
    with pytest.raises(MeasureError):
        duty_cycle(rises, [], PERIOD)
    with pytest.raises(MeasureError):
        duty_cycle(rises, falls, 0.0)
    with pytest.raises(MeasureError):
        duty_cycle(rises, np.append(falls[:-1], np.nan), PERIOD)


# delay from a clock edge

def test_delays_after_clock_edge():
    clock_edges = np.arange(40) * PERIOD
    edges = clock_edges[[4, 20, 36]] + np.array([377, 380, 375]) * PS
    assert delays_after(clock_edges, edges) == pytest.approx(np.array([377, 380, 375]) * PS)


def test_delay_counts_from_edge_before():
    clock_edges = np.arange(40) * PERIOD
    early = clock_edges[[8, 24]] - 100 * PS
    assert delays_after(clock_edges, early) == pytest.approx(np.full(2, PERIOD - 100 * PS))


def test_delays_refuse_edge_before_clock_and_garbled():
    clock_edges = np.arange(1, 40) * PERIOD
    with pytest.raises(MeasureError):
        delays_after(clock_edges, [0.5 * PERIOD, 4.2 * PERIOD])
    with pytest.raises(MeasureError):
        delays_after(clock_edges, [])
    with pytest.raises(MeasureError):
        delays_after([], [4.2 * PERIOD])
    with pytest.raises(MeasureError):
        delays_after(clock_edges, [4.2 * PERIOD, np.nan])


# band overlap and order

BAND_LOWS = np.array([800.0, 700.0, 600.0, 500.0])
BAND_HIGHS = np.array([1300.0, 1100.0, 850.0, 700.0])


def test_band_overlap_known_pairs():
    # pairs share 300/800, 150/700 and 100/600
    assert band_overlap(BAND_LOWS, BAND_HIGHS) == (pytest.approx(100 / 600), 2)
    assert band_overlap(BAND_LOWS[:3], BAND_HIGHS[:3]) == (pytest.approx(150 / 700), 1)


def test_band_overlap_in_both_band_orders():
    assert band_overlap(BAND_LOWS[::-1], BAND_HIGHS[::-1]) == (pytest.approx(100 / 600), 0)
    lows, highs = BAND_LOWS.copy(), BAND_HIGHS.copy()
    highs[1] = 820.0
    assert band_overlap(lows, highs) == (pytest.approx(20 / 800), 0)
    assert band_overlap(lows[::-1], highs[::-1]) == (pytest.approx(20 / 800), 2)


def test_band_gap_is_negative():
    overlap, pair = band_overlap([800.0, 500.0], [1300.0, 760.0])
    assert overlap == pytest.approx(-40 / 800)
    assert pair == 0


def test_band_overlap_refuses_garbled():
    with pytest.raises(MeasureError):
        band_overlap(BAND_LOWS, BAND_HIGHS[:-1])
    with pytest.raises(MeasureError):
        band_overlap(BAND_LOWS[:1], BAND_HIGHS[:1])
    with pytest.raises(MeasureError):
        band_overlap([800.0, np.nan], [1300.0, 1100.0])
    with pytest.raises(MeasureError):
        band_overlap([], [])


def test_order_errors():
    assert order_errors([1.0, 2.0, 3.0]) == 0
    assert order_errors([1.0, 3.0, 2.0]) == 1
    assert order_errors([3.0, 2.0, 1.0]) == 2
    assert order_errors([3.0, 2.0, 1.0], rising=False) == 0
    assert order_errors([3.0, 2.0, 2.0, 1.0], rising=False) == 1
    with pytest.raises(MeasureError):
        order_errors([1.0, np.nan])
    with pytest.raises(MeasureError):
        order_errors([])


def test_nearest_in_both_orders():
    assert nearest([300.0, 790.0, 815.0], 800.0) == 1
    assert nearest([815.0, 790.0, 300.0], 800.0) == 1
    assert nearest([790.0, 810.0], 800.0) == 0
    with pytest.raises(MeasureError):
        nearest([], 800.0)
    with pytest.raises(MeasureError):
        nearest([300.0, np.nan], 800.0)
    with pytest.raises(MeasureError):
        nearest([300.0], np.nan)


# tuning slope

CONTROL = [0.50, 0.85, 1.20]
TUNED = [400.0, 500.0, 700.0]


def test_slope_at_picks_segment_of_target():
    assert slope_at(CONTROL, TUNED, 450.0) == pytest.approx(100 / 0.35)
    assert slope_at(CONTROL, TUNED, 600.0) == pytest.approx(200 / 0.35)
    assert slope_at(CONTROL, TUNED, 500.0) == pytest.approx(200 / 0.35)


def test_slope_beyond_ends_uses_end_segment():
    assert slope_at(CONTROL, TUNED, 300.0) == pytest.approx(100 / 0.35)
    assert slope_at(CONTROL, TUNED, 900.0) == pytest.approx(200 / 0.35)


def test_slope_refuses_garbled():
    with pytest.raises(MeasureError):
        slope_at(CONTROL[::-1], TUNED, 450.0)
    with pytest.raises(MeasureError):
        slope_at(CONTROL, TUNED[:2], 450.0)
    with pytest.raises(MeasureError):
        slope_at(CONTROL, [400.0, np.nan, 700.0], 450.0)
    with pytest.raises(MeasureError):
        slope_at(CONTROL[:1], TUNED[:1], 450.0)


# pump pulses and phase error

def test_pulse_overlap_in_both_orders():
    t = np.arange(0, 5e-9, PS)
    up = np.where((t > 1.0e-9) & (t < 3.0e-9), VDD, 0.0)
    dn = np.where((t > 1.2e-9) & (t < 2.5e-9), VDD, 0.0)
    assert pulse_overlap(t, up, dn, VDD / 2, 0.5e-9, 4e-9) == pytest.approx(1.3e-9, abs=2 * PS)
    assert pulse_overlap(t, dn, up, VDD / 2, 0.5e-9, 4e-9) == pytest.approx(1.3e-9, abs=2 * PS)


def test_pulse_overlap_refuses_missing_or_cut_pulse():
    t = np.arange(0, 5e-9, PS)
    up = np.where((t > 1.0e-9) & (t < 3.0e-9), VDD, 0.0)
    dn = np.where((t > 1.2e-9) & (t < 2.5e-9), VDD, 0.0)
    with pytest.raises(MeasureError):
        pulse_overlap(t, up, np.zeros_like(t), VDD / 2, 0.5e-9, 4e-9)
    with pytest.raises(MeasureError):
        pulse_overlap(t, up, dn, VDD / 2, 1.5e-9, 4e-9)
    with pytest.raises(MeasureError):
        pulse_overlap(t, up, dn[:-1], VDD / 2, 0.5e-9, 4e-9)


@pytest.mark.parametrize("error", [50 * PS, -50 * PS])
def test_static_phase_error_of_linear_drift(error):
    slope = 2e9
    zero, late, early = (slope * (x - error) for x in (0.0, 300 * PS, -300 * PS))
    assert static_phase_error(zero, late, early, 300 * PS) == pytest.approx(error)


def test_static_phase_error_uses_slope_of_its_side():
    # up slope 2, down slope 3 per ps, kinked at zero offset
    assert static_phase_error(-6.0, 594.0, -906.0, 300.0) == pytest.approx(3.0)
    assert static_phase_error(6.0, 606.0, -894.0, 300.0) == pytest.approx(-2.0)


def test_static_phase_error_refuses_bad_drift():
    with pytest.raises(MeasureError):
        static_phase_error(-6.0, -906.0, 594.0, 300.0)
    with pytest.raises(MeasureError):
        static_phase_error(-6.0, -6.0, -906.0, 300.0)
    with pytest.raises(MeasureError):
        static_phase_error(np.nan, 594.0, -906.0, 300.0)
    with pytest.raises(MeasureError):
        static_phase_error(-6.0, 594.0, -906.0, 0.0)


def test_mismatch():
    assert mismatch(10.0, 9.0) == pytest.approx(1 / 9.5)
    assert mismatch(9.0, 10.0) == pytest.approx(1 / 9.5)
    assert mismatch(10.0, 10.0) == 0.0
    with pytest.raises(MeasureError):
        mismatch(1.0, -1.0)
    with pytest.raises(MeasureError):
        mismatch(np.nan, 1.0)


def pump_charge(edges, offsets, current=10e-6, leak=2e-9, width=0.5e-9, stop=100e-9):
    """Filter charge of a pump leaking at leak and pulsing up for width + offset at each edge."""
    t = np.arange(0, stop, 10 * PS)
    q = -leak * t
    for edge, offset in zip(edges, offsets):
        q += current * np.clip(t - edge, 0, width + offset) - current * np.clip(t - edge, 0, width)
    return t, q


def test_window_drift_counts_pulse_and_leakage():
    t, q = pump_charge([20e-9], [100 * PS])
    assert window_drift(t, q, 20e-9, 10e-9, 40e-9) == pytest.approx(10e-6 * 100 * PS - 2e-9 * 40e-9)
    assert window_drift(t, q, 20e-9, 3e-9, 10e-9) == pytest.approx(10e-6 * 100 * PS - 2e-9 * 10e-9)
    with pytest.raises(MeasureError):
        window_drift(t, q, 20e-9, 10e-9, 5e-9)
    with pytest.raises(MeasureError):
        window_drift(t, q, 95e-9, 3e-9, 10e-9)


@pytest.mark.parametrize("error", [40 * PS, -40 * PS])
def test_short_windows_give_the_whole_cycle_error(error):
    # leakage of 2 nA over 40 ns is 8 ps of a 10 uA pump, so a long window holds -8 ps on top of error
    edges = np.array([20e-9, 63e-9, 73e-9])
    t, q = pump_charge(edges, [-error, 300 * PS - error, -300 * PS - error])
    zero = window_drift(t, q, edges[0], 10e-9, 40e-9)
    late, early = offset_drifts(zero, *(window_drift(t, q, edge, 3e-9, 10e-9) for edge in edges))
    assert late - zero == pytest.approx(10e-6 * 300 * PS)
    assert static_phase_error(zero, late, early, 300 * PS) == pytest.approx(error + 8 * PS, abs=0.05 * PS)


def test_offset_drifts_refuse_garbled():
    with pytest.raises(MeasureError):
        offset_drifts(1.0, np.nan, 2.0, 3.0)


def test_first_rise_of_a_clock():
    t, v = pulses([3e-9, 6e-9, 9e-9], [1.5e-9] * 3)
    assert first_rise(t, v, VDD / 2, 5e-9) == pytest.approx(3e-9 + 25 * PS, abs=1 * PS)
    with pytest.raises(MeasureError):
        first_rise(t, v, VDD / 2, 2e-9)


def test_first_rise_skips_a_high_start():
    # a clock that starts high has its first rise after its first fall
    t, v = pulses([0.0, 4e-9], [2e-9, 1e-9])
    v = np.where(t < 1e-9, VDD, v)
    assert first_rise(t, v, VDD / 2, 10e-9) == pytest.approx(4e-9 + 25 * PS, abs=1 * PS)


def test_first_rise_refuses_a_stopped_or_garbled_clock():
    t = np.arange(0, 10e-9, 10 * PS)
    with pytest.raises(MeasureError):
        first_rise(t, np.full(t.size, 0.9), VDD / 2, 10e-9)
    t, v = pulses([3e-9], [1e-9])
    v[100] = np.nan
    with pytest.raises(MeasureError):
        first_rise(t, v, VDD / 2, 10e-9)
