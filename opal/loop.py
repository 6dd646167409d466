import math

import numpy as np

KEYS = ("n", "fref", "icp", "kvco", "rz", "c1", "c2", "delay", "vi_pole")


def check(p):
    missing = [key for key in KEYS if key not in p]
    if missing:
        raise ValueError("loop parameters missing: " + ", ".join(missing))
    for key in KEYS:
        value = p[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ValueError("loop parameter %s is not a number: %r" % (key, value))
        if math.isnan(value):
            raise ValueError("loop parameter %s is not a number" % key)
    for key in ("n", "fref", "icp", "kvco", "rz", "c1", "c2", "vi_pole"):
        if not p[key] > 0:
            raise ValueError("loop parameter %s must be positive: %r" % (key, p[key]))
    if not 0 <= p["delay"] < math.inf:
        raise ValueError("loop delay must be finite and not negative: %r" % p["delay"])
    for key in ("n", "fref", "icp", "kvco", "rz", "c1", "c2"):
        if math.isinf(p[key]):
            raise ValueError("loop parameter %s is infinite" % key)
    return p


def zero_pole(p):
    """Time constants of the filter's zero and of its high-frequency pole."""
    tau_zero = p["rz"] * p["c1"]
    tau_pole = p["rz"] * p["c1"] * p["c2"] / (p["c1"] + p["c2"])
    return tau_zero, tau_pole


def impedance(f, p):
    """Z(s) = (1 + s Rz C1) / (s (C1 + C2) (1 + s Rz C1 C2 / (C1 + C2)))."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    tau_zero, tau_pole = zero_pole(p)
    return (1 + s * tau_zero) / (s * (p["c1"] + p["c2"]) * (1 + s * tau_pole))


def lag(p):
    """Loop delay plus half a reference period for the sampling of the phase detector."""
    return p["delay"] + 0.5 / p["fref"]


def vi_response(f, p):
    return 1 / (1 + 1j * np.asarray(f, dtype=float) / p["vi_pole"])


def vco(f, p):
    """Output phase per control voltage, 2 pi Kvco / s through the V/I pole."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 2 * np.pi * p["kvco"] / s * vi_response(f, p)


def open_loop(f, p):
    check(p)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return p["icp"] / (2 * np.pi) * impedance(f, p) * vco(f, p) / p["n"] * np.exp(-s * lag(p))


def gain(f, p):
    """|G| without the phase terms; it falls at least as 1/f, so it crosses 1 once."""
    w = 2 * np.pi * f
    tau_zero, tau_pole = zero_pole(p)
    filter_gain = math.hypot(1, w * tau_zero) / (w * (p["c1"] + p["c2"]) * math.hypot(1, w * tau_pole))
    return (p["icp"] / (2 * np.pi) * filter_gain * 2 * np.pi * p["kvco"] / w / p["n"]
            / math.hypot(1, f / p["vi_pole"]))


def crossover(p):
    """Frequency in Hz where |G| = 1, by bisection on log frequency."""
    check(p)
    low, high = 1.0, 1.0
    while gain(low, p) < 1:
        low /= 10
        if low < 1e-6:
            raise ValueError("loop gain below 1 at every frequency")
    while gain(high, p) > 1:
        high *= 10
        if high > 1e15:
            raise ValueError("loop gain above 1 at every frequency")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle, p) > 1:
            low = middle
        else:
            high = middle
        if high / low - 1 < 1e-13:
            break
    return math.sqrt(low * high)


def phase(f, p):
    """Phase of G in degrees, unwrapped: two integrators, zero, pole, V/I pole and lag."""
    check(p)
    w = 2 * np.pi * f
    tau_zero, tau_pole = zero_pole(p)
    radians = (-np.pi + math.atan(w * tau_zero) - math.atan(w * tau_pole)
               - math.atan(f / p["vi_pole"]) - w * lag(p))
    return math.degrees(radians)


def phase_margin(p):
    return 180 + phase(crossover(p), p)


def vco_transfer(f, p):
    check(p)
    return 1 / (1 + open_loop(f, p))


def reference_transfer(f, p):
    check(p)
    g = open_loop(f, p)
    return p["n"] * g / (1 + g)


def pump_transfer(f, p):
    """Output phase (rad) per pump noise current (A) injected into the filter node."""
    check(p)
    return impedance(f, p) * vco(f, p) / (1 + open_loop(f, p))


def resistor_transfer(f, p):
    """Output phase (rad) per noise voltage (V) in series with Rz.

    With the pump an open circuit, the voltage reaches the control node through the divider
    of C1 and C2, C1 / (C1 + C2) / (1 + s Rz C1 C2 / (C1 + C2)).
    """
    check(p)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    _, tau_pole = zero_pole(p)
    divider = p["c1"] / (p["c1"] + p["c2"]) / (1 + s * tau_pole)
    return divider * vco(f, p) / (1 + open_loop(f, p))
