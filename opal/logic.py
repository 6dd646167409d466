import re

import numpy as np

from opal import model

CORNERS = ("tt", "ss", "ff")
BANDS = 16
# test voltages of every band's curve: the control window's foot, middle and top
CONTROLS = (0.50, 0.85, 1.20)
REFERENCE = 25e6
TRIAL_CYCLES = 32
# rise delay of sky130_fd_sc_hd__dlygate4sd3_1 at its smallest load in the kit's Liberty files
# tt_025C_1v80, ss_100C_1v60 (the nearest to 1.71 V, 125 C) and ff_n40C_1v95, which sets the width
# of the lock detector's phase window at each corner
KIT_DELAY_NS = {"tt": 0.50, "ss": 0.97, "ff": 0.35}


class LogicError(Exception):
    pass


def kit_delay_ns(process):
    """The phase window's delay cell at a process corner (tt, ss or ff)."""
    if process not in KIT_DELAY_NS:
        raise LogicError(f"no delay cell figure for process {process!r}")
    return KIT_DELAY_NS[process]


def corner_ring(parameters, corner):
    """One corner's ring curves, PFD reset and vmid from the model bench's model_parameters.json."""
    if not isinstance(parameters, dict):
        raise LogicError(f"the model parameters of {corner} are not a table")
    if parameters.get("corner") != corner:
        raise LogicError(f"model parameters of corner {parameters.get('corner')!r}, {corner} expected")
    missing = [key for key in ("ring", "pfd_reset", "vmid") if key not in parameters]
    if missing:
        raise LogicError(f"the model parameters of {corner} lack " + ", ".join(missing))
    ring = parameters["ring"]
    if not isinstance(ring, list) or not all(isinstance(row, dict) for row in ring):
        raise LogicError(f"the ring of {corner} is not a list of band curves")
    entry = {"ring": [{key: row.get(key) for key in ("band", "coefficients", "low", "high")} for row in ring],
             "pfd_reset": parameters["pfd_reset"], "vmid": parameters["vmid"]}
    check_corner(entry, corner)
    return entry


def check_corner(entry, corner):
    """A corner of the case file: 16 band curves that slow with the band and speed up with vctrl."""
    if not isinstance(entry, dict):
        raise LogicError(f"corner {corner} is not a table")
    for key, low, high in (("pfd_reset", 50e-12, 5e-9), ("vmid", CONTROLS[0], CONTROLS[-1])):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low < value < high:
            raise LogicError(f"{corner} {key} must be a number between {low:g} and {high:g}, not {value!r}")
    try:
        frequency = np.array([[model.ring_frequency(entry, band, v) for v in CONTROLS] for band in range(BANDS)])
    except (model.ModelError, KeyError, TypeError) as error:
        raise LogicError(f"ring of {corner}: {error}") from None
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise LogicError(f"ring of {corner} stops or runs backwards in the window")
    if np.any(np.diff(frequency, axis=1) <= 0):
        raise LogicError(f"ring of {corner} does not speed up with vctrl in every band")
    if np.any(np.diff(frequency, axis=0) >= 0):
        raise LogicError(f"ring of {corner} does not slow with every band step")


def rings(data):
    """Each corner's ring curves, PFD reset and vmid from the logic bench's case file."""
    if not isinstance(data, dict) or not isinstance(data.get("source"), str) or not data["source"].strip():
        raise LogicError("the ring case file names no source")
    corners = data.get("corners")
    if not isinstance(corners, dict) or sorted(corners) != sorted(CORNERS):
        raise LogicError(f"the ring case file must hold exactly the corners {', '.join(CORNERS)}")
    for corner in CORNERS:
        check_corner(corners[corner], corner)
    return corners


def search_bands(frequency, n):
    """Every band that the binary search can end on at ratio n, from each band's frequency at vmid.

    A trial keeps its bit when it counts 32 or more feedback edges in 32 reference cycles. A count
    resolves one edge, so a ring less than one edge short of 32 can go either way, and both
    branches are followed.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise LogicError("band frequencies must be numbers") from None
    if frequency.shape != (BANDS,) or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise LogicError(f"{BANDS} positive band frequencies are needed")
    if isinstance(n, bool) or not isinstance(n, int) or n % 2 or not 16 <= n <= 32:
        raise LogicError(f"N = {n!r}: the divider makes even ratios from 16 to 32")

    def search(band, bit):
        if bit < 0:
            return {band}
        trial = band | 1 << bit
        edges = TRIAL_CYCLES * frequency[trial] / (n * REFERENCE)
        ends = set()
        if edges > TRIAL_CYCLES - 1:
            ends |= search(trial, bit - 1)
        if edges < TRIAL_CYCLES:
            ends |= search(band, bit - 1)
        return ends

    return sorted(search(0, 3))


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
