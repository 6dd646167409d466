import concurrent.futures
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from opal.measure import (MeasureError, average_power, band_overlap, crossings, frequency, frequency_drift, nearest,
                          order_errors, slope_at)
from opal.ngspice import SimulationError, instantiated, kit_cells, run, subcircuits
from opal.waves import read_wrdata

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])

BANDS = range(16)
WINDOW = (1.20, 0.85, 0.50)
SETTLE = 5
CYCLES = 8
STEPS = 55
SLACK = 1.15

# band 0 at 1.20 V: step from a period short enough for the fastest corner, length from one long
# enough for the slowest
FIRST_PERIOD = 0.5e-9
FIRST_LENGTH = 1.1e-9

# drift run. band 0 leaves every unit off, so the most plates can move, and the early window opens
# after the 100 ns a plate is given to settle after a band change
DRIFT_BAND = 0
DRIFT_VCTRL = 0.85
DRIFT_STOP = 400e-9
DRIFT_STEP = 15e-12
DRIFT_EARLY = (100e-9, 140e-9)
DRIFT_LATE = (360e-9, 400e-9)

# off plates of the first stage, read at the end of the drift run and of a run at the top of the window
PLATES = ["v(xring.xstage1.botp0)", "v(xring.xstage1.botn0)"]
PLATE_VCTRL = 1.20
PLATE_STOP = 100e-9
PLATE_TAIL = 40e-9


def name(band, vctrl):
    return "b%02d_v%03d" % (band, round(vctrl * 100))


def control():
    # each run takes its step and length from the period just measured, scaled by the ratios seen
    # in the band before, so every run holds about STEPS steps a cycle and the same cycle count.
    # values that outlive a run are kept as variables, because every tran opens a new plot
    lines = ["set period = %g" % FIRST_PERIOD, "set period_120 = %g" % FIRST_PERIOD, "set ratio_band = 1",
             "set ratio_085 = 1.25", "set ratio_050 = 1.6", "set slack = 1.6"]
    level = VDD / 2
    for band in BANDS:
        lines.append("")
        for bit in range(4):
            lines.append("alter vband%d dc=%g" % (bit, VDD if band >> bit & 1 else 0))
        for vctrl in WINDOW:
            estimate = {1.20: "$period * $ratio_band", 0.85: "$period_120 * $ratio_085",
                        0.50: "$period_120 * $ratio_050"}[vctrl]
            length = "%g" % FIRST_LENGTH if (band, vctrl) == (0, 1.20) else "estimate * $slack"
            lines += [
                "alter vctrl dc=%g" % vctrl,
                "let estimate = %s" % estimate,
                "let step = estimate / %d" % STEPS,
                "let stop = %d * %s" % (SETTLE + CYCLES + 2, length),
                "tran $&step $&stop 0 $&step",
                "wrdata %s.txt v(clk) i(vsense) i(vunit) v(ring_supply)" % name(band, vctrl),
                "meas tran edge_a when v(clk)=%g rise=%d" % (level, SETTLE),
                "meas tran edge_b when v(clk)=%g rise=%d" % (level, SETTLE + 2),
                "let measured = (edge_b - edge_a) / 2",
            ]
            if vctrl == 1.20:
                if band:
                    lines += ["let ratio = measured / $period", "set ratio_band = $&ratio"]
                else:
                    lines.append("set ratio_band = 1.2")
                lines += ["set period = $&measured", "set period_120 = $&measured"]
            else:
                lines += ["let ratio = measured / $period_120",
                          "set ratio_%03d = $&ratio" % round(vctrl * 100)]
            if (band, vctrl) == (DRIFT_BAND, PLATE_VCTRL):
                lines.append("set period_plates = $&measured")
            lines.append("destroy all")
        lines.append("set slack = %g" % SLACK)

    lines.append("")
    for bit in range(4):
        lines.append("alter vband%d dc=%g" % (bit, VDD if DRIFT_BAND >> bit & 1 else 0))
    lines += [
        "alter vctrl dc=%g" % PLATE_VCTRL,
        "let step = $period_plates / %d" % STEPS,
        "tran $&step %g 0 $&step" % PLATE_STOP,
        "wrdata plates.txt v(clk) %s" % " ".join(PLATES),
        "destroy all",
    ]
    return "\n".join(lines)


def deck(kit, title, control_text):
    return f"""{title}
.include {HEADER}
.include {NETLIST}
.include {kit}
.include {ROOT}/spice/ring.spice
.include {ROOT}/benches/tuning.cir
.options method=trap klu
.save v(clk) i(vsense) i(vunit) v(ring_supply) {" ".join(PLATES)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control_text}
.endc
.end
"""


def drift_control():
    # its own process beside the sweep; the fixed step gives 55 steps a cycle at the fastest corner's
    # band 0 and more elsewhere
    lines = ["alter vband%d dc=%g" % (bit, VDD if DRIFT_BAND >> bit & 1 else 0) for bit in range(4)]
    lines += ["alter vctrl dc=%g" % DRIFT_VCTRL,
              "tran %g %g 0 %g" % (DRIFT_STEP, DRIFT_STOP, DRIFT_STEP),
              "wrdata drift.txt v(clk) %s" % " ".join(PLATES)]
    return "\n".join(lines)


def point(band, vctrl):
    waves = read_wrdata(os.path.join(FOLDER, name(band, vctrl) + ".txt"))
    t, clk = waves["time"], waves["v(clk)"]
    edges = crossings(t, clk, VDD / 2, "rise", hysteresis=0.2 * VDD)
    if edges.size < SETTLE + CYCLES + 1:
        raise MeasureError("%s: %d clock cycles, %d needed" % (name(band, vctrl), edges.size - 1,
                                                              SETTLE + CYCLES))
    start, stop = edges[SETTLE], edges[SETTLE + CYCLES]
    f = frequency(t, clk, VDD / 2, start=start, cycles=CYCLES, hysteresis=0.2 * VDD)
    steps = np.count_nonzero((t >= start) & (t < stop)) / CYCLES
    return dict(band=band, vctrl=vctrl, f=f,
                supply=average_power(t, waves["v(ring_supply)"], 1.0, start, stop),
                current=average_power(t, waves["i(vsense)"], 1.0, start, stop),
                unit=average_power(t, waves["i(vunit)"], 1.0, start, stop),
                steps=steps)


def drift_run():
    waves = read_wrdata(os.path.join(FOLDER, "drift.txt"))
    edges = crossings(waves["time"], waves["v(clk)"], VDD / 2, "rise", hysteresis=0.2 * VDD)
    return frequency_drift(edges, DRIFT_EARLY, DRIFT_LATE)


def plate_range(file):
    """Lowest and highest off plate voltage over the last PLATE_TAIL of a run."""
    waves = read_wrdata(os.path.join(FOLDER, file))
    t = waves["time"]
    tail = t >= t[-1] - PLATE_TAIL
    if t[-1] - t[0] < 2 * PLATE_TAIL or np.count_nonzero(tail) < 100:
        raise MeasureError("%s: too short for the plate range" % file)
    plates = np.array([waves[name][tail] for name in PLATES])
    return float(plates.min()), float(plates.max())


def slope_near(results, target):
    # band whose mid-window point is nearest the target, slope of the two points around it
    band = BANDS[nearest([results[b, 0.85]["f"] for b in BANDS], target)]
    controls = sorted(WINDOW)
    return band, slope_at(controls, [results[band, v]["f"] for v in controls], target)


def main():
    circuit = open(os.path.join(ROOT, "benches/tuning.cir")).read()
    kit = os.path.join(FOLDER, "tuning_kit.spice")
    with open(kit, "w") as handle:
        handle.write(kit_cells(instantiated(circuit), subcircuits(open(NETLIST).read())))
    try:
        decks = [(deck(kit, "ring tuning over every band and the control window", control()), "tuning", "plates.txt"),
                 (deck(kit, "ring drift at a fixed control voltage", drift_control()), "drift", "drift.txt")]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for job in [pool.submit(run, text, FOLDER, title, wave=wave) for text, title, wave in decks]:
                job.result()
        results = {(b, v): point(b, v) for b in BANDS for v in WINDOW}
        drift = drift_run()
        plates = {"085": plate_range("drift.txt"), "120": plate_range("plates.txt")}
    except (SimulationError, MeasureError) as error:
        print("tuning failed:", error, file=sys.stderr)
        return 1

    with open(os.path.join(FOLDER, "tuning.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vctrl", "f_mhz", "ring_supply_v", "ring_current_ua", "iunit_ua"])
        for (b, v), r in sorted(results.items(), key=lambda item: (item[0][0], -item[0][1])):
            out.writerow([b, "%.2f" % v, "%.2f" % (r["f"] / 1e6), "%.4f" % r["supply"],
                          "%.2f" % (r["current"] * 1e6), "%.4f" % (r["unit"] * 1e6)])

    f = {key: r["f"] for key, r in results.items()}
    overlap, overlap_band = band_overlap([f[b, 0.50] for b in BANDS], [f[b, 1.20] for b in BANDS])
    falling = sum(1 for b in BANDS if order_errors([f[b, 0.50], f[b, 0.85], f[b, 1.20]]))
    ordered = order_errors([f[b, 0.85] for b in BANDS], rising=False)
    points = list(results.values())
    closest = points[nearest([r["f"] for r in points], 800e6)]
    band_800, kvco_800 = slope_near(results, 800e6)
    band_400, kvco_400 = slope_near(results, 400e6)

    print("fmin_mhz = %.2f" % (min(f.values()) / 1e6))
    print("fmax_mhz = %.2f" % (max(f.values()) / 1e6))
    print("overlap_pct = %.2f" % (overlap * 100))
    print("overlap_worst_band = %d" % overlap_band)
    print("nonmonotonic_bands = %d" % falling)
    print("band_order_errors = %d" % ordered)
    for b in BANDS:
        for v in WINDOW:
            print("f_b%02d_v%03d_mhz = %.2f" % (b, round(v * 100), f[b, v] / 1e6))
    print("ring_800_band = %d" % closest["band"])
    print("ring_800_vctrl = %.2f" % closest["vctrl"])
    print("ring_800_f_mhz = %.2f" % (closest["f"] / 1e6))
    print("ring_current_ua = %.1f" % (closest["current"] * 1e6))
    print("ring_power_mw = %.3f" % (closest["current"] * VDD * 1e3))
    print("iunit_ua = %.3f" % (closest["unit"] * 1e6))
    print("gamma = %.6f" % (closest["unit"] / closest["current"]))
    print("kvco_800_band = %d" % band_800)
    print("kvco_800_mhz_per_v = %.1f" % (kvco_800 / 1e6))
    print("kvco_400_band = %d" % band_400)
    print("kvco_400_mhz_per_v = %.1f" % (kvco_400 / 1e6))
    print("drift_signed_pct = %.4f" % (drift * 100))
    print("drift_pct = %.4f" % (abs(drift) * 100))
    for level, (low, high) in plates.items():
        print("plate_b00_v%s_min_v = %.3f" % (level, low))
        print("plate_b00_v%s_max_v = %.3f" % (level, high))
    print("steps_per_cycle_min = %.1f" % min(r["steps"] for r in results.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
