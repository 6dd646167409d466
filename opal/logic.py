import os
import re

import numpy as np

from opal import measure, model, ngspice

CORNERS = ("tt", "ss", "ff")
BANDS = 16
# test voltages of every band's curve: the control window's foot, middle and top
CONTROLS = (0.50, 0.85, 1.20)
REFERENCE = 25e6
TRIAL_CYCLES = 32
WINDOW_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"
# rise delay of the window's delay cell on the kit's netlist in ngspice at each sign-off corner,
# the window deck below (model bench at tt, ss and ff, commit 671b6e2); the cell is the phase
# window's half-width, and the benches that run ngspice measure it at their own corner
KIT_DELAY_NS = {"tt": 0.375, "ss": 0.295, "ff": 0.271}


class LogicError(Exception):
    pass


def window_deck(header, vdd):
    """The window's delay cell driven by a kit buffer and loaded by the next cell of its line."""
    cells = ngspice.kit_cells({"sky130_fd_sc_hd__buf_1", WINDOW_CELL}, set())
    return "\n".join([
        "* kit delay cell of the lock window, driven by a kit buffer and loaded by the next cell",
        ".include " + header,
        cells,
        "vsupply vdd 0 %g" % vdd,
        "vin in 0 pulse(0 %g 1n 100p 100p 5n 10n)" % vdd,
        "xdrive in 0 0 vdd vdd a sky130_fd_sc_hd__buf_1",
        "xcell a 0 0 vdd vdd x %s" % WINDOW_CELL,
        "xload x 0 0 vdd vdd y %s" % WINDOW_CELL,
        ".options method=trap klu",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "tran 2p 20n", "wrdata wave.txt v(a) v(x)", "quit", ".endc", ".end", ""])


def window_delay(header, folder, vdd):
    """Rise delay of one window cell at the deck's corner (s), the lock window's half-width."""
    folder = os.path.join(folder, "window")
    os.makedirs(folder, exist_ok=True)
    waves = ngspice.run(window_deck(header, vdd), folder, "window")
    return measure.edge_delay(waves["time"], waves["v(a)"], waves["v(x)"], vdd / 2)


# pll_ctrl's ref_clk and fb as the datasheet connects them, on pll_core's ref_out and fb_out. Each
# pin's net carries its route and one kit cell input for the logic's own pin.
LOGIC_REFERENCE = "ref_out"
PIN_ROUTE = 20e-15
PIN_CELL = "sky130_fd_sc_hd__buf_1"


def pin_loads(ground="vss", supply="vdd"):
    """The route and the logic's input on each of the logic's two pins, fb_out and its reference."""
    lines = []
    for net in ("fb_out", LOGIC_REFERENCE):
        lines += ["cpin_%s %s %s %g" % (net, net, ground, PIN_ROUTE),
                  "xpin_%s %s %s %s %s %s pin_%s %s" % (net, net, ground, ground, supply, supply, net, PIN_CELL)]
    return lines


# one reference edge through 50 ohm with 1 ns edges, and the divider at 800 MHz and N = 32 on fb
PATH_STOP = 40e-9
PATH_REFERENCE = 10e-9
PATH_CLOCK = 1.25e-9


def paths_deck(header, netlist, root, vdd):
    """pll_front in power-down, with the divider on its fb and the logic's pins loaded.

    The phase detector's inputs and the observation buffers switch in power-down as they do in the
    loop, so the reference and feedback paths are measured without the loop's own run.
    """
    levels = [os.path.join(root, "spice", name + ".spice") for name in ("pll_front", "divider")]
    body = [
        "vsupply vdd 0 %g" % vdd,
        "vground vss 0 0",
        "vpulse refpulse 0 pulse(0 %g %g 1n 1n %g 40n)" % (vdd, PATH_REFERENCE - 0.5e-9, 19e-9),
        "rref refpulse ref_in 50",
        "vclock clocksrc 0 pulse(0 %g 0 100p 100p %g %g)" % (vdd, PATH_CLOCK / 2 - 100e-12, PATH_CLOCK),
        "xclock clocksrc vss vss vdd vdd clk sky130_fd_sc_hd__inv_2",
        "vp4 p4 0 %g" % vdd, "vp3 p3 0 0", "vp2 p2 0 0", "vp1 p1 0 0", "vp0 p0 0 0",
        "vpreset preset 0 %g" % vdd,
        "vpd pd 0 %g" % vdd,
        "xdivider vdd vss clk p4 p3 p2 p1 p0 fb divider",
        "xfront vdd vss ref_in fb p4 p3 p2 p1 p0 preset pd vctrl ring_supply vmid refq ref_out fb_out pll_front",
    ] + pin_loads()
    texts = [open(netlist).read()] + [open(level).read() for level in levels]
    defined = set().union(*(ngspice.subcircuits(text) for text in texts))
    needed = set().union(*(ngspice.instantiated(text) for text in texts + ["\n".join(body)]))
    vectors = ["v(ref_in)", "v(xfront.ref)", "v(%s)" % LOGIC_REFERENCE, "v(fb)", "v(fb_out)"]
    vectors = list(dict.fromkeys(vectors))
    return "\n".join(["* reference and feedback paths of pll_core to the logic's pins", ".include " + header,
                      ".include " + netlist] + [".include " + level for level in levels]
                     + [ngspice.kit_cells(needed, defined)] + body
                     + [".options method=trap klu reltol=1e-4", ".control", "set num_threads=1",
                        "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
                        "tran 5p %g 0 10p" % PATH_STOP, "wrdata wave.txt " + " ".join(vectors), "quit",
                        ".endc", ".end", ""])


def path_figures(waves, vdd):
    """Delays (s) from ref_in to the phase detector's reference and to the logic's ref_clk, and from fb to fb_out."""
    needed = ["time", "v(ref_in)", "v(xfront.ref)", "v(%s)" % LOGIC_REFERENCE, "v(fb)", "v(fb_out)"]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise measure.MeasureError("the path deck wrote no " + ", ".join(missing))
    t = waves["time"]

    def after_reference(vector):
        if vector == "v(ref_in)":
            return 0.0
        delay = measure.edge_delay(t, waves["v(ref_in)"], waves[vector], vdd / 2)
        if not 0 < delay < 2e-9:
            raise measure.MeasureError("%s follows ref_in by %.0f ps" % (vector, delay * 1e12))
        return delay

    fb = measure.crossings(t, waves["v(fb)"], vdd / 2)
    out = measure.crossings(t, waves["v(fb_out)"], vdd / 2)
    out = out[out > fb[0]] if fb.size else out[:0]
    if fb.size < 2 or out.size < 2:
        raise measure.MeasureError("%d feedback edges and %d of fb_out in the path deck" % (fb.size, out.size))
    feedback = measure.delays_after(fb, out)
    if not np.all((feedback > 0) & (feedback < 2e-9)):
        raise measure.MeasureError("fb_out follows fb by %s ps" % ", ".join("%.0f" % (d * 1e12) for d in feedback))
    return {"reference": after_reference("v(xfront.ref)"), "logic_reference": after_reference("v(%s)" % LOGIC_REFERENCE),
            "feedback": float(np.median(feedback))}


def path_delays(header, netlist, root, folder, vdd):
    """The path figures of the paths deck at the header's corner."""
    folder = os.path.join(folder, "paths")
    os.makedirs(folder, exist_ok=True)
    return path_figures(ngspice.run(paths_deck(header, netlist, root, vdd), folder, "paths"), vdd)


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
