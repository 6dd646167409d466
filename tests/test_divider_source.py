import math
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8


def clock(period, edge):
    """The bench's clock expression as a function of time, with the pulse source held at 0."""
    text = open(os.path.join(ROOT, "benches", "divider.cir")).read()
    match = re.search(r"(?m)^bsrc src 0 v=(.+)$", text)
    assert match, "no clock source in the divider bench"
    expression = match.group(1).replace("{vdd}", repr(VDD)).replace("v(rate)", repr(1e-9 / period))
    expression = expression.replace("v(pulsed)", "0").replace("v(smooth)", "1")
    expression = expression.replace("v(edge_share)", repr(edge / period)).replace("floor", "math.floor")
    return lambda time: eval(expression, {"math": math, "min": min, "max": max, "time": time})


def pulse(time, period, edge):
    """pulse(0 vdd 0 edge edge period/2-edge period)"""
    phase = time % period
    if phase < edge:
        return VDD * phase / edge
    if phase < period / 2:
        return VDD
    if phase < period / 2 + edge:
        return VDD * (1 - (phase - period / 2) / edge)
    return 0.0


@pytest.mark.parametrize("mhz", [250, 800, 1600, 3500])
def test_clock_is_the_pulse(mhz):
    period = round(1e-6 / mhz, 15)
    edge = round(min(0.15 * period, 100e-12), 15)
    source = clock(period, edge)
    for cycle in (0, 1, 37):
        for share in (0, 0.1, 0.25, 0.5, 0.75, 0.9, 0.99):
            for offset in (0, edge / 4, edge / 2, edge, period / 4):
                time = cycle * period + share * edge + offset
                assert source(time) == pytest.approx(pulse(time, period, edge), abs=1e-6)


def test_clock_rises_first_and_halfway_after_half_its_edge():
    period, edge = 1.25e-9, 100e-12
    source = clock(period, edge)
    assert source(0) == pytest.approx(0, abs=1e-9)
    assert source(edge / 2) == pytest.approx(VDD / 2)
    assert source(period / 4) == pytest.approx(VDD)
    assert source(period / 2 + edge / 2) == pytest.approx(VDD / 2)
    assert source(3 * period / 4) == pytest.approx(0, abs=1e-9)
