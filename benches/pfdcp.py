#!/usr/bin/env python3
import concurrent.futures
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from opal import measure, ngspice  # noqa: E402
from opal.waves import read_wrdata  # noqa: E402

PERIOD = 40e-9
EDGE = 1e-9
FIRST = 5e-9
SETTLE = 20e-9
RELEASE = 1e-9
OFFSET = 300e-12
RATIOS = (8, 16)
POINTS = (0.50, 0.675, 0.85, 1.025, 1.20)
BAND = 15
C1_UNITS, C2_UNITS = 91, 7
JOBS = int(os.environ.get("OPAL_JOBS", "2"))

# the ring costs nearly all of a point's time but hardly reaches the pump, whose unit current has
# its own branch of the V/I mirror, so every point runs without it and a ring deck repeats three
RING_POINTS = ((8, 0.50), (8, 0.85), (8, 1.20))

# mismatch moves the errors of the points apart by up to 82 ps (seed 7), so a sample runs every
# control voltage at P = 8, and the ring at the cheapest of them
SAMPLE = bool(os.environ.get("SIGNOFF_SEED"))
SAMPLE_POINTS = tuple((8, point) for point in POINTS)
SAMPLE_RING_POINTS = ((8, 0.50),)

# one settling edge, then the zero-offset edge with a whole reference cycle for the pump's leakage,
# then fb late (up wider) and fb early (dn wider)
# the late and early edges need only the pump's charge, so they take short windows and the zero
# edge's drift over a short window of the same placement is subtracted from theirs
LEAD = 10e-9
SLOPE_LEAD = 3e-9
SLOPE_WINDOW = 10e-9


HEADER, NETLIST, FOLDER, VDD = ngspice.environment("pfdcp")
CIRCUIT = os.path.join(ROOT, "benches", "pfdcp.cir")
RING_CIRCUIT = os.path.join(ROOT, "benches", "pfdcp_ring.cir")
RING = os.path.join(ROOT, "spice", "ring.spice")
ZERO = FIRST + SETTLE
LATE = ZERO + PERIOD - LEAD + SLOPE_LEAD
EARLY = LATE + SLOPE_WINDOW

# the run ends five of its longest steps after the last window closes, since only the final steps
# see the stop
STOP = EARLY - SLOPE_LEAD + SLOPE_WINDOW + 0.5e-9
REFERENCE = np.array([FIRST, ZERO, LATE, EARLY])
FEEDBACK = REFERENCE + np.array([0.0, 0.0, OFFSET, -OFFSET])

UP_CURRENT = "@m.xpump.xmup.msky130_fd_pr__pfet_01v8_lvt[id]"
DOWN_CURRENT = "@m.xpump.xmdn.msky130_fd_pr__nfet_01v8[id]"
UNIT_CURRENT = "@m.xpump.xmref.msky130_fd_pr__nfet_01v8[id]"
VECTORS = ["v(vctrl)", "v(xfilter.plate)", "v(up)", "v(dn)", "v(replica)", "v(vmid)", "i(vana)",
           UP_CURRENT, DOWN_CURRENT, UNIT_CURRENT]
RING_VECTORS = VECTORS + ["v(clk)"]

# a ring left to start from its balanced operating point did so at about 16 ns at ss, 1.71 V and
# -40 C, and its start moved the filter by up to 0.3 mV inside the zero edge's windows. The first
# stage starts unbalanced, so the ring runs from t = 0 under the plates' hold, and a ring deck
# fails if its clock has not risen by the time the zero edge's long window opens
RING_START = ".ic v(xring.p1)=%g v(xring.n1)=0" % (VDD / 2)


def kit_text():
    texts = [open(path).read() for path in (NETLIST, RING, CIRCUIT, RING_CIRCUIT)]
    defined = set().union(*(ngspice.subcircuits(t) for t in texts))
    needed = set().union(*(ngspice.instantiated(t) for t in texts))
    return ngspice.kit_cells(needed, defined)


KIT = os.path.join(FOLDER, "pfdcp_kit.spice")
with open(KIT, "w") as handle:
    handle.write(kit_text())


def pwl(rises):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + min(SETTLE, SLOPE_WINDOW) / 2
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return "pwl(" + " ".join("%.6e %.4g" % point for point in points) + ")"


def label(ratio, point):
    return "p%d_v%03d" % (ratio, round(point * 100))


def deck(points, ring):
    """One deck for a chain of (ratio, vctrl) points, a transient each, the circuit expanded once."""
    band = [(BAND >> k) & 1 for k in range(4)]
    lines = [
        "pfd and charge pump%s, %d points from p = %d, vctrl = %.3f V"
        % (" with the ring" if ring else "", len(points), *points[0]),
        ".include " + HEADER,
        ".include " + NETLIST,
        ".include " + KIT,
        ".param vpoint=%g release=%g hold=1" % (points[0][1], RELEASE),
        ".param " + " ".join("bit%d=0" % k for k in range(5)),
        ".param " + " ".join("band%d=%d" % (k, band[k]) for k in range(4)),
        ".include " + CIRCUIT,
    ]
    vectors = RING_VECTORS if ring else VECTORS
    if ring:
        lines += [".include " + RING, ".include " + RING_CIRCUIT, RING_START]
    lines += [
        "vrefsrc refsrc 0 " + pwl(REFERENCE),
        "vfbsrc fbsrc 0 " + pwl(FEEDBACK),
        ".options method=trap klu reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
    ]
    for ratio, point in points:
        bits = [(ratio >> k) & 1 for k in range(5)]
        lines += ["alter vp%d dc=%g" % (k, VDD * bits[k]) for k in range(5)]
        lines += [
            "alter vset dc=%g" % point,
            "tran 100p %.6e" % STOP,
            "wrdata %s.txt %s" % (label(ratio, point), " ".join(vectors)),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def analyse(waves):
    t = waves["time"]
    vctrl, plate = waves["v(vctrl)"], waves["v(xfilter.plate)"]

    # filter charge over its total capacitance
    charge = (C1_UNITS * plate + C2_UNITS * vctrl) / (C1_UNITS + C2_UNITS)

    zero = measure.window_drift(t, charge, ZERO, LEAD, PERIOD)
    short = [measure.window_drift(t, charge, edge, SLOPE_LEAD, SLOPE_WINDOW) for edge in (ZERO, LATE, EARLY)]
    late, early = measure.offset_drifts(zero, *short)
    error = measure.static_phase_error(zero, late, early, OFFSET)

    # reset width in the zero-offset window
    width = measure.pulse_overlap(t, waves["v(up)"], waves["v(dn)"], VDD / 2, ZERO - 2e-9, ZERO + PERIOD / 2)

    # static currents just before the zero-offset edge
    quiet = ZERO - 3e-9
    up_current = measure.sample(t, waves[UP_CURRENT], quiet)
    down_current = measure.sample(t, waves[DOWN_CURRENT], quiet)
    unit = measure.sample(t, waves[UNIT_CURRENT], quiet)
    supply = measure.average_power(t, -waves["i(vana)"], VDD, ZERO - LEAD, ZERO - LEAD + PERIOD)
    offset_replica = measure.sample(t, waves["v(replica)"] - vctrl, quiet)
    result = {"error": error, "width": width, "up": up_current, "down": down_current, "unit": unit,
              "power": supply, "replica": offset_replica, "vctrl": measure.sample(t, vctrl, quiet)}
    if "v(clk)" in waves:
        result["start"] = measure.first_rise(t, waves["v(clk)"], VDD / 2, ZERO - LEAD)
    return result


PRESET_AT = 100e-9
PRESET_TIME = 1e-6
PROBE_AT = 1.8e-6
PROBE_CURRENT = 10e-6


def preset_deck(start):
    """Filter preset from start to vmid, then a current step into vmid for its output resistance."""
    return "\n".join([
        "loop filter preset from %.2f V" % start,
        ".include " + HEADER,
        ".include " + NETLIST,
        ".include " + KIT,
        "vana avdd 0 %g" % VDD,
        "vdig dvdd 0 %g" % VDD,
        "vpd pdsrc 0 0",
        "xbpd pdsrc 0 0 dvdd dvdd pd sky130_fd_sc_hd__buf_1",
        "vpre presrc 0 pwl(0 0 %g 0 %g %g)" % (PRESET_AT - EDGE, PRESET_AT, VDD),
        "xbpre presrc 0 0 dvdd dvdd preset sky130_fd_sc_hd__buf_2",
        "xipre preset 0 0 dvdd dvdd presetb sky130_fd_sc_hd__inv_2",
        "vp pon 0 %g" % VDD,
        "vn poff 0 0",
        "xbias avdd 0 pd nbias pbias ifloor vmid bias_beta",
        "xamp avdd 0 nbias vctrl replica pump_amp",
        "xpump avdd 0 poff pon poff pon ifloor ifloor pon poff poff poff poff vctrl replica pump",
        "xfilter avdd 0 vctrl preset presetb vmid pon poff poff poff poff loop_filter",
        "iprobe 0 vmid pwl(0 0 %g 0 %g %g)" % (PROBE_AT, PROBE_AT + 10e-9, PROBE_CURRENT),
        ".ic v(vctrl)=%g v(xfilter.plate)=%g" % (start, start),
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "tran 2n %g" % (PROBE_AT + 0.5e-6),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(vctrl) v(xfilter.plate) v(vmid)",
        "quit",
        ".endc",
        ".end",
        ""])


def preset_analyse(waves):
    t = waves["time"]
    vmid = waves["v(vmid)"]
    done = PRESET_AT + PRESET_TIME
    error = max(abs(measure.sample(t, waves[name] - vmid, done)) for name in ("v(vctrl)", "v(xfilter.plate)"))
    before = measure.sample(t, vmid, PROBE_AT - 1e-9)
    after = measure.sample(t, vmid, PROBE_AT + 0.5e-6 - 1e-9)
    return {"error": error, "vmid": before, "rout": abs(after - before) / PROBE_CURRENT}


def simulate(job):
    kind, points = job
    if kind == "preset":
        name = "preset_v%03d" % round(points * 100)
        folder = os.path.join(FOLDER, name)
        os.makedirs(folder, exist_ok=True)
        return {("preset", points): preset_analyse(ngspice.run(preset_deck(points), folder, name))}
    ring = kind == "ring"
    name = kind + "_" + label(*points[0])
    folder = os.path.join(FOLDER, name)
    os.makedirs(folder, exist_ok=True)
    ngspice.run(deck(points, ring), folder, name, wave=label(*points[-1]) + ".txt")
    return {(kind, *point): analyse(read_wrdata(os.path.join(folder, label(*point) + ".txt"))) for point in points}


# the ring chain is the long one, so it starts first and the rest share the other process
if SAMPLE:
    jobs = [("ring", SAMPLE_RING_POINTS), ("front", SAMPLE_POINTS)]
else:
    jobs = [("ring", RING_POINTS), ("front", tuple((ratio, point) for ratio in RATIOS for point in POINTS)),
            ("preset", 0.0), ("preset", 1.2)]
results = {}
with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
    for part in pool.map(simulate, jobs):
        results.update(part)
presets = [results.pop(("preset", start)) for start in (0.0, 1.2) if ("preset", start) in results]
for name, seconds in sorted(ngspice.CPU_SECONDS.items()):
    print("# %s: %.0f cpu s" % (name, seconds), file=sys.stderr)
print("ngspice_cpu_s = %.0f" % sum(ngspice.CPU_SECONDS.values()))

worst = max(results.values(), key=lambda r: abs(r["error"]))
mismatch = max(measure.mismatch(r["up"], r["down"]) for r in results.values())
ring_effect = max(abs(r["error"] - results[("front", *key[1:])]["error"]) for key, r in results.items()
                  if key[0] == "ring")
print("phase_error_ps = %.1f" % (abs(worst["error"]) * 1e12))
print("ring_effect_ps = %.1f" % (ring_effect * 1e12))
print("reset_width_ps = %.1f" % (min(r["width"] for r in results.values()) * 1e12))
print("reset_width_max_ps = %.1f" % (max(r["width"] for r in results.values()) * 1e12))
print("mismatch_pct = %.2f" % (mismatch * 100))
print("power_mw = %.3f" % (max(r["power"] for r in results.values()) * 1e3))
if presets:
    print("preset_error_mv = %.2f" % (max(r["error"] for r in presets) * 1e3))
    print("vmid_v = %.4f" % presets[0]["vmid"])
    print("vmid_rout_ohm = %.0f" % max(r["rout"] for r in presets))
print("ring_start_ns = %.2f" % (max(r["start"] for key, r in results.items() if key[0] == "ring") * 1e9))
print("replica_offset_mv = %.2f" % (max(abs(r["replica"]) for r in results.values()) * 1e3))
for (kind, ratio, point), r in sorted(results.items()):
    name = ("ring_" if kind == "ring" else "") + label(ratio, point)
    print("spe_%s_ps = %.1f" % (name, r["error"] * 1e12))
    print("iup_%s_ua = %.3f" % (name, r["up"] * 1e6))
    print("idn_%s_ua = %.3f" % (name, r["down"] * 1e6))
    print("unit_%s_ua = %.4f" % (name, r["unit"] * 1e6))
