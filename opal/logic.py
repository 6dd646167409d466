import re

import numpy as np

WINDOW = (0.50, 0.85, 1.20)
VMID = 0.85
BANDS = 16
TARGET_N32 = 800e6


class LogicError(Exception):
    pass


def _figure(figures, name):
    value = figures.get(name) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
        raise LogicError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def ring_curve(centre, gain, step, band, vctrl):
    """Ring frequency of the corner curve: centre (1 + gain (vctrl - vmid)) / (1 + step band)."""
    return centre * (1.0 + gain * (vctrl - VMID)) / (1.0 + step * band)


def ring_fit(figures):
    """Centre (Hz), gain (1/V) and band step of the curve through the recorded corner figures.

    The figures are the lowest frequency (band 15 at the window's foot), the highest (band 0 at its
    top), and the band and control voltage at which the loop locked 800 MHz.
    """
    low = _figure(figures, "range_low_mhz") * 1e6
    high = _figure(figures, "range_high_mhz") * 1e6
    lock_v = _figure(figures, "lock_vctrl")
    band = figures.get("band_n32")
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise LogicError(f"band_n32 must be a band code, not {band!r}")
    if not low < TARGET_N32 < high:
        raise LogicError("800 MHz must lie between the lowest and highest frequency")
    foot, top = WINDOW[0] - VMID, WINDOW[-1] - VMID

    def solve(gain):
        centre = high / (1.0 + gain * top)
        step = (centre * (1.0 + gain * foot) / low - 1.0) / (BANDS - 1)
        return centre, step

    def residual(gain):
        centre, step = solve(gain)
        return ring_curve(centre, gain, step, band, lock_v) - TARGET_N32

    # the gain stays below the one that stops the ring at the window's foot
    lower, upper = 1e-6, -1.0 / foot - 1e-6
    if residual(lower) * residual(upper) > 0:
        raise LogicError("no ring curve passes through the corner figures")
    for _ in range(200):
        middle = 0.5 * (lower + upper)
        if residual(lower) * residual(middle) <= 0:
            upper = middle
        else:
            lower = middle
    gain = 0.5 * (lower + upper)
    centre, step = solve(gain)
    if step <= 0:
        raise LogicError("the corner figures give bands that do not slow the ring")
    return centre, gain, step


def ring_table(figures, scale=1.0):
    """The model's ring table {vctrl, frequency} (16 bands by 3 voltages) of one corner."""
    centre, gain, step = ring_fit(figures)
    return {"vctrl": list(WINDOW),
            "frequency": [[scale * ring_curve(centre, gain, step, b, v) for v in WINDOW] for b in range(BANDS)]}


LINE = re.compile(r"^(?:case (?P<case>\w+) (?P<verdict>pass|fail)"
                  r"|miss (?P<miss>\w+): .*"
                  r"|lock (?P<lock>\w+) band (?P<band>\d+) us (?P<time>\S+) phase (?P<phase>\S+)"
                  r"|note \w+: .*"
                  r"|check failed: (?P<check>.*)"
                  r"|(?P<name>cases|misses|model_checks) = (?P<value>\d+))$")


def parse(text):
    """Cases, failing cases, lock records and model check failures of one logic bench run."""
    verdicts, locks, checks, counts = {}, {}, [], {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.rstrip())
        if not match:
            raise LogicError(f"unparsed line {number}: {line!r}")
        if match["case"]:
            if match["case"] in verdicts:
                raise LogicError(f"case {match['case']} reported twice")
            verdicts[match["case"]] = match["verdict"] == "pass"
        elif match["lock"]:
            try:
                record = (int(match["band"]), float(match["time"]), float(match["phase"]))
            except ValueError:
                raise LogicError(f"garbled lock record on line {number}: {line!r}") from None
            locks.setdefault(match["lock"], []).append(record)
        elif match["check"] is not None:
            checks.append(match["check"])
        elif match["name"]:
            counts[match["name"]] = int(match["value"])
    for name in ("cases", "misses", "model_checks"):
        if name not in counts:
            raise LogicError(f"the run ended without its {name} count")
    if counts["cases"] != len(verdicts) or counts["misses"] != sum(not v for v in verdicts.values()):
        raise LogicError("the counts disagree with the cases reported")
    if counts["model_checks"] != len(checks):
        raise LogicError("the model check count disagrees with the failures printed")
    if not verdicts:
        raise LogicError("the run reported no case")
    return {"verdicts": verdicts, "locks": locks, "checks": checks}


RESET_LINE = re.compile(r"^(?P<when>during|after) (?P<count>\d+) of (?P<total>\d+)$")


def reset_counts(text):
    """Unknown outputs while reset is held and after its release, from the reset testbench."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = RESET_LINE.match(line.strip())
        if not match:
            raise LogicError(f"unparsed line {number}: {line!r}")
        if match["when"] in counts:
            raise LogicError(f"{match['when']} reported twice")
        count, total = int(match["count"]), int(match["total"])
        if count > total:
            raise LogicError(f"{count} unknown of {total} outputs")
        counts[match["when"]] = count
    for when in ("during", "after"):
        if when not in counts:
            raise LogicError(f"no count {when} reset")
    return counts


def latches(statistics):
    """Latch cells in a Yosys stat report; a report with no cell count fails."""
    if not re.search(r"^\s+\d+\s+cells\s*$|Number of cells", statistics, re.M):
        raise LogicError("the synthesis report has no cell count")
    return sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_?(?:DLATCH\w*|dlatch\w*)\s*$",
                                                  statistics, re.M))
