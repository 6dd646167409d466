import numpy as np
import pytest

from opal.measure import MeasureError, band_steps, missing_bands

# a ring of 1 GHz on a fixed load of six units, each band adding one unit
F0 = 1e9
FIXED = 6.0


def bank(weights=None):
    weights = np.ones(15) if weights is None else np.asarray(weights, dtype=float)
    units = np.concatenate(([0.0], np.cumsum(weights)))
    return F0 * FIXED / (FIXED + units)


def with_unit(band, weight):
    weights = np.ones(15)
    weights[band - 1] = weight
    return bank(weights)


# nominal steps

def test_steps_of_an_even_bank_are_its_own():
    f = bank()
    steps = band_steps(f)
    assert steps.size == 15
    assert steps == pytest.approx(-np.diff(f), rel=1e-9)
    assert steps[0] == pytest.approx(F0 / 7, rel=1e-9)
    assert steps[-1] == pytest.approx(F0 * 6 / 20 - F0 * 6 / 21, rel=1e-9)


def test_steps_barely_move_with_one_lost_unit():
    steps = band_steps(with_unit(5, 0.0))
    assert steps == pytest.approx(-np.diff(bank()), rel=0.1)


# missing bands

def test_even_bank_has_no_missing_band():
    f = bank()
    missing, band, ratio = missing_bands(f, band_steps(f))
    assert missing == 0
    assert ratio == pytest.approx(1.0, abs=1e-9)


def test_known_count_of_missing_bands():
    # band 4 adds nothing, band 11 a third of a unit, band 7 most of one
    weights = np.ones(15)
    weights[[3, 10, 6]] = [0.0, 0.3, 0.7]
    f = bank(weights)
    missing, band, ratio = missing_bands(f, band_steps(f))
    assert missing == 2
    assert band == 4
    assert ratio == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("weight, missing", [(0.45, 1), (0.55, 0)])
def test_half_the_nominal_step_is_the_limit(weight, missing):
    f = with_unit(9, weight)
    found, band, ratio = missing_bands(f, -np.diff(bank()))
    assert found == missing
    assert band == 9
    # a part of a unit moves the frequency a little more than in proportion
    loaded = FIXED + 8
    assert ratio == pytest.approx(weight * (loaded + 1) / (loaded + weight), rel=1e-9)


def test_band_out_of_order_is_missing():
    f = bank()
    f[[8, 9]] = f[[9, 8]]
    missing, band, ratio = missing_bands(f, band_steps(f))
    assert missing == 1
    assert band == 9
    assert ratio < 0


@pytest.mark.parametrize("early, late, band", [(0.6, 0.8, 3), (0.8, 0.6, 12)])
def test_least_step_in_either_order(early, late, band):
    weights = np.ones(15)
    weights[[2, 11]] = [early, late]
    f = bank(weights)
    missing, found, ratio = missing_bands(f, -np.diff(bank()))
    assert missing == 0
    assert found == band
    assert 0.6 < ratio < 0.65


# garbled input

@pytest.mark.parametrize("f", [[], [1e9, 9e8], [1e9, np.nan, 8e8, 7e8], [1e9, 9e8, 0.0, 7e8],
                               [1e9, np.inf, 8e8], [[1e9, 9e8], [8e8, 7e8]]])
def test_steps_refuse_garbled_frequencies(f):
    with pytest.raises(MeasureError):
        band_steps(f)


def test_steps_refuse_bands_in_rising_order():
    with pytest.raises(MeasureError, match="period"):
        band_steps(bank()[::-1])


def test_missing_refuses_garbled_input():
    f, steps = bank(), -np.diff(bank())
    with pytest.raises(MeasureError):
        missing_bands(f, steps[:-1])
    with pytest.raises(MeasureError):
        missing_bands(f[:1], steps[:0])
    with pytest.raises(MeasureError):
        missing_bands(np.where(np.arange(16) == 3, np.nan, f), steps)
    with pytest.raises(MeasureError):
        missing_bands(-f, steps)
    with pytest.raises(MeasureError):
        missing_bands(f, np.where(np.arange(15) == 2, 0.0, steps))
