import concurrent.futures
import os
from pathlib import Path

import numpy as np

from . import margin, measure, ngspice
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parents[1]

P_CODES = (8, 16)
BANDS = range(16)
WINDOW = (0.50, 1.20)
CONTROLS = tuple(np.round(np.linspace(WINDOW[1], WINDOW[0], 4), 4))
POLE_CONTROLS = (0.50, 0.85, 1.20)
STEPS = 40
FIRST_RISE, LAST_RISE = 2, 3
HALVES = (range(0, 8), range(8, 16))
POLE_AT = 1e6
FILTER_AT = 0.5e6
LOAD_BAND = 15

# without a start-up run the ring is taken to start at the end of the sequencer's bias step
BIAS_STEP = 1.0e-6

CIRCUITS = {name: str(ROOT / path) for name, path in (
    ("tuning", "benches/tuning.cir"), ("pfdcp", "benches/pfdcp.cir"), ("divider", "benches/divider.cir"),
    ("ring", "spice/ring.spice"), ("divider_level", "spice/divider.spice"))}

PUMP_CURRENTS = {"up": "@m.xpump.xmup.msky130_fd_pr__pfet_01v8_lvt[id]",
                 "down": "@m.xpump.xmdn.msky130_fd_pr__nfet_01v8[id]",
                 "unit": "@m.xpump.xmref.msky130_fd_pr__nfet_01v8[id]"}

PFD_FIRST, PFD_EDGE, PFD_LATE, PFD_HIGH = 2e-9, 8e-9, 300e-12, 3e-9

DIVIDER_RUNS = ((16, 400e6), (32, 800e6))
DIVIDER_SETTLE, DIVIDER_MEASURED = 1.0, 2


def point_name(band, vctrl):
    return "b%02d_v%03d" % (band, round(vctrl * 1000))


def complex_wave(waves, real, imaginary):
    return waves[real] + 1j * waves[imaginary]


def fit(x, y, degree=3):
    return [float(c) for c in np.polynomial.polynomial.polyfit(x, y, degree)]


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

    def deck(self, title, names, body, control, params=""):
        lines = ["* " + title, ".include " + self.header, ".include " + self.netlist, self.kit_text(names, body)]
        lines += [params] if params else []
        lines += [".include " + CIRCUITS[name] for name in names]
        lines += [body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control,
                  "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, job):
        name, text, wave = job
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        ngspice.run(text, folder, name, wave=wave)
        return name, folder

    # ring frequency, ring current and pump unit over every band and the control window
    def ring_control(self, bands):
        # each run takes its step and length from the period just measured, scaled by the ratio seen in
        # the band before; values that outlive a run are variables, because every tran opens a new plot.
        # the first run takes its step from a fast corner and its length from a slow one
        fast, slow = 0.5e-9 * 1.07 ** bands[0], 1.1e-9 * 1.07 ** bands[0]
        lines = ["set band_ratio = 1.1", "set slack = 1.5"]
        lines += ["set step_ratio_%d = 1.3" % k for k in range(1, len(CONTROLS))]
        for band in bands:
            for bit in range(4):
                lines.append("alter vband%d dc=%g" % (bit, self.vdd if band >> bit & 1 else 0))
            for k, vctrl in enumerate(CONTROLS):
                first = band == bands[0] and k == 0
                if k == 0:
                    estimate = "%g" % slow if first else "$top_period * $band_ratio"
                else:
                    estimate = "$period * $step_ratio_%d" % k
                lines += [
                    "alter vctrl dc=%g" % vctrl,
                    "let estimate = %s" % estimate,
                    "let step = %s / %d" % ("%g" % fast if first else "estimate", STEPS),
                    "let stop = %g * estimate * $slack" % (LAST_RISE + 0.3),
                    "tran $&step $&stop 0 $&step",
                    "wrdata %s.txt v(xring.p4) v(xring.n4) i(vsense) i(vunit) v(ring_supply)"
                    % point_name(band, vctrl),
                    "meas tran edge_a when v(xring.p4)=v(xring.n4) rise=%d" % FIRST_RISE,
                    "meas tran edge_b when v(xring.p4)=v(xring.n4) rise=%d" % LAST_RISE,
                    "let measured = (edge_b - edge_a) / %d" % (LAST_RISE - FIRST_RISE),
                ]
                if k == 0:
                    if band != bands[0]:
                        lines += ["let ratio = measured / $top_period", "set band_ratio = $&ratio"]
                    lines.append("set top_period = $&measured")
                else:
                    lines += ["let ratio = measured / $period", "set step_ratio_%d = $&ratio" % k]
                lines += ["set period = $&measured", "destroy all"]
            lines.append("set slack = 1.15")
        return "\n".join(lines)

    def ring_deck(self, bands):
        body = "\n".join([".options method=trap klu",
                          ".save v(xring.p4) v(xring.n4) i(vsense) i(vunit) v(ring_supply)"])
        return self.deck("ring, bands %d to %d over the control window" % (bands[0], bands[-1]), ["ring", "tuning"],
                         body, self.ring_control(bands))

    def ring_point(self, folder, band, vctrl):
        waves = read_wrdata(os.path.join(folder, point_name(band, vctrl) + ".txt"))
        t = waves["time"]
        rises = measure.crossings(t, waves["v(xring.p4)"] - waves["v(xring.n4)"], 0.0, "rise",
                                  hysteresis=0.2 * self.vdd)
        if rises.size < LAST_RISE:
            raise measure.MeasureError("band %d at %.3f V: %d ring cycles" % (band, vctrl, rises.size))
        start, stop = rises[FIRST_RISE - 1], rises[LAST_RISE - 1]
        return {"frequency": (LAST_RISE - FIRST_RISE) / (stop - start),
                "current": measure.average_power(t, waves["i(vsense)"], 1.0, start, stop),
                "unit": measure.average_power(t, waves["i(vunit)"], 1.0, start, stop),
                "supply": measure.average_power(t, waves["v(ring_supply)"], 1.0, start, stop)}

    # pump currents, V/I pole and filter: DC and AC around the front end of the pfdcp bench
    def small_signal_deck(self):
        body = "\n".join([
            "vrefsrc refsrc 0 0",
            "vfbsrc fbsrc 0 0",
            "* the pump output and the V/I input are held at the control voltage",
            "vcontrol vctrl 0 dc 0.85 ac 1",
            "* a second filter, alone on its own source",
            "vfilter filter_in 0 dc 0.85 ac 0",
            "xfilter_ac 0 filter_in preset presetb vmid loop_filter",
            ".options klu",
        ])
        lines = ["save v(vmid) " + " ".join(PUMP_CURRENTS.values())]
        for p_code in P_CODES:
            for k in range(5):
                lines.append("alter vp%d dc=%g" % (k, self.vdd if p_code >> k & 1 else 0))
            lines += ["dc vcontrol 0.45 1.25 0.1",
                      "wrdata pump_p%02d.txt v(vmid) %s" % (p_code, " ".join(PUMP_CURRENTS.values())),
                      "destroy all"]
        lines += ["save v(ring_supply) i(vfilter) v(xfilter_ac.plate)"]
        for vctrl in POLE_CONTROLS:
            lines += ["alter vcontrol dc=%g" % vctrl, "ac dec 10 10k 100meg",
                      "let re = real(v(ring_supply))", "let im = imag(v(ring_supply))",
                      "wrdata pole_v%03d.txt re im" % round(vctrl * 100), "destroy all"]
        lines += ["alter vcontrol dc=0.85", "alter @vcontrol[acmag]=0", "alter @vfilter[acmag]=1",
                  "ac dec 10 10k 100meg",
                  "let y_re = -real(i(vfilter))", "let y_im = -imag(i(vfilter))",
                  "let plate_re = real(v(xfilter_ac.plate))", "let plate_im = imag(v(xfilter_ac.plate))",
                  "wrdata filter.txt y_re y_im plate_re plate_im"]
        return self.deck("pump currents, V/I pole and filter", ["ring", "pfdcp"], body, "\n".join(lines),
                         edge_params(16, LOAD_BAND, 0.85))

    # pfd delay and reset width, with the pump, filter and V/I of the pfdcp bench as its load
    def pwl(self, rises, high=PFD_HIGH, edge=1e-9):
        points = [(0.0, 0.0)]
        for rise in rises:
            points += [(rise, 0.0), (rise + edge, self.vdd), (rise + high, self.vdd), (rise + high + edge, 0.0)]
        return "pwl(" + " ".join("%.6e %.4g" % point for point in points) + ")"

    def pfd_deck(self):
        body = "\n".join([
            "vrefsrc refsrc 0 " + self.pwl([PFD_FIRST, PFD_EDGE]),
            "vfbsrc fbsrc 0 " + self.pwl([PFD_FIRST, PFD_EDGE + PFD_LATE]),
            ".options method=trap klu reltol=1e-4",
        ])
        control = "\n".join(["save v(ref) v(fb) v(up) v(dn)", "tran 20p %g 0 20p" % (PFD_EDGE + 4e-9),
                             "wrdata pfd.txt v(ref) v(fb) v(up) v(dn)"])
        return self.deck("pfd delay and reset", ["ring", "pfdcp"], body, control, edge_params(16, LOAD_BAND, 0.85))

    def pfd_figures(self, folder):
        waves = read_wrdata(os.path.join(folder, "pfd.txt"))
        t = waves["time"]
        window = (PFD_EDGE - 1e-9, PFD_EDGE + 4e-9)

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
        return {"up_delay": up_delay, "down_delay": down_delay, "reset": reset}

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

    def measure(self):
        """Every block deck, and the figures read from them: ring curves, pump sweeps, V/I pole, filter, delays."""
        jobs = [("ring_b%02d" % bands[0], self.ring_deck(bands), point_name(bands[-1], CONTROLS[-1]) + ".txt")
                for bands in HALVES]
        jobs += [("small_signal", self.small_signal_deck(), "filter.txt"),
                 ("pfd", self.pfd_deck(), "pfd.txt")]
        jobs += [("divider_n%d" % n, self.divider_deck(n, f), "divider.txt") for n, f in DIVIDER_RUNS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            folders = dict(pool.map(self.run, jobs))

        # ring
        points = {(b, v): self.ring_point(folders["ring_b%02d" % bands[0]], b, v)
                  for bands in HALVES for b in bands for v in CONTROLS}
        curves = {b: margin.Curve(list(CONTROLS), [points[b, v]["frequency"] for v in CONTROLS]) for b in BANDS}

        # pump
        small = folders["small_signal"]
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

        # filter at the AC point nearest the crossovers
        waves = read_wrdata(os.path.join(small, "filter.txt"))
        k = int(np.argmin(np.abs(np.log(waves["frequency"] / FILTER_AT))))
        filter_values = margin.filter_values(waves["frequency"][k], complex_wave(waves, "y_re", "y_im")[k],
                                             complex_wave(waves, "plate_re", "plate_im")[k])

        # delays
        pfd = self.pfd_figures(folders["pfd"])
        divider_delays = {n: self.divider_figures(folders["divider_n%d" % n], n, f) for n, f in DIVIDER_RUNS}

        return {"points": points, "curves": curves, "pumps": pumps, "vmid": vmid, "poles": poles,
                "filter": filter_values, "pfd": pfd, "divider_delays": divider_delays}


def edge_params(p_code, band, vpoint):
    bits = " ".join("bit%d=%d" % (k, p_code >> k & 1) for k in range(5))
    bands = " ".join("band%d=%d" % (k, band >> k & 1) for k in range(4))
    return "\n".join([".param vpoint=%g" % vpoint, ".param " + bits, ".param " + bands])


def model_parameters(blocks, corner="", bias_start=BIAS_STEP):
    """The real-number model's parameters from the block figures of Corner.measure."""
    pumps, curves, pfd = blocks["pumps"], blocks["curves"], blocks["pfd"]
    inside = (pumps[16]["vctrl"] >= WINDOW[0] - 0.05) & (pumps[16]["vctrl"] <= WINDOW[1] + 0.05)
    grid = pumps[16]["vctrl"][inside]
    units = np.mean([(pumps[p]["up"] + pumps[p]["down"])[inside] / (2 * p) for p in P_CODES], axis=0)
    mismatches = np.mean([2 * (pumps[p]["up"] - pumps[p]["down"])[inside]
                          / (pumps[p]["up"] + pumps[p]["down"])[inside] for p in P_CODES], axis=0)
    return {
        "corner": corner,
        "vmid": blocks["vmid"],
        "window": list(WINDOW),
        "rz": blocks["filter"]["rz"], "c1": blocks["filter"]["c1"], "c2": blocks["filter"]["c2"],
        "pfd_delay": max(pfd["up_delay"], pfd["down_delay"]),
        "pfd_reset": pfd["reset"],
        "divider_delay": max(blocks["divider_delays"].values()),
        "vi_pole": min(blocks["poles"]),
        "bias_start": bias_start,
        "pump_unit": {"coefficients": fit(grid, units), "low": WINDOW[0], "high": WINDOW[1]},
        "pump_mismatch": {"coefficients": fit(grid, mismatches), "low": WINDOW[0], "high": WINDOW[1]},
        "ring": [{"band": b, "coefficients": [float(c) for c in curves[b].coefficients],
                  "low": curves[b].low, "high": curves[b].high} for b in BANDS],
        "points": {
            "ring": [dict(band=b, vctrl=float(v), **blocks["points"][b, v]) for b in BANDS for v in CONTROLS],
            "pump": {str(p): {key: [float(x) for x in values] for key, values in pumps[p].items()}
                     for p in P_CODES},
            "vi_pole": [[v, f] for v, f in zip(POLE_CONTROLS, blocks["poles"])],
            "divider_delay": {str(n): d for n, d in blocks["divider_delays"].items()},
            "pfd": pfd,
        },
    }
