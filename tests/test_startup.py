import numpy as np
import pytest

from opal import startup
from opal.measure import MeasureError, running_mean, settled_value, settling_time
from opal.waves import read_wrdata

US = 1e-6


def exponential(tau, final=0.85, begin=0.0, stop=4 * US, points=4001):
    t = np.linspace(0, stop, points)
    v = np.where(t < begin, 0.0, final * (1 - np.exp(-(t - begin) / tau)))
    return t, v


def test_exponential_settles_at_the_known_time():
    # 0.85 V with a 200 ns time constant is within 10 mV after 200 ns * ln(85)
    t, v = exponential(0.2 * US, begin=0.1 * US)
    final = settled_value(t, v, 0.5 * US, 5e-3)
    assert final == pytest.approx(0.85, abs=1e-6)
    time = settling_time(t, v, final, 10e-3, 0.1 * US, 0.5 * US)
    assert time == pytest.approx(0.2 * US * np.log(85), rel=0.01)


def test_time_doubles_with_the_time_constant():
    t, v = exponential(0.1 * US)
    short = settling_time(t, v, 0.85, 10e-3, 0.0, 0.5 * US)
    t, v = exponential(0.2 * US)
    long = settling_time(t, v, 0.85, 10e-3, 0.0, 0.5 * US)
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_falling_signal_settles_as_a_rising_one():
    t, v = exponential(0.2 * US)
    rising = settling_time(t, v, 0.85, 10e-3, 0.0, 0.5 * US)
    falling = settling_time(t, 1.7 - v, 0.85, 10e-3, 0.0, 0.5 * US)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_time_is_counted_from_start():
    t, v = exponential(0.2 * US, begin=0.3 * US)
    from_zero = settling_time(t, v, 0.85, 10e-3, 0.0, 0.5 * US)
    from_release = settling_time(t, v, 0.85, 10e-3, 0.3 * US, 0.5 * US)
    assert from_zero - from_release == pytest.approx(0.3 * US, rel=1e-3)


def test_signal_inside_from_the_start_settles_at_once():
    t = np.linspace(0, 2 * US, 201)
    assert settling_time(t, np.full_like(t, 0.851), 0.85, 10e-3, 0.0, 0.5 * US) == 0.0


def test_slow_signal_never_settles():
    # a 5 us time constant is still moving at the end of a 4 us wave
    t, v = exponential(5 * US)
    with pytest.raises(MeasureError, match="still moving"):
        settled_value(t, v, 0.5 * US, 5e-3)


def test_signal_outside_at_the_end_fails():
    t, v = exponential(0.2 * US)
    with pytest.raises(MeasureError, match="at the end"):
        settling_time(t, v, 0.9, 10e-3, 0.0, 0.5 * US)


def test_late_jump_fails_the_hold():
    t, v = exponential(0.05 * US)
    v[t > 3.8 * US] += 0.05
    v[t > 3.9 * US] -= 0.05
    with pytest.raises(MeasureError, match="needed"):
        settling_time(t, v, 0.85, 10e-3, 0.0, 0.5 * US)


def test_oscillation_never_settles():
    t = np.linspace(0, 4 * US, 4001)
    v = 0.85 + 0.05 * np.sin(2 * np.pi * t / (0.3 * US))
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.85, 10e-3, 0.0, 0.5 * US)


def test_running_mean_removes_ripple():
    t = np.linspace(0, 1 * US, 10001)
    v = 100e-6 + 50e-6 * np.sin(2 * np.pi * t / 2e-9)
    ends, means = running_mean(t, v, 20e-9)
    assert ends[0] == pytest.approx(20e-9, abs=1e-10)
    assert np.max(np.abs(means - 100e-6)) < 0.5e-6


@pytest.mark.parametrize("bad", [
    lambda t, v: settling_time(t, v, 0.85, 0.0, 0.0, 0.5 * US),
    lambda t, v: settling_time(t, v, np.nan, 10e-3, 0.0, 0.5 * US),
    lambda t, v: settling_time(t, v, 0.85, 10e-3, 5 * US, 0.5 * US),
    lambda t, v: settling_time(t[:1], v[:1], 0.85, 10e-3, 0.0, 0.5 * US),
    lambda t, v: settling_time(t, np.where(t > US, np.nan, v), 0.85, 10e-3, 0.0, 0.5 * US),
    lambda t, v: settling_time(t[::-1], v, 0.85, 10e-3, 0.0, 0.5 * US),
    lambda t, v: settled_value(t, v, 10 * US, 5e-3),
    lambda t, v: running_mean(t, v, 0.0),
])
def test_garbled_input_fails(bad):
    t, v = exponential(0.2 * US)
    with pytest.raises(MeasureError):
        bad(t, v)


def start_waves(tau_vmid, tau_unit, vmid=0.85, points=4001):
    t = np.linspace(0, startup.RELEASE + startup.LENGTH, points)
    after = np.clip(t - startup.RELEASE - startup.EDGE / 2, 0, None)
    waves = {"time": t}
    levels = {"front": -3e-9, "pd": 1.8, "preset": 1.8, "nbias": 0.0, "ring_supply": 0.0, "plate": 0.0}
    for name, value in levels.items():
        waves[startup.PROBES[name]] = np.full_like(t, value)
    waves[startup.PROBES["vmid"]] = vmid * (1 - np.exp(-after / tau_vmid))
    waves[startup.PROBES["vctrl"]] = vmid * (1 - np.exp(-after / tau_vmid))
    waves[startup.UNIT] = 0.9e-6 + 0.45e-6 * (1 - np.exp(-after / tau_unit))
    return waves


def test_start_figures_have_the_known_answer():
    # vmid to 10 mV of 0.85 V after tau ln(85); the unit current's 0.45 uA step to 2 % of 1.35 uA
    # after tau ln(0.45 / 0.027)
    waves = start_waves(0.2 * US, 0.25 * US)
    figures = startup.analyse_start(waves, 1.8)
    assert figures["vmid_us"] == pytest.approx(0.2 * np.log(85), rel=0.01)
    assert figures["unit_us"] == pytest.approx(0.25 * np.log(0.45 / 0.027), rel=0.01)
    assert figures["vmid_v"] == pytest.approx(0.85, abs=5e-4)
    assert figures["unit_ua"] == pytest.approx(1.35, rel=1e-3)
    assert figures["power_down_ua"] == pytest.approx(0.003)


def test_vmid_and_unit_are_not_swapped():
    slow_vmid = startup.analyse_start(start_waves(0.3 * US, 0.1 * US), 1.8)
    slow_unit = startup.analyse_start(start_waves(0.1 * US, 0.3 * US), 1.8)
    assert slow_vmid["vmid_us"] > slow_vmid["unit_us"]
    assert slow_unit["unit_us"] > slow_unit["vmid_us"]


def test_slow_start_gets_the_whole_run():
    # a 2 us time constant has not settled by the end of a 2 us run
    figures = startup.analyse_start(start_waves(2 * US, 0.1 * US), 1.8)
    assert figures["vmid_us"] == pytest.approx(startup.LENGTH * 1e6, rel=0.01)


def test_bias_stuck_at_zero_current_fails():
    # a dead bias leaves vmid flat near ground, which settles but at the wrong level
    figures = startup.analyse_start(start_waves(0.1 * US, 0.1 * US, vmid=0.02), 1.8)
    assert figures["vmid_us"] == pytest.approx(startup.LENGTH * 1e6, rel=0.01)


def test_power_down_check_refuses_a_false_operating_point():
    waves = start_waves(0.2 * US, 0.2 * US)
    assert startup.power_down_state(waves, 1.8) == pytest.approx(3e-9)

    waves[startup.PROBES["nbias"]][0] = 0.84
    with pytest.raises(MeasureError, match="nbias"):
        startup.power_down_state(waves, 1.8)

    waves[startup.PROBES["nbias"]][0] = 0.0
    waves[startup.PROBES["front"]][0] = -0.35
    with pytest.raises(MeasureError, match="false operating point"):
        startup.power_down_state(waves, 1.8)


def test_missing_probe_fails():
    waves = start_waves(0.2 * US, 0.2 * US)
    del waves[startup.UNIT]
    with pytest.raises(KeyError):
        startup.analyse_start(waves, 1.8)


def test_garbled_wave_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata("tests/cases/wrdata_garbled.txt")


def ring_waves(mhz, current=-670e-6):
    t = np.linspace(0, startup.RING_LENGTH, 4001)
    clk = np.zeros_like(t) if mhz == 0 else 0.9 + 0.9 * np.sin(2 * np.pi * mhz * 1e6 * t)
    ripple = current * (1 + 0.3 * np.sin(2 * np.pi * 2 * mhz * 1e6 * t))
    return {"time": t, "v(clk)": clk, "i(vsense)": ripple, "i(vfront)": np.full_like(t, -60e-6),
            "i(vosc)": np.full_like(t, -700e-6), startup.UNIT: np.full_like(t, current / 500)}


def test_ring_run_has_the_known_answer():
    ring = startup.analyse_ring(ring_waves(450), 1.8)
    assert ring["frequency"] == pytest.approx(450e6, rel=0.01)
    assert ring["current"] == pytest.approx(670e-6, rel=0.01)
    assert ring["current"] / ring["unit"] == pytest.approx(500, rel=1e-3)


def test_stopped_ring_reads_zero():
    assert startup.analyse_ring(ring_waves(0), 1.8)["frequency"] == 0.0


def test_ring_instance_follows_the_ports():
    nets = {name: name.upper() for name in ("vdd", "vss", "ring_supply", "vmid", "clk")}
    text = ".subckt ring vdd vss ring_supply vmid clk\n.ends\n"
    assert startup._ring_instance(text, nets) == "xring VDD VSS RING_SUPPLY VMID CLK ring"
    with pytest.raises(Exception, match="extra"):
        startup._ring_instance(".subckt ring vdd extra\n", nets)
