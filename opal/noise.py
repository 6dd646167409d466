import math
import re

import numpy as np

from opal import loop
from opal.measure import MeasureError

BOLTZMANN = 1.380649e-23


class NoiseError(MeasureError):
    pass


def _array(name, values, ndim=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != ndim or values.size == 0:
        raise NoiseError("%s must be a non-empty %d-d array" % (name, ndim))
    if not np.all(np.isfinite(values)):
        raise NoiseError("%s holds NaN or inf" % name)
    return values


def _density(name, values, ndim=1):
    values = _array(name, values, ndim)
    if np.any(values < 0):
        raise NoiseError("%s holds a negative noise density" % name)
    return values


def integrate(f, s, low, high):
    """Integral of a one-sided density s(f) from low to high.

    Between two points the density is taken as a power law, so a 1/f^2 density integrates
    exactly on any grid.
    """
    f = _array("f", f)
    s = _density("s", s)
    if f.size != s.size or f.size < 2:
        raise NoiseError("f and s must have the same length, at least 2")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("f must be positive and strictly increasing")
    if not 0 < low < high or low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9):
        raise NoiseError("band %g to %g Hz is not inside the data, %g to %g Hz" % (low, high, f[0], f[-1]))

    inside = (f > low) & (f < high)
    points = np.concatenate(([low], f[inside], [high]))
    values = np.exp(np.interp(np.log(points), np.log(f), np.log(np.maximum(s, 1e-300))))
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(f, s_phase, carrier, low, high):
    """Rms jitter (s) of a one-sided phase noise density (rad^2/Hz) over low to high."""
    if not carrier > 0:
        raise NoiseError("carrier frequency must be positive")
    return math.sqrt(integrate(f, s_phase, low, high)) / (2 * math.pi * carrier)


def _fit_window(times, counts, families, after, kick=None):
    """Least squares t = T n + a_family + step * after.

    Given a first fit and the kick time, a curvature term about the kick takes up a slow drift of
    the period, which would otherwise reach the step through the settling gap.
    """
    names = sorted(set(families.tolist()))
    column = {name: k for k, name in enumerate(names)}
    extra = 3 if kick is not None else 2
    matrix = np.zeros((times.size, len(names) + extra))
    for row, family in enumerate(families):
        matrix[row, 1 + column[family]] = 1
    matrix[:, len(names) + 1] = after
    if kick is None:
        matrix[:, 0] = counts
    else:
        # counts on one time axis, so the drift bends every family alike
        period, offsets, time = kick
        cycles = counts + np.array([(offsets[family] - time) / period for family in families])
        matrix[:, 0] = cycles
        matrix[:, -1] = 0.5 * cycles ** 2
    solution, _, rank, _ = np.linalg.lstsq(matrix, times - times[0], rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("kick window does not fix the period, offsets and step")
    offsets = {name: solution[1 + column[name]] + times[0] for name in names}
    residual = float(np.sqrt(np.mean((matrix @ solution - (times - times[0])) ** 2)))
    return solution[0], offsets, solution[len(names) + 1], residual


def kick_response(edges, families, kicks, start, settle, span=None, guard=0.0, reference=0, least=6):
    """Phase (cycles), edge shift (s) and fit residual (s) of every kick, and the period.

    The phase is read on the reference family. edges are crossing times, families the crossing each
    belongs to (one family a node and a direction), kicks the kick times. Edges closer than settle after a kick are left out, so the
    amplitude disturbance has died away, and so are edges further than span from the kick, which
    keeps a slow frequency drift out of the step. span defaults to the median kick spacing. Edges
    within guard before a kick are left out of both windows that end there, since the kick's own
    rise reaches them.
    """
    edges = _array("edges", edges)
    families = np.asarray(families)
    kicks = _array("kicks", kicks)
    if families.shape != edges.shape:
        raise NoiseError("edges and families differ in length")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must be strictly increasing")
    if not settle > 0:
        raise NoiseError("settle must be positive")
    if reference not in set(families.tolist()):
        raise NoiseError("no edge of the reference family %r" % (reference,))

    # every family counts its own cycles, so its offset takes up any skew between families
    order = np.argsort(edges, kind="stable")
    edges, families = edges[order], families[order]
    counts = np.zeros(edges.size)
    for family in set(families.tolist()):
        mask = families == family
        counts[mask] = np.arange(np.count_nonzero(mask))

    if span is None:
        span = float(np.median(np.diff(kicks))) if kicks.size > 1 else np.inf
    bounds = np.concatenate(([start], kicks, [np.inf]))
    phases, steps, periods, residuals = [], [], [], []
    for k, kick in enumerate(kicks):
        before = (edges > max(bounds[k] + (settle if k else 0), kick - span)) & (edges < kick - guard)
        after = (edges > kick + settle) & (edges < min(bounds[k + 2] - guard, kick + settle + span))
        if np.count_nonzero(before) < least or np.count_nonzero(after) < least:
            raise NoiseError("kick %d at %.4g s has %d settled edges before and %d after, %d needed"
                             % (k, kick, np.count_nonzero(before), np.count_nonzero(after), least))
        use = before | after
        if reference not in set(families[before].tolist()):
            raise NoiseError("kick %d: no reference edge before it" % k)
        window = (edges[use], counts[use], families[use], after[use].astype(float))
        period, offsets, _, _ = _fit_window(*window)
        phase = ((kick - offsets[reference]) / period) % 1.0
        period, _, step, residual = _fit_window(*window, kick=(period, offsets, kick))
        if not period > 0:
            raise NoiseError("kick %d: no positive period" % k)
        phases.append(phase)
        steps.append(step)
        periods.append(period)
        residuals.append(residual)
    return np.array(phases), np.array(steps), float(np.median(periods)), np.array(residuals)


def isf(steps, charges, period):
    """Phase advance per injected charge (rad/C); a kick that moves the edges earlier advances."""
    steps = _array("steps", steps)
    charges = _array("charges", charges)
    if steps.shape != charges.shape:
        raise NoiseError("steps and charges differ in length")
    if np.any(charges == 0) or not period > 0:
        raise NoiseError("charges must be non-zero and the period positive")
    return -2 * math.pi * steps / period / charges


def periodic(x, values, grid):
    """Linear interpolation over one cycle, wrapping at 1."""
    x = _array("phases", x) % 1.0
    values = _array("values", values)
    if x.size != values.size:
        raise NoiseError("phases and values differ in length")
    if x.size < 2:
        raise NoiseError("at least 2 phases are needed")
    return np.interp(np.asarray(grid) % 1.0, x, values, period=1.0)


def ring_phase_noise(f, isf_phase, isf_values, bias_phase, white, flicker, nodes, points=512):
    """One-sided phase noise density (rad^2/Hz) of a free-running ring.

    isf_values is the phase per charge (rad/C) of one node at isf_phase. white[d, j] (A^2/Hz) and
    flicker[d, j, m] (A^2/Hz at f[m]) are the noise currents of device d into that node at
    bias_phase[j]. Every one of the nodes is taken to be a time-shifted copy. White noise goes
    through the ISF's rms value, flicker through its dc value, each with the noise's own
    modulation over the cycle.
    """
    f = _array("f", f)
    white = _density("white", white, 2)
    flicker = _density("flicker", flicker, 3)
    bias_phase = _array("bias phases", bias_phase)
    if white.shape[1] != bias_phase.size or flicker.shape[:2] != white.shape or flicker.shape[2] != f.size:
        raise NoiseError("noise arrays do not match the bias phases and frequencies")
    if not nodes >= 1:
        raise NoiseError("nodes must be at least 1")

    grid = (np.arange(points) + 0.5) / points
    gamma = periodic(isf_phase, isf_values, grid)
    white_total = sum(periodic(bias_phase, row, grid) for row in white)
    s_white = nodes * np.mean(gamma ** 2 * white_total)

    s_flicker = np.zeros(f.size)
    for device in flicker:
        for m in range(f.size):
            upconverted = np.mean(gamma * np.sqrt(np.maximum(periodic(bias_phase, device[:, m], grid), 0)))
            s_flicker[m] += nodes * upconverted ** 2
    w = 2 * np.pi * f
    return (s_white + s_flicker) / w ** 2, s_white / w ** 2, s_flicker / w ** 2


def output_noise(f, p, ring, pump, vi, vi_gain, temperature, vmid, vmid_gain):
    """Output phase noise (rad^2/Hz, one-sided) by source through the closed loop.

    ring is the free-running phase noise, pump the pump's noise current into the filter (A^2/Hz),
    vi the ring supply current's noise (A^2/Hz) with vi_gain its transconductance (A/V), vmid the
    noise voltage of vmid (V^2/Hz) with vmid_gain the ring frequency per volt of it (Hz/V, either
    sign). Rz gives 4kT Rz at the temperature (C).
    """
    f = _array("f", f)
    ring = _density("ring", ring)
    pump = _density("pump", pump)
    vi = _density("vi", vi)
    vmid = _density("vmid", vmid)
    if not (ring.size == pump.size == vi.size == vmid.size == f.size):
        raise NoiseError("source densities and frequencies differ in length")
    if not vi_gain > 0 or not temperature > -273.15:
        raise NoiseError("V/I gain must be positive and the temperature above absolute zero")
    if not np.isfinite(vmid_gain):
        raise NoiseError("ring gain to vmid is not a number: %r" % (vmid_gain,))
    loop.check(p)
    resistor = 4 * BOLTZMANN * (temperature + 273.15) * p["rz"]

    # vmid moves the ring through the off plates, behind the V/I and so without its pole
    return {
        "ring": np.abs(loop.vco_transfer(f, p)) ** 2 * ring,
        "pump": np.abs(loop.pump_transfer(f, p)) ** 2 * pump,
        "vi": np.abs(loop.vco(f, p) * loop.vco_transfer(f, p) / vi_gain) ** 2 * vi,
        "rz": np.abs(loop.resistor_transfer(f, p)) ** 2 * resistor,
        "vmid": np.abs(loop.vco_transfer(f, p) * vmid_gain / f) ** 2 * vmid,
    }


def bias_gain(points):
    """Ring frequency per volt (Hz/V) of a bias the ring does not sit on, from (volts, Hz) runs.

    The slope of the straight line through the points; at least two levels are needed.
    """
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2:
        raise NoiseError("at least 2 runs are needed for a gain")
    volts = _array("levels", [v for v, _ in points])
    frequencies = _array("frequencies", [f for _, f in points])
    if np.any(np.diff(volts) <= 0):
        raise NoiseError("levels must differ")
    if np.any(frequencies <= 0):
        raise NoiseError("frequencies must be positive")
    return float(np.polyfit(volts - np.mean(volts), frequencies, 1)[0])


def loop_delay(divider_delays, pfd):
    """Loop delay that the margin takes: the slower divider run and the slower PFD path."""
    try:
        paths = [pfd["up_delay"], pfd["down_delay"]]
    except (KeyError, TypeError):
        raise NoiseError("PFD delays missing") from None
    dividers = list(divider_delays.values()) if divider_delays else []
    if not dividers:
        raise NoiseError("no divider delay")
    for value in dividers + paths:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not 0 < value < 1e-6:
            raise NoiseError("delay %r is not a positive time" % (value,))
    return float(max(dividers) + max(paths))


def pole_at(vctrl, controls, poles):
    """V/I pole at a control voltage, between the measured ones as the margin reads it."""
    controls = _array("pole control voltages", controls)
    poles = np.asarray(poles, dtype=float)
    if poles.shape != controls.shape or np.any(np.diff(controls) <= 0):
        raise NoiseError("one pole a control voltage, in rising order, is needed")
    if np.any(np.isnan(poles)) or np.any(poles <= 0) or not np.isfinite(vctrl):
        raise NoiseError("poles must be positive and the control voltage a number")
    return float(np.interp(vctrl, controls, poles))


def kick_plan(count):
    """Phase (fraction of a cycle) and output ("p" or "n") of each kick of a run.

    The even kicks alone are a plan of count / 2 kicks, the odd ones the same plan offset by half
    its step, and each half alternates between the outputs, so the two halves can be compared.
    """
    if not isinstance(count, (int, np.integer)) or count < 4 or count % 4:
        raise NoiseError("kicks come in a multiple of 4, got %r" % (count,))
    return [(k / count, "p" if (k // 2) % 2 == 0 else "n") for k in range(count)]


def worst(figures):
    """Key of the largest figure."""
    if not figures:
        raise NoiseError("no figures to pick from")
    for key, value in figures.items():
        if not np.isfinite(value):
            raise NoiseError("figure %r is not a number" % (key,))
    return max(figures, key=lambda key: figures[key])


def lock_gain(points, target, least_span):
    """Control voltage at which the ring runs at target, and the ring gain (Hz/V) there.

    points are (control voltage, frequency) pairs of one band. A straight line through two points,
    or a quadratic through three or more, is solved for target; the gain is its slope there. The
    points must span at least least_span volts, because a secant over a few millivolts carries the
    period error of each short run straight into the gain.
    """
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2:
        raise NoiseError("at least 2 points are needed for the ring gain")
    volts = _array("control voltages", [v for v, _ in points])
    frequencies = _array("frequencies", [f for _, f in points])
    if np.any(np.diff(volts) <= 0):
        raise NoiseError("control voltages must differ")
    if not least_span > 0 or volts[-1] - volts[0] < least_span:
        raise NoiseError("points span %.1f mV, at least %.1f mV needed for the ring gain"
                         % ((volts[-1] - volts[0]) * 1e3, least_span * 1e3))
    if not target > 0:
        raise NoiseError("target frequency must be positive")

    # a fit on a centred axis keeps the quadratic well conditioned
    centre = float(np.mean(volts))
    order = 2 if len(points) >= 3 else 1
    coefficients = np.polyfit(volts - centre, frequencies, order)
    slope = np.polyder(coefficients)
    roots = np.roots(coefficients - np.array([0.0] * order + [target]))
    real = [r.real + centre for r in roots if abs(r.imag) < 1e-12 * max(1.0, abs(r.real))
            and np.polyval(slope, r.real) > 0]
    if not real:
        raise NoiseError("no rising part of the fit reaches %.4g Hz" % target)
    lock = min(real, key=lambda v: abs(v - centre))
    gain = float(np.polyval(slope, lock - centre))
    if not gain > 0:
        raise NoiseError("ring gain is not positive: %g Hz/V" % gain)
    return float(lock), gain


def run_to_edges(run, edges_of, needed, early, stop):
    """Waveforms of a run that needs a count of edges, cut short where they come early enough.

    run(stop) simulates to stop and edges_of(waves) finds the edges. A run to early is taken
    without its final point, whose step the early stop alone shaped, so that what is left matches
    the whole run. A run to early that comes short of the edges goes again to stop.
    """
    if not 0 < stop or not needed >= 1:
        raise NoiseError("a run needs a positive stop and at least one edge")
    if 0 < early < stop:
        waves = {name: np.asarray(values)[:-1] for name, values in run(early).items()}
        if edges_of(waves).size >= needed:
            return waves
    return run(stop)


def outp_devices(text):
    """Noise vectors of the transistors whose drain or source is outp or an outp plate (botpN), from
    the ring_stage of a netlist, schematic or extracted, whose devices are named in either way."""
    body = re.search(r"^\s*\.subckt\s+ring_stage\b.*?^\s*\.ends", text, re.M | re.I | re.S)
    if not body:
        raise NoiseError("no ring_stage in the netlist")
    vectors = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or not re.match(r"(?i)sky130_fd_pr__\w*fet", words[5]):
            continue
        ends = {words[1].lower(), words[3].lower()}
        if "outp" in ends or any(re.fullmatch(r"botp\d+", end) for end in ends):
            vectors[words[0].lower()] = "onoise.m.xstage.%s.m%s" % (words[0].lower(), words[5].lower())
    if len(vectors) < 4:
        raise NoiseError("fewer than 4 devices drive the stage's outp: " + ", ".join(sorted(vectors)))
    return vectors
