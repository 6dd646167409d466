#!/usr/bin/env python3
import concurrent.futures
import json
import os
import resource
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from opal import margin, measure, model, ngspice  # noqa: E402
from opal.waves import read_wrdata  # noqa: E402

FREF = 25e6
RATIOS = range(16, 33, 2)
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
JOBS = 2

# the ring is taken to start at the end of the sequencer's bias step, the latest it may; the
# start-up bench shows it settled within that step
BIAS_STEP = 1.0e-6
COLD_RATIOS = (16, 32)

HEADER, NETLIST, FOLDER, VDD = ngspice.environment("model")
CIRCUITS = {name: os.path.join(ROOT, path) for name, path in (
    ("tuning", "benches/tuning.cir"), ("pfdcp", "benches/pfdcp.cir"), ("divider", "benches/divider.cir"),
    ("ring", "spice/ring.spice"), ("divider_level", "spice/divider.spice"))}


def kit_text(names, extra=""):
    texts = [open(CIRCUITS[name]).read() for name in names] + [extra]
    defined = ngspice.subcircuits(open(NETLIST).read())
    for text in texts:
        defined |= ngspice.subcircuits(text)
    return ngspice.kit_cells(set().union(*(ngspice.instantiated(t) for t in texts)), defined)


def deck(title, names, body, control, params=""):
    lines = ["* " + title, ".include " + HEADER, ".include " + NETLIST, kit_text(names, body)]
    lines += [params] if params else []
    lines += [".include " + CIRCUITS[name] for name in names]
    lines += [body, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control,
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(job):
    name, text, wave = job
    folder = os.path.join(FOLDER, name)
    os.makedirs(folder, exist_ok=True)
    ngspice.run(text, folder, name, wave=wave)
    return name, folder


# ring frequency, ring current and pump unit over every band and the control window
def point_name(band, vctrl):
    return "b%02d_v%03d" % (band, round(vctrl * 1000))


def ring_control(bands):
    # each run takes its step and length from the period just measured, scaled by the ratio seen in
    # the band before; values that outlive a run are variables, because every tran opens a new plot.
    # the first run takes its step from a fast corner and its length from a slow one
    fast, slow = 0.5e-9 * 1.07 ** bands[0], 1.1e-9 * 1.07 ** bands[0]
    lines = ["set band_ratio = 1.1", "set slack = 1.5"]
    lines += ["set step_ratio_%d = 1.3" % k for k in range(1, len(CONTROLS))]
    for band in bands:
        for bit in range(4):
            lines.append("alter vband%d dc=%g" % (bit, VDD if band >> bit & 1 else 0))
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
                "wrdata %s.txt v(xring.p4) v(xring.n4) i(vsense) i(vunit) v(ring_supply)" % point_name(band, vctrl),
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


def ring_deck(bands):
    body = "\n".join([".options method=trap klu",
                      ".save v(xring.p4) v(xring.n4) i(vsense) i(vunit) v(ring_supply)"])
    return deck("ring, bands %d to %d over the control window" % (bands[0], bands[-1]), ["ring", "tuning"], body,
                ring_control(bands))


def ring_point(folder, band, vctrl):
    waves = read_wrdata(os.path.join(folder, point_name(band, vctrl) + ".txt"))
    t = waves["time"]
    rises = measure.crossings(t, waves["v(xring.p4)"] - waves["v(xring.n4)"], 0.0, "rise", hysteresis=0.2 * VDD)
    if rises.size < LAST_RISE:
        raise measure.MeasureError("band %d at %.3f V: %d ring cycles" % (band, vctrl, rises.size))
    start, stop = rises[FIRST_RISE - 1], rises[LAST_RISE - 1]
    return {"frequency": (LAST_RISE - FIRST_RISE) / (stop - start),
            "current": measure.average_power(t, waves["i(vsense)"], 1.0, start, stop),
            "unit": measure.average_power(t, waves["i(vunit)"], 1.0, start, stop),
            "supply": measure.average_power(t, waves["v(ring_supply)"], 1.0, start, stop)}


# pump currents, V/I pole and filter: DC and AC around the front end of the pfdcp bench
PUMP_CURRENTS = {"up": "@m.xpump.xmup.msky130_fd_pr__pfet_01v8_lvt[id]",
                 "down": "@m.xpump.xmdn.msky130_fd_pr__nfet_01v8[id]",
                 "unit": "@m.xpump.xmref.msky130_fd_pr__nfet_01v8[id]"}


def edge_params(p_code, band, vpoint):
    bits = " ".join("bit%d=%d" % (k, p_code >> k & 1) for k in range(5))
    bands = " ".join("band%d=%d" % (k, band >> k & 1) for k in range(4))
    return "\n".join([".param vpoint=%g" % vpoint, ".param " + bits, ".param " + bands])


def small_signal_deck():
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
            lines.append("alter vp%d dc=%g" % (k, VDD if p_code >> k & 1 else 0))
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
    return deck("pump currents, V/I pole and filter", ["ring", "pfdcp"], body, "\n".join(lines),
                edge_params(16, LOAD_BAND, 0.85))


def complex_wave(waves, real, imaginary):
    return waves[real] + 1j * waves[imaginary]


# pfd delay and reset width, with the pump, filter and V/I of the pfdcp bench as its load
PFD_FIRST, PFD_EDGE, PFD_LATE, PFD_HIGH = 2e-9, 8e-9, 300e-12, 3e-9


def pwl(rises, high=PFD_HIGH, edge=1e-9):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, VDD), (rise + high, VDD), (rise + high + edge, 0.0)]
    return "pwl(" + " ".join("%.6e %.4g" % point for point in points) + ")"


def pfd_deck():
    body = "\n".join([
        "vrefsrc refsrc 0 " + pwl([PFD_FIRST, PFD_EDGE]),
        "vfbsrc fbsrc 0 " + pwl([PFD_FIRST, PFD_EDGE + PFD_LATE]),
        ".options method=trap klu reltol=1e-4",
    ])
    control = "\n".join(["save v(ref) v(fb) v(up) v(dn)", "tran 20p %g 0 20p" % (PFD_EDGE + 4e-9),
                         "wrdata pfd.txt v(ref) v(fb) v(up) v(dn)"])
    return deck("pfd delay and reset", ["ring", "pfdcp"], body, control, edge_params(16, LOAD_BAND, 0.85))


def pfd_figures(folder):
    waves = read_wrdata(os.path.join(folder, "pfd.txt"))
    t = waves["time"]
    window = (PFD_EDGE - 1e-9, PFD_EDGE + 4e-9)

    def first(vector, edge="rise"):
        times = measure.crossings(t, waves[vector], VDD / 2, edge)
        times = times[(times > window[0]) & (times < window[1])]
        if times.size == 0:
            raise measure.MeasureError("no %s edge of %s after %.1f ns" % (edge, vector, window[0] * 1e9))
        return times[0]

    up_delay = first("v(up)") - first("v(ref)")
    down_delay = first("v(dn)") - first("v(fb)")
    reset = measure.pulse_overlap(t, waves["v(up)"], waves["v(dn)"], VDD / 2, *window)
    if not (0 < up_delay < 2e-9 and 0 < down_delay < 2e-9 and reset > 0):
        raise measure.MeasureError("pfd delays %.0f and %.0f ps, reset %.0f ps"
                                   % (up_delay * 1e12, down_delay * 1e12, reset * 1e12))
    return {"up_delay": up_delay, "down_delay": down_delay, "reset": reset}


# divider delay from the clock edge to fb, at the two ends of the range
DIVIDER_RUNS = ((16, 400e6), (32, 800e6))
DIVIDER_SETTLE, DIVIDER_MEASURED = 1.0, 2


def divider_deck(n, frequency):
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
    return deck("divider delay, n = %d" % n, ["divider"], ".options method=trap klu", control, params)


def divider_figures(folder, n, frequency):
    waves = read_wrdata(os.path.join(folder, "divider.txt"))
    t = waves["time"]
    clk = measure.crossings(t, waves["v(clk)"], VDD / 2)
    fb = measure.crossings(t, waves["v(fb)"], VDD / 2)
    fb = fb[fb > DIVIDER_SETTLE * n / frequency]
    if fb.size < DIVIDER_MEASURED:
        raise measure.MeasureError("divider n = %d: %d feedback edges" % (n, fb.size))
    if measure.count_errors(clk, fb, n):
        raise measure.MeasureError("divider n = %d miscounts at %.0f MHz" % (n, frequency / 1e6))
    return float(np.mean(measure.delays_after(clk, fb)))


def fit(x, y, degree=3):
    return [float(c) for c in np.polynomial.polynomial.polyfit(x, y, degree)]


def main():
    jobs = [("ring_b%02d" % bands[0], ring_deck(bands), point_name(bands[-1], CONTROLS[-1]) + ".txt")
            for bands in HALVES]
    jobs += [("small_signal", small_signal_deck(), "filter.txt"),
            ("pfd", pfd_deck(), "pfd.txt")]
    jobs += [("divider_n%d" % n, divider_deck(n, f), "divider.txt") for n, f in DIVIDER_RUNS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        folders = dict(pool.map(run, jobs))

    # ring
    points = {(b, v): ring_point(folders["ring_b%02d" % bands[0]], b, v)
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

    # V/I pole at three control voltages, interpolated between them
    poles = []
    for vctrl in POLE_CONTROLS:
        waves = read_wrdata(os.path.join(small, "pole_v%03d.txt" % round(vctrl * 100)))
        poles.append(margin.single_pole(waves["frequency"], complex_wave(waves, "re", "im"), POLE_AT))

    def pole(v):
        return float(np.interp(v, POLE_CONTROLS, poles))

    # filter at the AC point nearest the crossovers
    waves = read_wrdata(os.path.join(small, "filter.txt"))
    k = int(np.argmin(np.abs(np.log(waves["frequency"] / FILTER_AT))))
    filter_values = margin.filter_values(waves["frequency"][k], complex_wave(waves, "y_re", "y_im")[k],
                                         complex_wave(waves, "plate_re", "plate_im")[k])

    # delays
    pfd = pfd_figures(folders["pfd"])
    pfd_delay = max(pfd["up_delay"], pfd["down_delay"])
    divider_delays = {n: divider_figures(folders["divider_n%d" % n], n, f) for n, f in DIVIDER_RUNS}
    divider_delay = max(divider_delays.values())

    # loop equations at every lock point
    lock = margin.lock_points(curves, FREF, RATIOS)
    common = dict(fref=FREF, delay=divider_delay + pfd_delay, **filter_values)
    rows = margin.margins(lock, pumps, common, pole)
    worst = margin.worst(rows)

    # parameters of the real-number model
    inside = (pumps[16]["vctrl"] >= WINDOW[0] - 0.05) & (pumps[16]["vctrl"] <= WINDOW[1] + 0.05)
    grid = pumps[16]["vctrl"][inside]
    units = np.mean([(pumps[p]["up"] + pumps[p]["down"])[inside] / (2 * p) for p in P_CODES], axis=0)
    mismatches = np.mean([2 * (pumps[p]["up"] - pumps[p]["down"])[inside] / (pumps[p]["up"] + pumps[p]["down"])[inside]
                          for p in P_CODES], axis=0)
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vmid": vmid,
        "window": list(WINDOW),
        "rz": filter_values["rz"], "c1": filter_values["c1"], "c2": filter_values["c2"],
        "pfd_delay": pfd_delay,
        "pfd_reset": pfd["reset"],
        "divider_delay": divider_delay,
        "vi_pole": min(poles),
        "pump_unit": {"coefficients": fit(grid, units), "low": WINDOW[0], "high": WINDOW[1]},
        "pump_mismatch": {"coefficients": fit(grid, mismatches), "low": WINDOW[0], "high": WINDOW[1]},
        "ring": [{"band": b, "coefficients": [float(c) for c in curves[b].coefficients],
                  "low": curves[b].low, "high": curves[b].high} for b in BANDS],
        "points": {
            "ring": [dict(band=b, vctrl=float(v), **points[b, v]) for b in BANDS for v in CONTROLS],
            "pump": {str(p): {key: [float(x) for x in values] for key, values in pumps[p].items()}
                     for p in P_CODES},
            "vi_pole": [[v, f] for v, f in zip(POLE_CONTROLS, poles)],
            "divider_delay": {str(n): d for n, d in divider_delays.items()},
            "pfd": pfd,
        },
        "lock_points": rows,
    }
    with open(os.path.join(FOLDER, "model_parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)

    print("# block measurements (schematic)")
    print("rz_kohm = %.3f" % (filter_values["rz"] / 1e3))
    print("c1_pf = %.2f" % (filter_values["c1"] * 1e12))
    print("c2_pf = %.3f" % (filter_values["c2"] * 1e12))
    print("vmid_v = %.4f" % vmid)
    print("pfd_up_delay_ps = %.1f" % (pfd["up_delay"] * 1e12))
    print("pfd_down_delay_ps = %.1f" % (pfd["down_delay"] * 1e12))
    print("pfd_reset_ps = %.1f" % (pfd["reset"] * 1e12))
    for n, delay in divider_delays.items():
        print("divider_delay_n%d_ps = %.1f" % (n, delay * 1e12))
    for v, f in zip(POLE_CONTROLS, poles):
        print("vi_pole_v%03d_mhz = %.2f" % (round(v * 100), f / 1e6))
    for b in BANDS:
        print("ring_b%02d_low_mhz = %.1f" % (b, curves[b].frequency[0] / 1e6))
        print("ring_b%02d_high_mhz = %.1f" % (b, curves[b].frequency[-1] / 1e6))
    print("# loop equations at every band that locks each N")
    for n in RATIOS:
        row = margin.worst([r for r in rows if r["n"] == n])
        print("margin_n%d_deg = %.2f" % (n, row["margin"]))
        print("margin_n%d_band = %d" % (n, row["band"]))
        print("crossover_n%d_mhz = %.3f" % (n, row["crossover"] / 1e6))
    print("lock_points = %d" % len(rows))
    print("mismatch_pct = %.2f" % (100 * max(abs(r["mismatch"]) for r in rows)))
    print("worst_n = %d" % worst["n"])
    print("worst_band = %d" % worst["band"])
    print("worst_vctrl_v = %.3f" % worst["vctrl"])
    print("worst_kvco_mhz_per_v = %.1f" % (worst["kvco"] / 1e6))
    print("worst_icp_ua = %.3f" % (worst["icp"] * 1e6))
    print("worst_vi_pole_mhz = %.2f" % (worst["vi_pole"] / 1e6))
    print("worst_crossover_mhz = %.4f" % (worst["crossover"] / 1e6))
    print("loop_delay_ps = %.1f" % (common["delay"] * 1e12))
    print("phase_margin_deg = %.2f" % worst["margin"])

    # cold start of the logic with the model from these parameters
    print("# cold start: the logic with the real-number model, from reset")
    print("bias_start_us = %.3f" % (BIAS_STEP * 1e6))
    cold = {}
    for n in COLD_RATIOS:
        cold[n] = model.cold_lock(dict(parameters, bias_start=BIAS_STEP), n,
                                  folder=os.path.join(FOLDER, "cold_n%d" % n))
        print("lock_n%d_us = %.3f" % (n, cold[n]["lock_time"] * 1e6))
        print("lock_n%d_band = %d" % (n, cold[n]["band"]))
    print("lock_time_us = %.3f" % (max(result["lock_time"] for result in cold.values()) * 1e6))
    print("simulation_cpu_minutes = %.2f" % (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, model.ModelError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
