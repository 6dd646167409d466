import numpy as np


class MeasureError(Exception):
    pass


class UnsettledError(MeasureError):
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


def sequential_errors(ref_edges, fb_edges):
    """fb - ref for the k-th reference and k-th feedback edge, counted from the pair nearest at the first.

    Unlike phase_errors the result does not wrap at half a reference period, so a phase step that
    passes it stays whole. A cycle slip shows as a whole period that stays.
    """
    ref_edges = _edges("ref_edges", ref_edges, 2)
    fb_edges = _edges("fb_edges", fb_edges, 1)
    first = int(np.argmin(np.abs(fb_edges - ref_edges[0])))
    count = min(ref_edges.size, fb_edges.size - first)
    return fb_edges[first:first + count] - ref_edges[:count]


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
    A/2. With f_out, the gap between neighbouring edges is rounded to whole periods of f_out, so a
    missing edge is tolerated and an output a few per mille off f_out is still numbered right.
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
        # each gap is rounded to whole periods, so a slow frequency offset does not pile up
        gaps = np.round(np.diff(edges) * f_out)
        if np.any(gaps < 1):
            raise MeasureError("edges closer than one period of f_out")
        index = np.concatenate(([0.0], np.cumsum(gaps)))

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


def supply_frequency(t, supply, start, stop, poly, low, high):
    """Mean frequency over [start, stop] of a ring modelled as a polynomial in its supply voltage.

    The supply is clamped to low..high and the frequency to zero or more, as ring_model does.
    """
    t, supply = _wave(t, supply)
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasureError(f"supply range {low}..{high} must be finite and ordered")
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start}..{stop} is empty or outside {t[0]}..{t[-1]}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    frequency = np.maximum(np.poly1d(poly)(np.clip(np.interp(times, t, supply), low, high)), 0.0)
    mean = np.sum(np.diff(times) * (frequency[1:] + frequency[:-1]) / 2) / (stop - start)
    if not mean > 0:
        raise MeasureError("the ring model stood still over the window")
    return float(mean)


def polyfit(x, y, degree):
    """Least-squares polynomial as numpy.poly1d, with its largest absolute residual."""
    x, y = _series("x", x), _series("y", y)
    if x.size != y.size or x.size <= degree:
        raise MeasureError(f"{x.size} x, {y.size} y points for degree {degree}")
    poly = np.poly1d(np.polyfit(x, y, degree))
    return poly, float(np.max(np.abs(poly(x) - y)))


def sample(t, v, when):
    """v at time when, linearly interpolated."""
    t, v = _wave(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"sample time {when:.3e} outside {t[0]:.3e}..{t[-1]:.3e}")
    return float(np.interp(when, t, v))


def transitions(t, v, level, start=None):
    """Rising and falling crossings of level in time order, those after start only."""
    marks = np.sort(np.concatenate((crossings(t, v, level, "rise"), crossings(t, v, level, "fall"))))
    return marks if start is None else marks[marks > start]


def min_pulse_width(marks):
    """Shortest time between successive transitions."""
    return float(np.min(periods(marks)))


def runt_edges(t, v, low, high, start=None):
    """Edges that cross one of low and high but not the other, after start.

    A runt pulse gives two, one on each side. A window that opens between the levels counts the
    edge in progress as a runt, so start must fall where v is settled.
    """
    t, v = _wave(t, v)
    if not low < high:
        raise MeasureError(f"low level {low} is not below high level {high}")
    if start is not None:
        late = t > start
        t, v = t[late], v[late]
    return sum(abs(crossings(t, v, low, edge).size - crossings(t, v, high, edge).size)
               for edge in ("rise", "fall"))


def worst_levels(t, v, edges):
    """Lowest cycle maximum and highest cycle minimum over the cycles between edges."""
    t, v = _wave(t, v)
    edges = _edges("edges", edges, 2)
    highs, lows = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        window = (t >= start) & (t <= stop)
        if not window.any():
            raise MeasureError(f"no sample between edges at {start:.3e} and {stop:.3e}")
        highs.append(v[window].max())
        lows.append(v[window].min())
    return float(min(highs)), float(max(lows))


def transition_time(t, v, low, high, edge="rise"):
    """Mean time from low to high on rising edges, or from high to low on falling ones.

    Each crossing of the first level is paired with the next crossing of the second.
    """
    if not low < high:
        raise MeasureError(f"low level {low} is not below high level {high}")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = crossings(t, v, first, edge)
    ends = crossings(t, v, second, edge)
    j = np.searchsorted(ends, starts)
    keep = j < ends.size
    if not keep.any():
        raise MeasureError(f"no complete {edge} edge between {low} and {high}")
    return float(np.mean(ends[j[keep]] - starts[keep]))


def duty_cycle(rises, falls, period):
    """Mean high time over period, each rise paired with the fall that follows it."""
    rises = _edges("rises", rises, 2)
    falls = _edges("falls", falls, 1)
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    count = min(falls.size, rises.size - 1)
    high = falls[:count] - rises[:count]
    if np.any(high <= 0) or np.any(falls[:count] >= rises[1:count + 1]):
        raise MeasureError("falls do not alternate with rises, first rise first")
    return float(np.mean(high) / period)


def delays_after(clock_edges, edges):
    """Time from the last clock edge before each edge to that edge."""
    clock_edges = _edges("clock_edges", clock_edges, 1)
    edges = _edges("edges", edges, 1)
    j = np.searchsorted(clock_edges, edges)
    if np.any(j == 0):
        raise MeasureError("an edge comes before the first clock edge")
    return edges - clock_edges[j - 1]


def edge_delay(t, source, delayed, level, edge="rise"):
    """Time from the first edge of source to the first edge of delayed after it."""
    first = crossings(t, source, level, edge)
    if first.size == 0:
        raise MeasureError(f"no {edge} of the source")
    later = crossings(t, delayed, level, edge)
    later = later[later > first[0]]
    if later.size == 0:
        raise MeasureError(f"no {edge} of the delayed signal after the source's")
    return float(later[0] - first[0])


def band_overlap(lows, highs):
    """Least relative overlap of adjacent bands' ranges, and the index of the first band of that pair.

    The overlap of a pair is its shared range over the higher of the two lows, negative for a gap.
    Bands may come in rising or falling order.
    """
    lows, highs = _series("lows", lows), _series("highs", highs)
    if lows.size != highs.size or lows.size < 2:
        raise MeasureError(f"{lows.size} lows and {highs.size} highs, at least 2 bands of each needed")
    top = np.minimum(highs[:-1], highs[1:])
    bottom = np.maximum(lows[:-1], lows[1:])
    overlaps = (top - bottom) / bottom
    worst = int(np.argmin(overlaps))
    return float(overlaps[worst]), worst


def order_errors(values, rising=True):
    """Number of adjacent pairs of values that are not strictly rising, or falling."""
    values = _series("values", values)
    steps = np.diff(values) if rising else -np.diff(values)
    return int(np.count_nonzero(~(steps > 0)))


def nearest(values, target):
    """Index of the value nearest target, the first one on a tie."""
    values = _series("values", values)
    if not np.isfinite(target):
        raise MeasureError(f"target must be finite, not {target}")
    return int(np.argmin(np.abs(values - target)))


def slope_at(x, y, target):
    """Slope of rising y(x) over the segment that holds y = target, an end segment beyond the ends."""
    x, y = _series("x", x), _series("y", y)
    if x.size != y.size or x.size < 2:
        raise MeasureError(f"{x.size} x and {y.size} y points, at least 2 of each needed")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x is not strictly increasing")
    if not np.isfinite(target):
        raise MeasureError(f"target must be finite, not {target}")
    k = np.count_nonzero(y[1:-1] <= target)
    return float((y[k + 1] - y[k]) / (x[k + 1] - x[k]))


def pulse_overlap(t, a, b, level, start, stop):
    """Time both a and b are above level, from their first pulses in (start, stop)."""
    def first(edge, v):
        times = crossings(t, v, level, edge)
        times = times[(times > start) & (times < stop)]
        if times.size == 0:
            raise MeasureError(f"no {edge} edge in {start:.3e}..{stop:.3e}")
        return times[0]

    rises = [first("rise", v) for v in (a, b)]
    falls = [first("fall", v) for v in (a, b)]
    if falls[0] < rises[0] or falls[1] < rises[1]:
        raise MeasureError("a pulse falls before it rises in the window")
    return float(min(falls) - max(rises))


def window_drift(t, v, edge, lead, length):
    """Change of v over a window of length that opens lead before edge."""
    if not length > 0 or not 0 <= lead < length:
        raise MeasureError(f"window of {length:g} s opening {lead:g} s before its edge")
    return sample(t, v, edge - lead + length) - sample(t, v, edge - lead)


def offset_drifts(zero, zero_short, late_short, early_short):
    """Drifts of whole cycles at +offset and -offset from short windows.

    The short windows share their placement and length, so the leakage in each is the same and the
    difference from the zero edge's short window is the pump's charge alone.
    """
    zero, zero_short, late_short, early_short = _series("drifts", [zero, zero_short, late_short, early_short])
    return float(zero + late_short - zero_short), float(zero + early_short - zero_short)


def static_phase_error(zero, late, early, offset):
    """Phase offset at which the drift per cycle is zero, from drifts at 0, +offset and -offset.

    Drift is piecewise linear, so a negative drift at zero is met by the up slope (fb late, a positive
    result) and a positive one by the down slope.
    """
    values = _series("drifts", [zero, late, early])
    if not offset > 0:
        raise MeasureError(f"offset must be positive, not {offset}")
    zero, late, early = values
    up_slope = (late - zero) / offset
    down_slope = (zero - early) / offset
    if not (up_slope > 0 and down_slope > 0):
        raise MeasureError(f"drift does not rise with offset: {zero}, {late}, {early}")
    return float(-zero / (up_slope if zero < 0 else down_slope))


def first_rise(t, v, level, latest):
    """Time of the first rise of v through level, which must come no later than latest."""
    edges = crossings(t, v, level)
    if edges.size == 0:
        raise MeasureError(f"v never rises through {level:g}")
    if not edges[0] <= latest:
        raise MeasureError(f"first rise through {level:g} at {edges[0]:g} s, after {latest:g} s")
    return float(edges[0])


def mismatch(a, b):
    """|a - b| over the mean of a and b."""
    a, b = _series("values", [a, b])
    if not a + b > 0:
        raise MeasureError(f"mean of {a} and {b} is not positive")
    return float(abs(a - b) / (0.5 * (a + b)))


def start_current(t, i, limit):
    """|i| at the first time point, which must lie below limit.

    A deck that starts from a false operating point draws far more than the circuit's normal
    current at t = 0, whatever the sign convention of the source.
    """
    t, i = _wave(t, i)
    if not limit > 0:
        raise MeasureError(f"limit must be positive, not {limit}")
    current = abs(float(i[0]))
    if not current <= limit:
        raise MeasureError(f"{current * 1e3:.1f} mA at t = {t[0]:g} s, above {limit * 1e3:.1f} mA: "
                           "a false operating point")
    return current


def frequency_drift(edges, early, late, cycles=8):
    """Relative change of mean frequency from the early window to the late one, positive when it rises.

    Each window is (start, stop) and must hold at least cycles whole periods between its edges.
    """
    edges = _edges("edges", edges, 2)
    rates = []
    for label, window in (("early", early), ("late", late)):
        window = np.asarray(window, dtype=float)
        if window.shape != (2,) or not np.all(np.isfinite(window)) or not window[0] < window[1]:
            raise MeasureError(f"{label} window must be (start, stop) with start < stop")
        inside = edges[(edges >= window[0]) & (edges <= window[1])]
        if inside.size < cycles + 1:
            raise MeasureError(f"{label} window {window[0]:.3e}..{window[1]:.3e} holds "
                               f"{max(inside.size - 1, 0)} cycles, {cycles} needed")
        rates.append((inside.size - 1) / (inside[-1] - inside[0]))
    if not early[1] <= late[0]:
        raise MeasureError("the early window must end before the late one starts")
    return float(rates[1] / rates[0] - 1)


def band_steps(frequencies):
    """Nominal step of each adjacent pair of bands, falling from band 0, from a line through the periods.

    The ring's period grows in proportion to the switched capacitance, so the line keeps the steps of
    the bank as designed and spreads what a single unit adds or lacks over every band.
    """
    f = _series("frequencies", frequencies)
    if f.size < 3:
        raise MeasureError(f"{f.size} bands, at least 3 needed")
    if not np.all(f > 0):
        raise MeasureError("a band frequency is not positive")
    codes = np.arange(f.size)
    slope, offset = np.polyfit(codes, 1 / f, 1)
    fitted = 1 / (offset + slope * codes)
    if not (slope > 0 and np.all(fitted > 0)):
        raise MeasureError("the period does not grow with the band code")
    return -np.diff(fitted)


def missing_bands(frequencies, steps):
    """Count of bands not below the band before by at least half its nominal step, and the least
    found step over nominal with the band that ends it."""
    f = _series("frequencies", frequencies)
    steps = _series("steps", steps)
    if f.size < 2 or steps.size != f.size - 1:
        raise MeasureError(f"{f.size} frequencies and {steps.size} steps, one step fewer than bands needed")
    if not np.all(f > 0):
        raise MeasureError("a band frequency is not positive")
    if not np.all(steps > 0):
        raise MeasureError("a nominal step is not positive")
    ratios = -np.diff(f) / steps
    worst = int(np.argmin(ratios))
    return int(np.count_nonzero(~(ratios >= 0.5))), worst + 1, float(ratios[worst])


def phase_trend(errors, tail):
    """Value at the last point and slope per cycle of the least-squares line through the last tail errors."""
    errors = _series("errors", errors)
    if not float(tail).is_integer() or tail < 2:
        raise MeasureError(f"tail must be an integer of at least 2, not {tail}")
    tail = int(tail)
    if errors.size < tail:
        raise MeasureError(f"{errors.size} errors, at least {tail} needed")
    index = np.arange(tail, dtype=float)
    slope, intercept = np.polyfit(index, errors[-tail:], 1)
    return float(intercept + slope * (tail - 1)), float(slope)


def remaining_fraction(errors, tail):
    """|end of the trend line through the last tail errors| over |first error|."""
    errors = _series("errors", errors)
    if errors[0] == 0:
        raise MeasureError("the first error is zero, so no fraction of it can remain")
    end, _ = phase_trend(errors, tail)
    return abs(end) / abs(errors[0])


def rising_root(poly, target, low, high):
    """The one x in [low, high] where the rising polynomial poly reaches target."""
    if not (np.isfinite(target) and np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasureError(f"target {target} and window {low}..{high} must be finite and ordered")
    poly = np.poly1d(poly)
    roots = (poly - target).roots
    real = roots[np.abs(roots.imag) < 1e-9 * (1 + np.abs(roots.real))].real
    inside = [x for x in real if low <= x <= high and poly.deriv()(x) > 0]
    if len(inside) != 1:
        raise MeasureError(f"{len(inside)} rising crossings of {target:g} in {low}..{high}")
    return float(inside[0])


def running_mean(t, v, window):
    """Mean of v over the window that ends at each time point, from the first whole window on."""
    t, v = _wave(t, v)
    if not window > 0 or window > t[-1] - t[0]:
        raise MeasureError(f"window {window:g} s is not positive or longer than the wave")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    ends = t[t >= t[0] + window]
    means = (np.interp(ends, t, area) - np.interp(ends - window, t, area)) / window
    return ends, means


def settled_value(t, v, tail, drift):
    """Mean of v over the last tail seconds, which must move by less than drift between its halves."""
    t, v = _wave(t, v)
    if not 0 < tail < t[-1] - t[0] or not drift > 0:
        raise MeasureError(f"tail {tail:g} s must lie inside the wave and drift {drift:g} be positive")
    stop = t[-1]
    middle = stop - tail / 2

    def mean(begin, end):
        inside = (t > begin) & (t < end)
        times = np.concatenate(([begin], t[inside], [end]))
        values = np.interp(times, t, v)
        return np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - begin)

    first, second = mean(stop - tail, middle), mean(middle, stop)
    if abs(second - first) >= drift:
        raise UnsettledError(f"still moving at the end: {first:.6g} then {second:.6g} over the last {tail:g} s")
    return (first + second) / 2


def settling_time(t, v, final, tolerance, start, hold):
    """Time from start until v enters final +- tolerance and stays there to the end.

    v must have stayed inside for at least hold before the wave ends, or it is taken as unsettled.
    """
    t, v = _wave(t, v)
    if not tolerance > 0 or not hold > 0 or not np.isfinite(final):
        raise MeasureError("tolerance and hold must be positive and final finite")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:.3e} outside {t[0]:.3e}..{t[-1]:.3e}")
    error = np.abs(v - final) - tolerance
    error[t < start] = -1.0
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise UnsettledError(f"outside {final:.6g} +- {tolerance:.3g} at the end of the wave")

    # the last way in, interpolated on the distance from the band
    entered = t[k] + error[k] * (t[k + 1] - t[k]) / (error[k] - error[k + 1])
    if t[-1] - entered < hold:
        raise UnsettledError(f"inside the band for {t[-1] - entered:.3e} s at the end, {hold:.3e} s needed")
    return float(max(entered, start) - start)


def next_divided_edge(clock_edges, divided_edge, ratio, after):
    """Time of the first divided edge later than after, from the last divided edge and the clock.

    The divided edge follows the clock edge before it by a fixed delay, so the next one comes ratio
    clock periods later. Clock edges not yet seen are extended at the mean period of the last ratio
    clock edges, or of all of them when fewer were seen.
    """
    clock_edges = _edges("clock_edges", clock_edges, 3)
    ratio = _ratio(ratio)
    if not np.isfinite(divided_edge) or not np.isfinite(after):
        raise MeasureError("divided edge and after must be finite")
    j = int(np.searchsorted(clock_edges, divided_edge)) - 1
    if j < 0:
        raise MeasureError("the divided edge comes before the first clock edge")
    recent = clock_edges[-min(ratio, clock_edges.size):]
    period = (recent[-1] - recent[0]) / (recent.size - 1)
    delay = divided_edge - clock_edges[j]
    k = j + ratio
    while True:
        last = clock_edges.size - 1
        edge = (clock_edges[k] if k <= last else clock_edges[-1] + (k - last) * period) + delay
        if edge > after:
            return float(edge)
        k += ratio
