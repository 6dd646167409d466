import numpy as np


class MeasureError(Exception):
    pass


def _series(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-d array")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or inf")
    return values


def _edges(name, edges, least=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} must be a 1-d array of finite times")
    if edges.size < least:
        raise MeasureError(f"{name} has {edges.size} edges, {least} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return edges


def _wave(t, v):
    t = _series("t", t)
    v = _series("v", v)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points, v has {v.size}")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("t must hold at least 2 strictly increasing points")
    return t, v


def crossings(t, v, level, edge="rise", hysteresis=0.0):
    """Interpolated times where v crosses level.

    An edge counts only once v has left the band level +- hysteresis/2 on both sides.
    """
    t, v = _wave(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.isfinite(level) or not hysteresis >= 0:
        raise MeasureError("level must be finite and hysteresis non-negative")
    if edge == "fall":
        v, level = -v, -level

    # schmitt states, then every low-to-high change of state is one edge
    state = np.zeros(v.size, dtype=int)
    state[v < level - hysteresis / 2] = -1
    state[v >= level + hysteresis / 2] = 1
    marked = np.flatnonzero(state)
    change = np.flatnonzero((state[marked[:-1]] == -1) & (state[marked[1:]] == 1))
    ends = marked[change + 1]

    # the last crossing of the level itself before the state change is reported
    segments = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    j = segments[np.searchsorted(segments, ends, side="left") - 1]
    return t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])


def frequency(t, v, level, start=None, stop=None, cycles=None, hysteresis=0.0):
    """Mean frequency over whole cycles between rising edges in [start, stop].

    With cycles, only the first cycles after start are used.
    """
    edges = crossings(t, v, level, "rise", hysteresis)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if cycles is not None:
        if cycles < 1 or edges.size < cycles + 1:
            raise MeasureError(f"{cycles} cycles asked, {max(edges.size - 1, 0)} in the window")
        edges = edges[: cycles + 1]
    if edges.size < 2:
        raise MeasureError("fewer than 2 rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(edges):
    return np.diff(_edges("edges", edges, 2))


def count_between(edges, windows):
    """Number of edges in each half-open window [windows[i], windows[i + 1])."""
    edges = _edges("edges", edges, 0)
    windows = _edges("windows", windows, 2)
    return np.diff(np.searchsorted(edges, windows, side="left"))


def phase_errors(ref_edges, fb_edges, keep_unmatched=False):
    """fb - ref for every reference edge with a feedback edge within half a reference period.

    A positive error means the feedback edge lags. Unmatched reference edges are dropped, or kept as NaN.
    """
    ref_edges = _edges("ref_edges", ref_edges, 2)
    fb_edges = _edges("fb_edges", fb_edges, 1)
    half = np.median(np.diff(ref_edges)) / 2

    # nearest feedback edge to every reference edge
    if fb_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    else:
        right = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
        left = right - 1
        later = np.abs(fb_edges[right] - ref_edges) < np.abs(fb_edges[left] - ref_edges)
        nearest = np.where(later, right, left)
    errors = fb_edges[nearest] - ref_edges

    matched = np.abs(errors) < half
    if keep_unmatched:
        return np.where(matched, errors, np.nan)
    return errors[matched]


def _ratio(ratio):
    if not float(ratio).is_integer() or ratio < 1:
        raise MeasureError(f"ratio must be a positive integer, not {ratio}")
    return int(ratio)


def count_errors(ring_edges, fb_edges, ratio):
    """Number of feedback periods that do not hold exactly ratio ring edges."""
    counts = count_between(ring_edges, _edges("fb_edges", fb_edges, 2))
    return int(np.count_nonzero(counts != _ratio(ratio)))


def count_per_reference(fb_edges, ref_edges):
    """Number of reference periods that do not hold exactly one feedback edge."""
    counts = count_between(fb_edges, _edges("ref_edges", ref_edges, 2))
    return int(np.count_nonzero(counts != 1))


def locked_cycles(errors, window):
    """Length of the final run of errors with |error| <= window."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not window > 0:
        raise MeasureError("errors must be 1-d and window positive")
    inside = np.abs(errors) <= window
    outside = np.flatnonzero(~inside)
    return int(errors.size if outside.size == 0 else errors.size - 1 - outside[-1])


def correction_sign(errors, tail=3, margin=0.1, floor=0.0):
    """+1 when the mean |error| of the last tail cycles is below the first |error|, -1 when above, else 0.

    The difference must exceed both margin times the first |error| and floor.
    """
    errors = _series("errors", errors)
    if errors.size < tail + 1:
        raise MeasureError(f"{errors.size} errors, at least {tail + 1} needed")
    first = abs(errors[0])
    change = first - np.mean(np.abs(errors[-tail:]))
    clear = max(margin * first, floor)
    if change > clear:
        return 1
    if change < -clear:
        return -1
    return 0


def correction_sign_from_control(initial_error, dv, floor=1e-3):
    """+1 when the control voltage moved in the direction that removes initial_error, -1 when opposite.

    A move smaller than floor (volts) gives 0.
    """
    # the ring speeds up with control voltage, so a lagging feedback edge needs it to rise
    if not np.isfinite(initial_error) or not np.isfinite(dv) or initial_error == 0:
        raise MeasureError("initial error must be finite and non-zero, dv finite")
    if abs(dv) < floor:
        return 0
    return 1 if np.sign(dv) == np.sign(initial_error) else -1


def spur_dbc(edges, f_ref, f_out=None, drift=True):
    """Reference sideband of an edge train in dBc.

    Ideal edges (with a quadratic drift term unless drift is False) and a tone at f_ref are fitted to
    the edge times over whole reference periods. The tone's phase amplitude A gives two sidebands of
    A/2. With f_out, edges are numbered by rounding, so a missing edge is tolerated.
    """
    edges = _edges("edges", edges, 2)
    if not f_ref > 0:
        raise MeasureError("f_ref must be positive")

    # whole reference periods only, so the tone is orthogonal to its harmonics
    whole = int(np.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-9)))
    if whole < 2:
        raise MeasureError(f"{whole} whole reference periods, at least 2 needed")
    step = 1 / f_out if f_out else (edges[-1] - edges[0]) / (edges.size - 1)
    edges = edges[edges < edges[0] + whole / f_ref - step / 2]

    if f_out is None:
        index = np.arange(edges.size, dtype=float)
    else:
        index = np.round((edges - edges[0]) * f_out)
        if np.any(np.diff(index) < 1):
            raise MeasureError("edges closer than one period of f_out")

    # ideal edges and the reference tone are fitted together, so the drift terms cannot absorb the tone
    span = max(index[-1], 1.0)
    u = index / span
    phase = 2 * np.pi * f_ref * (edges - edges[0])
    columns = [np.ones_like(u), u] + ([u**2] if drift else []) + [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    if edges.size <= basis.shape[1]:
        raise MeasureError(f"{edges.size} edges are too few for the fit")
    fit = np.linalg.lstsq(basis, edges - edges[0], rcond=None)[0]

    period = fit[1] / span
    amplitude = 2 * np.pi * np.hypot(fit[-2], fit[-1]) / period
    if amplitude == 0:
        return -np.inf
    return 20 * np.log10(amplitude / 2)


def average_power(t, i, vdd, start, stop):
    """Time-weighted mean of vdd |i| over [start, stop], in watts."""
    t, i = _wave(t, i)
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start}..{stop} is empty or outside {t[0]}..{t[-1]}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    current = np.abs(np.interp(times, t, i))
    energy = np.sum(np.diff(times) * (current[1:] + current[:-1]) / 2) * vdd
    return energy / (stop - start)


def polyfit(x, y, degree):
    """Least-squares polynomial as numpy.poly1d, with its largest absolute residual."""
    x, y = _series("x", x), _series("y", y)
    if x.size != y.size or x.size <= degree:
        raise MeasureError(f"{x.size} x, {y.size} y points for degree {degree}")
    poly = np.poly1d(np.polyfit(x, y, degree))
    return poly, float(np.max(np.abs(poly(x) - y)))
