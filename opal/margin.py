import math

import numpy as np

from . import loop
from .measure import MeasureError


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("%s missing or not finite" % name)
    return values


def filter_values(f, admittance, plate_ratio):
    """Rz, C1 and C2 of the filter from one AC point.

    admittance is the current into vctrl per volt there, plate_ratio the plate's voltage per volt
    at vctrl. The plate follows vctrl through Rz C1, and vctrl carries C2 and the Rz branch:
    Y / s = C2 + C1 vp / v and v / vp - 1 = s Rz C1.
    """
    f = float(_finite("frequency", f))
    admittance = complex(_finite("admittance", admittance))
    plate_ratio = complex(_finite("plate ratio", plate_ratio))
    if f <= 0 or plate_ratio == 0:
        raise MeasureError("filter point at %g Hz with plate ratio %s" % (f, plate_ratio))
    s = 2j * math.pi * f
    scaled = admittance / s
    if plate_ratio.imag == 0:
        raise MeasureError("plate ratio has no phase at %g Hz" % f)
    c1 = scaled.imag / plate_ratio.imag
    c2 = scaled.real - c1 * plate_ratio.real
    tau = (1 / plate_ratio - 1) / s
    if not (c1 > 0 and c2 > 0 and tau.real > 0):
        raise MeasureError("filter values not positive: C1 %g, C2 %g, Rz C1 %g" % (c1, c2, tau.real))
    if abs(tau.imag) > 0.01 * tau.real:
        raise MeasureError("plate does not follow a single Rz C1 at %g Hz" % f)
    return {"rz": tau.real / c1, "c1": c1, "c2": c2}


def single_pole(f, response, at):
    """Pole of a one-pole response with the same phase at the frequency at.

    The response is taken relative to its first point, which must lie well below the pole.
    Returns inf where the response has no phase lag there.
    """
    f = _finite("frequency", f)
    response = _finite("response", response)
    if f.size != response.size or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("response needs rising frequencies, one value each")
    if not f[0] <= at <= f[-1]:
        raise MeasureError("%g Hz outside the response's %g to %g Hz" % (at, f[0], f[-1]))
    if response[0] == 0:
        raise MeasureError("response is zero at %g Hz" % f[0])
    lag = -np.unwrap(np.angle(response / response[0]))
    lag_at = float(np.interp(math.log(at), np.log(f), lag))
    if lag_at <= 0:
        return math.inf
    if lag_at >= math.pi / 2:
        raise MeasureError("response lags %.0f deg at %g Hz, more than one pole" % (math.degrees(lag_at), at))

    # the first point lags a little too; add its share back
    pole = at / math.tan(lag_at)
    for _ in range(20):
        pole = at / math.tan(min(lag_at + math.atan(f[0] / pole), 0.499 * math.pi))
    return pole


class Curve:
    """Frequency against control voltage in one band, the cubic through its points."""

    def __init__(self, vctrl, frequency):
        vctrl = _finite("control voltages", vctrl)
        frequency = _finite("frequencies", frequency)
        if vctrl.size < 2 or vctrl.size != frequency.size:
            raise MeasureError("a band needs two or more points, one frequency each")
        order = np.argsort(vctrl)
        self.vctrl, self.frequency = vctrl[order], frequency[order]
        if np.any(np.diff(self.frequency) <= 0):
            raise MeasureError("frequency does not rise with the control voltage")
        degree = min(3, self.vctrl.size - 1)
        self.coefficients = np.polynomial.polynomial.polyfit(self.vctrl, self.frequency, degree)
        if np.any(self.gain(np.linspace(self.low, self.high, 50)) <= 0):
            raise MeasureError("the fitted frequency falls inside the window")

    @property
    def low(self):
        return float(self.vctrl[0])

    @property
    def high(self):
        return float(self.vctrl[-1])

    def __call__(self, v):
        return np.polynomial.polynomial.polyval(v, self.coefficients)

    def gain(self, v):
        return np.polynomial.polynomial.polyval(v, np.polynomial.polynomial.polyder(self.coefficients))

    def locks(self, target):
        return self.frequency[0] <= target <= self.frequency[-1]

    def control_for(self, target):
        if not self.locks(target):
            raise MeasureError("%g Hz outside %g to %g Hz" % (target, self.frequency[0], self.frequency[-1]))
        low, high = self.low, self.high
        for _ in range(100):
            middle = 0.5 * (low + high)
            if self(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def lock_points(curves, fref, ratios):
    """Every (ratio, band) pair whose band reaches ratio times fref inside its window.

    Each point carries the band's gain at the lock point and at the middle of its window.
    """
    points = []
    for n in ratios:
        target = n * fref
        for band, curve in sorted(curves.items()):
            if curve.locks(target):
                v = curve.control_for(target)
                points.append({"n": n, "band": band, "vctrl": v, "frequency": target,
                               "kvco": float(curve.gain(v)),
                               "mid_kvco": float(curve.gain(0.5 * (curve.low + curve.high)))})
        if not any(point["n"] == n for point in points):
            raise MeasureError("no band locks N = %d (%g MHz)" % (n, target / 1e6))
    return points


def pump_at(pumps, p_code, v):
    """Up and down current at setting P and control voltage v, from DC sweeps at some settings.

    Between two swept settings the current per unit of P is interpolated, because the pump is
    P copies of one unit.
    """
    codes = sorted(pumps)
    if not codes or not codes[0] <= p_code <= codes[-1]:
        raise MeasureError("P = %d outside the swept settings %s" % (p_code, codes))
    below = max(c for c in codes if c <= p_code)
    above = min(c for c in codes if c >= p_code)

    def per_unit(code):
        sweep = pumps[code]
        grid = _finite("pump sweep control", sweep["vctrl"])
        if not grid[0] <= v <= grid[-1]:
            raise MeasureError("%.3f V outside the pump sweep" % v)
        return np.array([np.interp(v, grid, _finite(key + " current", sweep[key])) for key in ("up", "down")]) / code

    share = 0.0 if above == below else (p_code - below) / (above - below)
    up, down = p_code * ((1 - share) * per_unit(below) + share * per_unit(above))
    if not (up > 0 and down > 0):
        raise MeasureError("pump current not positive at P = %d, %.3f V" % (p_code, v))
    return float(up), float(down)


def margins(points, pumps, common, pole, filters):
    """Phase margin at each lock point.

    pumps maps P to its DC sweep, common holds fref and delay, pole(v) gives the V/I pole at a
    control voltage and filters(n) the filter's rz, c1 and c2 at ratio n. The pump current is the
    mean of up and down.
    """
    rows = []
    for point in points:
        up, down = pump_at(pumps, point["n"] // 2, point["vctrl"])
        values = filters(point["n"])
        parameters = dict(n=point["n"], fref=common["fref"], icp=0.5 * (up + down), kvco=point["kvco"],
                          rz=values["rz"], c1=values["c1"], c2=values["c2"], delay=common["delay"],
                          vi_pole=pole(point["vctrl"]))
        rows.append(dict(point, icp=parameters["icp"], mismatch=(up - down) / parameters["icp"], rz=values["rz"],
                         vi_pole=parameters["vi_pole"], crossover=loop.crossover(parameters),
                         margin=loop.phase_margin(parameters)))
    return rows


def worst(rows, key="margin"):
    if not rows:
        raise MeasureError("no lock point to judge")
    return min(rows, key=lambda row: row[key])


def gain_errors(measured, filled):
    """Relative error of each filled-in ring gain against the measured one, at the same (n, band).

    Both are lock points of lock_points; every pair of measured must be in filled.
    """
    filled = {(point["n"], point["band"]): point for point in filled}
    if not measured:
        raise MeasureError("no lock point to compare")
    errors = []
    for point in measured:
        key = (point["n"], point["band"])
        if key not in filled:
            raise MeasureError("N = %d in band %d has no filled-in lock point" % key)
        if not point["kvco"] > 0:
            raise MeasureError("gain at N = %d, band %d not positive" % key)
        errors.append(dict(n=key[0], band=key[1], error=filled[key]["kvco"] / point["kvco"] - 1))
    return errors
