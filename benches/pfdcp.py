#!/usr/bin/env python3
import concurrent.futures
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from opal import measure, ngspice  # noqa: E402

PERIOD = 40e-9
EDGE = 1e-9
FIRST = 5e-9
SETTLE = 20e-9
OFFSET = 300e-12
RATIOS = (8, 16)
POINTS = (0.50, 0.675, 0.85, 1.025, 1.20)
BAND = 15
C1_UNITS, C2_UNITS = 91, 7
JOBS = int(os.environ.get("OPAL_JOBS", "1"))

# mismatch moves the error of every point by nearly the same amount, of either sign, so a sample
# runs only the points of least and greatest nominal error at ss (P = 8, 0.50 V and 0.85 V)
SAMPLE = bool(os.environ.get("SIGNOFF_SEED"))
SAMPLE_POINTS = ((8, 0.50), (8, 0.85))

# one settling edge, then one cycle each: zero offset, fb late (up wider), fb early (dn wider)
WINDOWS = (0.0, OFFSET, -OFFSET)


HEADER, NETLIST, FOLDER, VDD = ngspice.environment("pfdcp")
CIRCUIT = os.path.join(ROOT, "benches", "pfdcp.cir")
RING = os.path.join(ROOT, "spice", "ring.spice")
REFERENCE = np.concatenate(([FIRST], FIRST + SETTLE + PERIOD * np.arange(len(WINDOWS))))
STOP = REFERENCE[-1] + 0.75 * PERIOD + 2e-9

UP_CURRENT = "@m.xpump.xmup.msky130_fd_pr__pfet_01v8_lvt[id]"
DOWN_CURRENT = "@m.xpump.xmdn.msky130_fd_pr__nfet_01v8[id]"
UNIT_CURRENT = "@m.xpump.xmref.msky130_fd_pr__nfet_01v8[id]"
VECTORS = ["v(vctrl)", "v(xfilter.plate)", "v(up)", "v(dn)", "v(replica)", "v(vmid)", "i(vana)",
           UP_CURRENT, DOWN_CURRENT, UNIT_CURRENT]


def kit_text():
    texts = [open(NETLIST).read(), open(RING).read(), open(CIRCUIT).read()]
    defined = set().union(*(ngspice.subcircuits(t) for t in texts))
    needed = set().union(*(ngspice.instantiated(t) for t in texts))
    return ngspice.kit_cells(needed, defined)


KIT = os.path.join(FOLDER, "pfdcp_kit.spice")
with open(KIT, "w") as handle:
    handle.write(kit_text())


def pwl(rises):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + SETTLE / 2
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return "pwl(" + " ".join("%.6e %.4g" % point for point in points) + ")"


def deck(ratio, point):
    bits = [(ratio >> k) & 1 for k in range(5)]
    band = [(BAND >> k) & 1 for k in range(4)]
    ref = REFERENCE
    fb = REFERENCE + np.concatenate(([0.0], WINDOWS))
    lines = [
        "pfd and charge pump, p = %d, vctrl = %.3f V" % (ratio, point),
        ".include " + HEADER,
        ".include " + NETLIST,
        ".include " + KIT,
        ".include " + RING,
        ".param vpoint=%g" % point,
        ".param " + " ".join("bit%d=%d" % (k, bits[k]) for k in range(5)),
        ".param " + " ".join("band%d=%d" % (k, band[k]) for k in range(4)),
        ".include " + CIRCUIT,
        "vrefsrc refsrc 0 " + pwl(ref),
        "vfbsrc fbsrc 0 " + pwl(fb),
        ".options method=trap klu reltol=1e-4",
        ".control",
        "set num_threads=1",
        "save " + " ".join(VECTORS),
        "tran 100p %.6e" % STOP,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt " + " ".join(VECTORS),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def analyse(waves):
    t = waves["time"]
    vctrl, plate = waves["v(vctrl)"], waves["v(xfilter.plate)"]

    # filter charge over its total capacitance, sampled between pulses
    charge = (C1_UNITS * plate + C2_UNITS * vctrl) / (C1_UNITS + C2_UNITS)
    drift = []
    for edge in REFERENCE[1:]:
        begin = edge - PERIOD / 4
        drift.append(measure.sample(t, charge, begin + PERIOD) - measure.sample(t, charge, begin))
    zero, late, early = drift

    error = measure.static_phase_error(zero, late, early, OFFSET)

    # reset width in the zero-offset window
    start = REFERENCE[1]
    width = measure.pulse_overlap(t, waves["v(up)"], waves["v(dn)"], VDD / 2, start - 2e-9, start + PERIOD / 2)

    # static currents just before the first measured edge
    quiet = start - 3e-9
    up_current = measure.sample(t, waves[UP_CURRENT], quiet)
    down_current = measure.sample(t, waves[DOWN_CURRENT], quiet)
    unit = measure.sample(t, waves[UNIT_CURRENT], quiet)
    supply = measure.average_power(t, -waves["i(vana)"], VDD, start, start + PERIOD)
    offset_replica = measure.sample(t, waves["v(replica)"] - vctrl, quiet)
    return {"error": error, "width": width, "up": up_current, "down": down_current, "unit": unit,
            "power": supply, "replica": offset_replica, "vctrl": measure.sample(t, vctrl, quiet)}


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
        "xfilter 0 vctrl preset presetb vmid loop_filter",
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


def label(ratio, point):
    return "p%d_v%03d" % (ratio, round(point * 100))


def simulate(job):
    kind, point = job
    if kind == "preset":
        name = "preset_v%03d" % round(point * 100)
        make, judge = preset_deck(point), preset_analyse
    else:
        name = label(kind, point)
        make, judge = deck(kind, point), analyse
    folder = os.path.join(FOLDER, name)
    os.makedirs(folder, exist_ok=True)
    return job, judge(ngspice.run(make, folder, name))


if SAMPLE:
    jobs = list(SAMPLE_POINTS)
else:
    jobs = [("preset", 0.0), ("preset", 1.2)] + [(ratio, point) for ratio in RATIOS for point in POINTS]
with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
    results = dict(pool.map(simulate, jobs))
presets = [] if SAMPLE else [results.pop(("preset", start)) for start in (0.0, 1.2)]

worst = max(results.values(), key=lambda r: abs(r["error"]))
mismatch = max(measure.mismatch(r["up"], r["down"]) for r in results.values())
print("phase_error_ps = %.1f" % (abs(worst["error"]) * 1e12))
print("reset_width_ps = %.1f" % (min(r["width"] for r in results.values()) * 1e12))
print("reset_width_max_ps = %.1f" % (max(r["width"] for r in results.values()) * 1e12))
print("mismatch_pct = %.2f" % (mismatch * 100))
print("power_mw = %.3f" % (max(r["power"] for r in results.values()) * 1e3))
if presets:
    print("preset_error_mv = %.2f" % (max(r["error"] for r in presets) * 1e3))
    print("vmid_v = %.4f" % presets[0]["vmid"])
    print("vmid_rout_ohm = %.0f" % max(r["rout"] for r in presets))
print("replica_offset_mv = %.2f" % (max(abs(r["replica"]) for r in results.values()) * 1e3))
for (ratio, point), r in sorted(results.items()):
    name = label(ratio, point)
    print("spe_%s_ps = %.1f" % (name, r["error"] * 1e12))
    print("iup_%s_ua = %.3f" % (name, r["up"] * 1e6))
    print("idn_%s_ua = %.3f" % (name, r["down"] * 1e6))
    print("unit_%s_ua = %.4f" % (name, r["unit"] * 1e6))
