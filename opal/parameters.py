import concurrent.futures
import json
import math
import os
import re
from pathlib import Path

import numpy as np

from . import margin, measure, ngspice
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parents[1]

P_CODES = (8, 16)
BANDS = range(16)
WINDOW = (0.50, 1.20)
CONTROLS = tuple(np.round(np.linspace(WINDOW[1], WINDOW[0], 4), 4))
RING_BANDS = (0, 3, 6, 12, 15)
RING_VECTORS = ["v(xring.p4)", "v(xring.n4)", "i(vsense)", "i(vunit)", "v(ring_supply)"]
RING_SETTLE = 25e-9
RING_CYCLES = 4
RING_PROBE = 4
RING_SPEEDUP = 0.85
RING_EXTENSIONS = 36
RING_TOLERANCE = 5e-4
RING_LIMIT = 2e-6
# periods of band 0 bracketing the corners, and the rough ratio from one band to the next
RING_FASTEST, RING_SLOWEST, RING_BAND_RATIO = 0.6e-9, 2.0e-9, 1.08
POLE_CONTROLS = (0.50, 0.85, 1.20)
# steps a cycle of the first band, so the slower bands of a sweep get more; against 34 steps the
# curves read at most 0.29 % slower (band 0 at 1.20 V) and the least phase margin 0.01 deg lower,
# for 40 % less of the model bench's CPU (model bench at tt on commit 8b42273, extraction)
STEPS = 24
# the probe only sets the step, on half the steps a cycle
PROBE_STEPS = 20
POLE_AT = 1e6
FILTER_AT = 0.5e6
FILTER_CONTROL = 0.85
# the filter shorts Rz segments from P = 11 and from P = 14 on, so one code of each setting is read
RZ_SETTINGS = (8, 11, 14)
FILTER_CODES = (8, 12, 16)
LOAD_BAND = 15

# without a start-up run the ring is taken to start at the end of the sequencer's bias step
BIAS_STEP = 1.0e-6

CIRCUITS = {name: str(ROOT / path) for name, path in (
    ("tuning", "benches/tuning.cir"), ("pfdcp", "benches/pfdcp.cir"), ("pfdcp_ring", "benches/pfdcp_ring.cir"),
    ("divider", "benches/divider.cir"),
    ("ring", "spice/ring.spice"), ("divider_level", "spice/divider.spice"))}

PUMP_CURRENTS = {"up": "@m.xpump.xmup.msky130_fd_pr__pfet_01v8_lvt[id]",
                 "down": "@m.xpump.xmdn.msky130_fd_pr__nfet_01v8[id]",
                 "unit": "@m.xpump.xmref.msky130_fd_pr__nfet_01v8[id]"}

# a settling pair of edges, then pairs with the feedback on time, late and early, 6 ns apart; the
# pairs wait until the deck's ring has started, and one spacing before them must hold its charge
PFD_FIRST, PFD_SPACING, PFD_LATE, PFD_HIGH = 40e-9, 6e-9, 300e-12, 3e-9
PFD_STILL = 0.01
PFD_OFFSETS = (0.0, PFD_LATE, -PFD_LATE)
PFD_CONTROL = 0.85
PLATE_RELEASE = 1e-9

DIVIDER_RUNS = ((16, 400e6), (32, 800e6))
DIVIDER_SETTLE, DIVIDER_MEASURED = 1.0, 2


def printed(text, name):
    """The value of one vector that ngspice's print wrote as 'name = value'."""
    match = re.search(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.M)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise measure.MeasureError("no value of %s in %r" % (name, text[-200:])) from None


def band_points(points, bands=BANDS):
    """Every band's frequency at each control voltage from the bands measured there.

    The period grows with the switched capacitance, so at each control voltage it is fitted as a
    polynomial in the band code; a band measured keeps its own points.
    """
    result = {}
    for vctrl in sorted({v for _, v in points}):
        measured = sorted(b for b, v in points if v == vctrl)
        if len(measured) < 3 or measured[0] > min(bands) or measured[-1] < max(bands):
            raise measure.MeasureError("bands %s at %.3f V do not span the bands" % (measured, vctrl))
        periods = [1 / points[b, vctrl]["frequency"] for b in measured]
        fitted = np.polynomial.polynomial.polyfit(measured, periods, min(4, len(measured) - 2))
        for band in bands:
            if (band, vctrl) in points:
                result[band, vctrl] = dict(points[band, vctrl], measured=True)
            else:
                period = np.polynomial.polynomial.polyval(band, fitted)
                result[band, vctrl] = {"frequency": float(1 / period), "measured": False}
    return result


def band_copies(points, band, bands=BANDS):
    """Every band's frequency from one band measured at each control voltage, for a run that stays in it.

    The other bands are that band's curve with its period scaled by RING_BAND_RATIO a code, which
    only gives the model a table that falls with the band code.
    """
    measured = {b for b, _ in points}
    if measured != {band}:
        raise measure.MeasureError("bands %s measured, band %d alone expected" % (sorted(measured), band))
    result = {}
    for vctrl in sorted({v for _, v in points}):
        for other in bands:
            if other == band:
                result[other, vctrl] = dict(points[band, vctrl], measured=True)
            else:
                frequency = points[band, vctrl]["frequency"] / RING_BAND_RATIO ** (other - band)
                result[other, vctrl] = {"frequency": float(frequency), "measured": False}
    return result


def filter_code(p_code):
    """The code of FILTER_CODES read with the same Rz segments as P = p_code."""
    if not RZ_SETTINGS[0] <= p_code <= FILTER_CODES[-1]:
        raise measure.MeasureError("P = %d outside the divider's settings" % p_code)
    setting = sum(p_code >= first for first in RZ_SETTINGS) - 1
    return FILTER_CODES[setting]


def point_name(band, vctrl):
    return "b%02d_v%03d" % (band, round(vctrl * 1000))


def complex_wave(waves, real, imaginary):
    return waves[real] + 1j * waves[imaginary]


def fit(x, y, degree=3):
    return [float(c) for c in np.polynomial.polynomial.polyfit(x, y, degree)]


def settled(rises):
    """Whether the last three pairs of periods agree within RING_TOLERANCE.

    After a band change the shared select lines take a few ns to switch, and the ring's period
    first falls and then rises to its new value, so two pairs can agree while it turns.
    """
    if rises.size < 7:
        return False
    pairs = rises[-1::-2][:4]
    spans = pairs[:-1] - pairs[1:]
    return bool(np.all(np.abs(spans[:-1] / spans[1:] - 1) < RING_TOLERANCE))


class Corner:
    """Block decks of the model's parameters at one corner, run in folder with the signoff header and netlist."""

    def __init__(self, header, netlist, folder, vdd, jobs=2):
        self.header, self.netlist, self.folder, self.vdd, self.jobs = header, netlist, folder, vdd, jobs

    def kit_text(self, names, extra=""):
        texts = [open(CIRCUITS[name]).read() for name in names] + [extra]
        defined = ngspice.subcircuits(open(self.netlist).read())
        for text in texts:
            defined |= ngspice.subcircuits(text)
        return ngspice.kit_cells(set().union(*(ngspice.instantiated(t) for t in texts)), defined)

    def deck(self, title, names, body, control, params="", session=False):
        lines = ["* " + title, ".include " + self.header, ".include " + self.netlist, self.kit_text(names, body)]
        lines += [params] if params else []
        lines += [".include " + CIRCUITS[name] for name in names]
        lines += [body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control]
        lines += [] if session else ["quit"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, job):
        name, text, wave = job
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        ngspice.run(text, folder, name, wave=wave)
        return name, folder

    # ring frequency, ring current and pump unit: each control voltage from its own operating point,
    # the bands switched in rising order. The off units' plates settle over tens of nanoseconds from
    # the operating point, which a unit switched on leaves alone, so only the first band waits that
    # long. A process runs several control voltages in turn and reads the netlist once.
    def ring_sweep_deck(self, vctrls, bands):
        body = "\n".join([
            ".options method=trap klu",
            ".save " + " ".join(RING_VECTORS) + " v(bias_vmid)",
            "* vmid at the corner's own level, read from a second, unloaded bias",
            "xlevel vdd vss pd bias_nbias bias_pbias bias_floor bias_vmid bias_beta",
            "vfloor bias_floor 0 %g" % (self.vdd / 2),
            "* the ring's start kicks the bias's vmid for over 100 ns, so the plates are held",
            "vplate_hold plate_hold 0 dc 0.85",
            "rplate_hold plate_hold vmid 1e12",
        ])
        title = "ring at %s V, bands %s" % (" ".join("%.3f" % v for v in vctrls), " ".join(str(b) for b in bands))
        return self.deck(title, ["ring", "tuning"], body, "", session=True)

    def ring_sweep(self, vctrls, bands):
        """Every band of bands at each control voltage in turn, in one process; (vctrl, vmid, points) for each."""
        name = "ring_" + "_".join("v%03d" % round(vctrl * 1000) for vctrl in vctrls)
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        session = ngspice.Session(self.ring_sweep_deck(vctrls, bands), folder, name)
        results, record = [], {}
        try:
            session.command("op")
            vmid = printed(session.command("print v(bias_vmid)"), "v(bias_vmid)")
            if not WINDOW[0] < vmid < WINDOW[1]:
                raise measure.MeasureError("vmid from the bias at %.3f V" % vmid)
            session.command("alter vplate_hold dc=%.6g" % vmid)
            session.command("alter rplate_hold resistance=1e-3")
            for vctrl in vctrls:
                windows, wave = self.ring_bands(session, vctrl, bands)
                session.command("destroy all")
                record["%.4f" % vctrl] = windows
                t = wave["time"]
                points = {}
                for band, start, stop in windows:
                    points[band] = {"frequency": 2 / (stop - start),
                                    **{key: measure.average_power(t, wave[vector], 1.0, start, stop)
                                       for key, vector in (("current", "i(vsense)"), ("unit", "i(vunit)"),
                                                           ("supply", "v(ring_supply)"))}}
                results.append((vctrl, vmid, points))
        finally:
            session.close()
        with open(os.path.join(folder, "windows.json"), "w") as handle:
            json.dump({"vmid": vmid, "windows": record}, handle)
        return results

    def ring_bands(self, session, vctrl, bands):
        """One control voltage's bands in a paused session: the read windows and the waveform."""
        session.command("alter vctrl dc=%g" % vctrl)
        windows = []

        # a short run on a step for the fastest corner gives the first band's period, and so the step
        for bit in range(4):
            session.command("alter vband%d dc=%g" % (bit, self.vdd if bands[0] >> bit & 1 else 0))
        step = RING_FASTEST * RING_BAND_RATIO ** bands[0] / PROBE_STEPS
        session.command("tran %g %g 0 %g" % (step, RING_PROBE * RING_SLOWEST * RING_BAND_RATIO ** bands[0], step))
        rises = self.ring_rises(session.wave(RING_VECTORS[:2], "check.txt"))
        if rises.size < 3:
            raise measure.MeasureError("band %d at %.3f V: %d ring cycles in the first run"
                                       % (bands[0], vctrl, rises.size))
        period = (rises[-1] - rises[-3]) / 2
        # the ring speeds up by about a seventh while its plates settle
        step = RING_SPEEDUP * period / STEPS
        session.command("destroy all")
        switched = 0.0
        for k, band in enumerate(bands):
            for bit in range(4 if k else 0):
                session.command("alter vband%d dc=%g" % (bit, self.vdd if band >> bit & 1 else 0))
            wait = RING_SETTLE if k == 0 else RING_CYCLES * period
            if k == 0:
                session.command("stop when time > %g" % wait)
                session.command("tran %g %g 0 %g" % (step, RING_LIMIT, step))
            else:
                session.command("delete all")
                session.command("stop when time > %g" % (switched + wait))
                session.command("resume")
            for _ in range(RING_EXTENSIONS):
                wave = session.wave(RING_VECTORS[:2], "check.txt")
                rises = self.ring_rises(wave)
                rises = rises[rises > switched]
                if settled(rises):
                    break
                if rises.size > 2:
                    period = (rises[-1] - rises[-3]) / 2
                session.command("delete all")
                session.command("stop when time > %g" % (wave["time"][-1] + period))
                session.command("resume")
            else:
                raise measure.MeasureError("band %d at %.3f V: the ring did not settle within %.0f ns"
                                           % (band, vctrl, (wave["time"][-1] - switched) * 1e9))
            period = (rises[-1] - rises[-3]) / 2
            windows.append((band, rises[-3], rises[-1]))
            switched = wave["time"][-1]
        session.command("delete all")
        return windows, session.wave(RING_VECTORS, "ring_v%03d.txt" % round(vctrl * 1000))

    def ring_rises(self, wave):
        return measure.crossings(wave["time"], wave["v(xring.p4)"] - wave["v(xring.n4)"], 0.0, "rise",
                                 hysteresis=0.2 * self.vdd)

    # pump currents, V/I pole and filter: DC and AC around the front end of the pfdcp bench
    def small_signal_deck(self):
        body = "\n".join([
            "vrefsrc refsrc 0 0",
            "vfbsrc fbsrc 0 0",
            "* the pump output and the V/I input are held at the control voltage",
            "vcontrol vctrl 0 dc 0.85 ac 1",
            "* every point of these sweeps needs gmin stepping, so the direct attempt is skipped",
            ".options klu noopiter",
        ])
        lines = ["save v(vmid) " + " ".join(PUMP_CURRENTS.values())]
        for p_code in P_CODES:
            for k in range(5):
                lines.append("alter vp%d dc=%g" % (k, self.vdd if p_code >> k & 1 else 0))
            lines += ["dc vcontrol 0.45 1.25 0.1",
                      "wrdata pump_p%02d.txt v(vmid) %s" % (p_code, " ".join(PUMP_CURRENTS.values())),
                      "destroy all"]

        # the filter is read at vctrl itself, so the pump, amplifier and V/I input count in C2
        lines += ["save v(ring_supply) i(vcontrol) v(xfilter.plate)"]
        for vctrl in POLE_CONTROLS:
            lines += ["alter vcontrol dc=%g" % vctrl, "ac dec 10 10k 100meg",
                      "let re = real(v(ring_supply))", "let im = imag(v(ring_supply))",
                      "let y_re = -real(i(vcontrol))", "let y_im = -imag(i(vcontrol))",
                      "let plate_re = real(v(xfilter.plate))", "let plate_im = imag(v(xfilter.plate))",
                      "wrdata pole_v%03d.txt re im y_re y_im plate_re plate_im" % round(vctrl * 100),
                      "destroy all"]

        # the other Rz settings, at the filter's own control voltage and frequency
        for p_code in FILTER_CODES[:-1]:
            for k in range(5):
                lines.append("alter vp%d dc=%g" % (k, self.vdd if p_code >> k & 1 else 0))
            lines += ["alter vcontrol dc=%g" % FILTER_CONTROL, "ac lin 3 %g %g" % (FILTER_AT, 1.02 * FILTER_AT),
                      "let y_re = -real(i(vcontrol))", "let y_im = -imag(i(vcontrol))",
                      "let plate_re = real(v(xfilter.plate))", "let plate_im = imag(v(xfilter.plate))",
                      "wrdata filter_p%02d.txt y_re y_im plate_re plate_im" % p_code, "destroy all"]
        return self.deck("pump currents, V/I pole and filter", ["ring", "pfdcp", "pfdcp_ring"], body,
                         "\n".join(lines), edge_params(16, LOAD_BAND, 0.85, hold=False))

    # pfd delay and reset width, with the pump, filter and V/I of the pfdcp bench as its load
    def pwl(self, rises, high=PFD_HIGH, edge=1e-9):
        points = [(0.0, 0.0)]
        for rise in rises:
            points += [(rise, 0.0), (rise + edge, self.vdd), (rise + high, self.vdd), (rise + high + edge, 0.0)]
        return "pwl(" + " ".join("%.6e %.4g" % point for point in points) + ")"

    def pfd_edges(self):
        ref = [PFD_FIRST + k * PFD_SPACING for k in range(len(PFD_OFFSETS) + 1)]
        fb = [ref[0]] + [edge + offset for edge, offset in zip(ref[1:], PFD_OFFSETS)]
        return ref, fb

    def pfd_deck(self):
        ref, fb = self.pfd_edges()
        body = "\n".join([
            "vrefsrc refsrc 0 " + self.pwl(ref),
            "vfbsrc fbsrc 0 " + self.pwl(fb),
            ".options method=trap klu reltol=1e-4",
        ])
        vectors = "v(ref) v(fb) v(up) v(dn) v(vctrl) v(xfilter.plate)"
        control = "\n".join(["save " + vectors, "tran 20p %g 0 20p" % (ref[-1] + PFD_SPACING),
                             "wrdata pfd.txt " + vectors])
        return self.deck("pfd delay, reset and static phase offset", ["ring", "pfdcp", "pfdcp_ring"], body,
                         control, edge_params(16, LOAD_BAND, PFD_CONTROL, hold=True))

    def pfd_figures(self, folder, filter_values):
        """Delays and reset on the late pair; the static phase error from the charge of each pair."""
        waves = read_wrdata(os.path.join(folder, "pfd.txt"))
        t = waves["time"]
        ref, _ = self.pfd_edges()
        late = ref[1 + PFD_OFFSETS.index(PFD_LATE)]
        window = (late - 1e-9, late + 4e-9)

        def first(vector, edge="rise"):
            times = measure.crossings(t, waves[vector], self.vdd / 2, edge)
            times = times[(times > window[0]) & (times < window[1])]
            if times.size == 0:
                raise measure.MeasureError("no %s edge of %s after %.1f ns" % (edge, vector, window[0] * 1e9))
            return times[0]

        up_delay = first("v(up)") - first("v(ref)")
        down_delay = first("v(dn)") - first("v(fb)")
        reset = measure.pulse_overlap(t, waves["v(up)"], waves["v(dn)"], self.vdd / 2, *window)
        if not (0 < up_delay < 2e-9 and 0 < down_delay < 2e-9 and reset > 0):
            raise measure.MeasureError("pfd delays %.0f and %.0f ps, reset %.0f ps"
                                       % (up_delay * 1e12, down_delay * 1e12, reset * 1e12))

        # charge on the filter between the pairs, where no pulse is active
        charge = filter_values["c1"] * waves["v(xfilter.plate)"] + filter_values["c2"] * waves["v(vctrl)"]
        quiet = [edge - 1e-9 for edge in ref[1:]] + [ref[-1] + PFD_SPACING - 1e-9]
        levels = [measure.sample(t, charge, when) for when in quiet]
        zero, late_drift, early = np.diff(levels)

        # the ring leaves its operating point a few ns in and moves the filter's charge for about 15 ns
        # through the v2i, which a pair in that time counts as its own
        before = measure.sample(t, charge, ref[0] - 1e-9) - measure.sample(t, charge, ref[0] - 1e-9 - PFD_SPACING)
        if abs(before) > PFD_STILL * (late_drift - early):
            raise measure.MeasureError("filter charge moved %.3f fC in the spacing before the pairs"
                                       % (before * 1e15))
        static = measure.static_phase_error(zero, late_drift, early, PFD_LATE)
        return {"up_delay": up_delay, "down_delay": down_delay, "reset": reset, "static": static,
                "charges": [float(zero), float(late_drift), float(early)]}

    # divider delay from the clock edge to fb, at the two ends of the range
    def divider_deck(self, n, frequency):
        period = round(1 / frequency, 15)
        edge = round(min(0.15 * period, 100e-12), 15)
        step = round(period / 45, 16)
        p_code = n // 2
        params = "\n".join([".include " + CIRCUITS["divider_level"],
                            ".param period=%.6g edge=%.6g" % (period, edge),
                            ".param " + " ".join("bit%d=%d" % (k, p_code >> k & 1) for k in range(5))])
        stop = (DIVIDER_SETTLE + DIVIDER_MEASURED + 0.1) * n * period
        control = "\n".join(["save v(clk) v(fb)", "tran %.6g %.6g 0 %.6g" % (step, stop, step),
                             "wrdata divider.txt v(clk) v(fb)"])
        return self.deck("divider delay, n = %d" % n, ["divider"], ".options method=trap klu", control, params)

    def divider_figures(self, folder, n, frequency):
        waves = read_wrdata(os.path.join(folder, "divider.txt"))
        t = waves["time"]
        clk = measure.crossings(t, waves["v(clk)"], self.vdd / 2)
        fb = measure.crossings(t, waves["v(fb)"], self.vdd / 2)
        fb = fb[fb > DIVIDER_SETTLE * n / frequency]
        if fb.size < DIVIDER_MEASURED:
            raise measure.MeasureError("divider n = %d: %d feedback edges" % (n, fb.size))
        if measure.count_errors(clk, fb, n):
            raise measure.MeasureError("divider n = %d miscounts at %.0f MHz" % (n, frequency / 1e6))
        return float(np.mean(measure.delays_after(clk, fb)))

    def run_decks(self, bands, dividers, extra):
        """Ring sweeps, block decks and the callables of extra in one pool: (sweeps, folders, extra's results)."""
        pfd = ("pfd", self.pfd_deck(), "pfd.txt")
        jobs = [("small_signal", self.small_signal_deck(), "pole_v%03d.txt" % round(POLE_CONTROLS[-1] * 100))]
        jobs += [("divider_n%d" % n, self.divider_deck(n, f), "divider.txt") for n, f in dividers]

        # every control voltage has its own process whatever the pool size, so the figures do not
        # depend on it. The pfd deck runs about as long as a control voltage and is queued first, so
        # that the short decks run beside the last ring sweep.
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, self.jobs)) as pool:
            others = [pool.submit(self.run, pfd)]
            sweeps = [pool.submit(self.ring_sweep, (vctrl,), bands) for vctrl in CONTROLS]
            others += [pool.submit(self.run, job) for job in jobs]
            extras = {name: pool.submit(task) for name, task in extra.items()}
            sweeps = [result for future in sweeps for result in future.result()]
            folders = dict(future.result() for future in others)
            extras = {name: future.result() for name, future in extras.items()}
        return sweeps, folders, extras

    def measure(self, bands=RING_BANDS, ratios=(16, 32), extra=None):
        """Every block deck, and the figures read from them: ring curves, pump sweeps, V/I pole, filter, delays.

        The ring runs the given bands, and the others are filled in from them, or copied from a band
        measured alone. The callables of extra run in the same pool, and their results come back under
        "extra".
        """
        bands = tuple(sorted(set(bands)))
        dividers = [(n, f) for n, f in DIVIDER_RUNS if n in ratios]
        sweeps, folders, extras = self.run_decks(bands, dividers, extra or {})

        # ring
        measured = {(b, v): point for v, _, found in sweeps for b, point in found.items()}
        points = band_points(measured) if len(bands) > 1 else band_copies(measured, bands[0])
        curves = {b: margin.Curve(list(CONTROLS), [points[b, v]["frequency"] for v in CONTROLS]) for b in BANDS}
        ring_vmid = float(np.mean([vmid for _, vmid, _ in sweeps]))

        front = self.front_figures(folders["small_signal"], folders["pfd"])
        divider_delays = {n: self.divider_figures(folders["divider_n%d" % n], n, f) for n, f in dividers}
        return {"points": points, "curves": curves, "ring_vmid": ring_vmid, "divider_delays": divider_delays,
                "extra": extras, **front}

    def front_figures(self, small, pfd_folder):
        """Pump sweeps, V/I pole, filter and PFD figures from the small-signal and PFD decks' folders."""
        # pump
        pumps = {}
        for p_code in P_CODES:
            waves = read_wrdata(os.path.join(small, "pump_p%02d.txt" % p_code))
            pumps[p_code] = {"vctrl": waves["v-sweep"],
                             **{key: np.abs(waves[vector]) for key, vector in PUMP_CURRENTS.items()}}
        vmid = float(np.interp(0.85, waves["v-sweep"], waves["v(vmid)"]))

        # V/I pole at three control voltages
        poles = []
        for vctrl in POLE_CONTROLS:
            waves = read_wrdata(os.path.join(small, "pole_v%03d.txt" % round(vctrl * 100)))
            poles.append(margin.single_pole(waves["frequency"], complex_wave(waves, "re", "im"), POLE_AT))

        # filter at the AC point nearest the crossovers, at the control voltage nearest the lock points,
        # in each Rz setting; the V/I sweeps ran at the last code
        filters = {}
        for p_code in FILTER_CODES:
            if p_code == FILTER_CODES[-1]:
                waves = read_wrdata(os.path.join(small, "pole_v%03d.txt" % round(FILTER_CONTROL * 100)))
            else:
                waves = read_wrdata(os.path.join(small, "filter_p%02d.txt" % p_code))
            k = int(np.argmin(np.abs(np.log(waves["frequency"] / FILTER_AT))))
            if abs(math.log(waves["frequency"][k] / FILTER_AT)) > 0.05:
                raise measure.MeasureError("filter at P = %d read at %g Hz" % (p_code, waves["frequency"][k]))
            filters[p_code] = margin.filter_values(waves["frequency"][k], complex_wave(waves, "y_re", "y_im")[k],
                                                   complex_wave(waves, "plate_re", "plate_im")[k])

        # the pfd deck runs at P = 16
        return {"pumps": pumps, "vmid": vmid, "poles": poles, "filters": filters,
                "pfd": self.pfd_figures(pfd_folder, filters[16])}


def edge_params(p_code, band, vpoint, hold=True):
    # hold: the filter plates start at vpoint, held by the bench's switches until PLATE_RELEASE;
    # an AC or DC deck leaves them open
    bits = " ".join("bit%d=%d" % (k, p_code >> k & 1) for k in range(5))
    bands = " ".join("band%d=%d" % (k, band >> k & 1) for k in range(4))
    return "\n".join([".param vpoint=%g release=%g hold=%d" % (vpoint, PLATE_RELEASE, hold),
                      ".param " + bits, ".param " + bands])


def model_parameters(blocks, corner="", bias_start=BIAS_STEP):
    """The real-number model's parameters from the block figures of Corner.measure."""
    pumps, curves, pfd = blocks["pumps"], blocks["curves"], blocks["pfd"]
    inside = (pumps[16]["vctrl"] >= WINDOW[0] - 0.05) & (pumps[16]["vctrl"] <= WINDOW[1] + 0.05)
    grid = pumps[16]["vctrl"][inside]
    # the pump is P units and a small base current, so the two settings give both exactly
    low, high = P_CODES
    means = {p: (pumps[p]["up"] + pumps[p]["down"])[inside] / 2 for p in P_CODES}
    units = (means[high] - means[low]) / (high - low)
    bases = means[low] - low * units
    mismatches = np.mean([2 * (pumps[p]["up"] - pumps[p]["down"])[inside]
                          / (pumps[p]["up"] + pumps[p]["down"])[inside] for p in P_CODES], axis=0)
    # the model's own static phase error is -skew - mismatch x reset, so skew takes the rest of the
    # measured error (charge injection and path skew)
    mismatch_fit = fit(grid, mismatches)
    skew = -(pfd["static"] + np.polynomial.polynomial.polyval(PFD_CONTROL, mismatch_fit) * pfd["reset"])
    return {
        "corner": corner,
        "vmid": blocks["vmid"],
        "window": list(WINDOW),
        "filters": [dict(first=first, **blocks["filters"][code]) for first, code in zip(RZ_SETTINGS, FILTER_CODES)],
        "pfd_delay": max(pfd["up_delay"], pfd["down_delay"]),
        "pfd_skew": skew,
        "pfd_reset": pfd["reset"],
        "divider_delay": max(blocks["divider_delays"].values()),
        "vi_pole": min(blocks["poles"]),
        "bias_start": bias_start,
        "pump_unit": {"coefficients": fit(grid, units), "low": WINDOW[0], "high": WINDOW[1]},
        "pump_base": {"coefficients": fit(grid, bases), "low": WINDOW[0], "high": WINDOW[1]},
        "pump_mismatch": {"coefficients": mismatch_fit, "low": WINDOW[0], "high": WINDOW[1]},
        "ring": [{"band": b, "coefficients": [float(c) for c in curves[b].coefficients],
                  "low": curves[b].low, "high": curves[b].high} for b in BANDS],
        "points": {
            "ring": [dict(band=b, vctrl=float(v), **blocks["points"][b, v]) for b in BANDS for v in CONTROLS],
            "pump": {str(p): {key: [float(x) for x in values] for key, values in pumps[p].items()}
                     for p in P_CODES},
            "vi_pole": [[v, f] for v, f in zip(POLE_CONTROLS, blocks["poles"])],
            "divider_delay": {str(n): d for n, d in blocks["divider_delays"].items()},
            "pfd": pfd,
            "ring_vmid": blocks.get("ring_vmid"),
        },
    }


def front_end(corner):
    """Pump sweeps, V/I pole, filter and pfd figures of Corner.measure alone, for a run whose ring
    curve and divider delay come from its own decks."""
    jobs = [("small_signal", corner.small_signal_deck(), "pole_v%03d.txt" % round(POLE_CONTROLS[-1] * 100)),
            ("pfd", corner.pfd_deck(), "pfd.txt")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=corner.jobs) as pool:
        folders = dict(pool.map(corner.run, jobs))
    return corner.front_figures(folders["small_signal"], folders["pfd"])
