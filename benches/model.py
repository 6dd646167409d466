#!/usr/bin/env python3
import json
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from opal import logic, margin, measure, model, ngspice, parameters as blocks, startup  # noqa: E402

FREF = 25e6
RATIOS = range(16, 33, 2)
# the bench's own pool, so that CI's one process a bench can be raised for this bench alone
JOBS = int(os.environ.get("OPAL_MODEL_JOBS") or os.environ.get("OPAL_JOBS") or "2")
# every band measured, with the gains that the usual bands fill in compared at each lock point
EVERY_BAND = os.environ.get("OPAL_MODEL_BANDS") == "all"

HEADER, NETLIST, FOLDER, VDD = ngspice.environment("model")


def bias_time():
    """Settling time of vmid and the unit current after power-down, from the start-up bench's first run.

    Its ring runs judge the start-up bench's own row and are not needed here.
    """
    folder = os.path.join(FOLDER, "startup")
    os.makedirs(os.path.join(folder, "start"), exist_ok=True)
    kit = os.path.join(folder, "startup_kit.spice")
    with open(kit, "w") as handle:
        handle.write(startup.kit_text(NETLIST, ROOT))
    waves = ngspice.run(startup.start_deck(HEADER, NETLIST, kit, ROOT, VDD), os.path.join(folder, "start"), "start")
    figures = startup.analyse_start(waves, VDD)
    return max(figures["vmid_us"], figures["unit_us"]) * 1e-6


def window_delay():
    return logic.window_delay(HEADER, FOLDER, VDD)


def path_delays():
    return logic.path_delays(HEADER, NETLIST, ROOT, FOLDER, VDD)


def main():
    measured = blocks.Corner(HEADER, NETLIST, FOLDER, VDD, JOBS).measure(
        bands=blocks.BANDS if EVERY_BAND else blocks.RING_BANDS,
        extra={"bias": bias_time, "window": window_delay, "paths": path_delays})
    curves, pumps, poles = measured["curves"], measured["pumps"], measured["poles"]
    filters, pfd, vmid = measured["filters"], measured["pfd"], measured["vmid"]
    divider_delays = measured["divider_delays"]

    # the ring starts once vmid and the v2i unit current have settled, as the start-up run measures it
    parameters = blocks.model_parameters(measured, os.environ.get("SIGNOFF_CORNER", ""), measured["extra"]["bias"])
    pfd_delay = parameters["pfd_delay"]
    divider_delay = parameters["divider_delay"]

    def pole(v):
        return float(np.interp(v, blocks.POLE_CONTROLS, poles))

    # loop equations at every lock point
    lock = margin.lock_points(curves, FREF, RATIOS)
    common = dict(fref=FREF, delay=divider_delay + pfd_delay)

    def filter_of(n):
        return filters[blocks.filter_code(n // 2)]

    rows = margin.margins(lock, pumps, common, pole, filter_of)
    worst = margin.worst(rows)

    parameters["lock_points"] = rows
    with open(os.path.join(FOLDER, "model_parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)

    print("# block measurements (schematic)")
    for code in blocks.FILTER_CODES:
        print("rz_p%02d_kohm = %.3f" % (code, filters[code]["rz"] / 1e3))
    print("c1_pf = %.2f" % (filters[16]["c1"] * 1e12))
    print("c2_pf = %.3f" % (filters[16]["c2"] * 1e12))
    print("vmid_v = %.4f" % vmid)
    print("pfd_up_delay_ps = %.1f" % (pfd["up_delay"] * 1e12))
    print("pfd_down_delay_ps = %.1f" % (pfd["down_delay"] * 1e12))
    print("pfd_reset_ps = %.1f" % (pfd["reset"] * 1e12))
    print("pfd_static_ps = %.1f" % (pfd["static"] * 1e12))
    print("ring_vmid_v = %.4f" % measured["ring_vmid"])
    for n, delay in divider_delays.items():
        print("divider_delay_n%d_ps = %.1f" % (n, delay * 1e12))
    for v, f in zip(blocks.POLE_CONTROLS, poles):
        print("vi_pole_v%03d_mhz = %.2f" % (round(v * 100), f / 1e6))
    for b in blocks.BANDS:
        print("ring_b%02d_low_mhz = %.1f" % (b, curves[b].frequency[0] / 1e6))
        print("ring_b%02d_high_mhz = %.1f" % (b, curves[b].frequency[-1] / 1e6))
    print("# loop equations at every band that locks each N")
    for n in RATIOS:
        row = margin.worst([r for r in rows if r["n"] == n])
        print("margin_n%d_deg = %.2f" % (n, row["margin"]))
        print("margin_n%d_band = %d" % (n, row["band"]))
        print("crossover_n%d_mhz = %.3f" % (n, row["crossover"] / 1e6))
        print("zero_ratio_n%d = %.2f" % (n, 2 * np.pi * row["crossover"] * row["rz"] * filter_of(n)["c1"]))
    print("# ring gain at each lock point against its band's gain at the window's middle")
    for row in rows:
        print("gain_ratio_n%d_b%02d = %.3f" % (row["n"], row["band"], row["kvco"] / row["mid_kvco"]))
    least = min(rows, key=lambda row: row["kvco"] / row["mid_kvco"])
    print("gain_ratio_least = %.3f" % (least["kvco"] / least["mid_kvco"]))
    print("gain_ratio_least_n = %d" % least["n"])
    print("gain_ratio_least_band = %d" % least["band"])
    print("gain_ratio_least_vctrl_v = %.3f" % least["vctrl"])
    print("lock_points = %d" % len(rows))
    print("mismatch_pct = %.2f" % (100 * max(abs(r["mismatch"]) for r in rows)))
    print("worst_n = %d" % worst["n"])
    print("worst_band = %d" % worst["band"])
    print("worst_vctrl_v = %.3f" % worst["vctrl"])
    print("worst_kvco_mhz_per_v = %.1f" % (worst["kvco"] / 1e6))
    print("worst_mid_kvco_mhz_per_v = %.1f" % (worst["mid_kvco"] / 1e6))
    print("worst_icp_ua = %.3f" % (worst["icp"] * 1e6))
    print("worst_vi_pole_mhz = %.2f" % (worst["vi_pole"] / 1e6))
    print("worst_crossover_mhz = %.4f" % (worst["crossover"] / 1e6))
    print("loop_delay_ps = %.1f" % (common["delay"] * 1e12))
    print("phase_margin_deg = %.2f" % worst["margin"])

    if EVERY_BAND:
        usual = {key: point for key, point in measured["points"].items() if key[0] in blocks.RING_BANDS}
        filled = blocks.band_points(usual)
        filled_curves = {b: margin.Curve(list(blocks.CONTROLS), [filled[b, v]["frequency"] for v in blocks.CONTROLS])
                         for b in blocks.BANDS}
        errors = margin.gain_errors(lock, margin.lock_points(filled_curves, FREF, RATIOS))
        filled_rows = margin.margins(margin.lock_points(filled_curves, FREF, RATIOS), pumps, common, pole, filter_of)
        print("# ring gain filled in from bands %s against every band measured" % list(blocks.RING_BANDS))
        for error in errors:
            print("gain_fill_n%d_b%02d_pct = %.2f" % (error["n"], error["band"], 100 * error["error"]))
        largest = max(errors, key=lambda error: abs(error["error"]))
        print("gain_fill_largest_pct = %.2f" % (100 * largest["error"]))
        print("gain_fill_largest_n = %d" % largest["n"])
        print("gain_fill_largest_band = %d" % largest["band"])
        print("phase_margin_filled_deg = %.2f" % margin.worst(filled_rows)["margin"])

    # cold start of the logic with the model from these parameters, the lock window from this
    # corner's delay cell, and the logic's pins on pll_core's own paths
    print("# cold start: the logic with the real-number model, from reset, at every ratio")
    print("bias_start_us = %.3f" % (parameters["bias_start"] * 1e6))
    kit_delay = measured["extra"]["window"]
    paths = measured["extra"]["paths"]
    print("window_delay_ns = %.3f" % (kit_delay * 1e9))
    print("path_reference_ps = %.1f" % (paths["reference"] * 1e12))
    print("path_logic_reference_ps = %.1f" % (paths["logic_reference"] * 1e12))
    print("path_feedback_ps = %.1f" % (paths["feedback"] * 1e12))
    print("path_offset_ps = %.1f" % ((paths["reference"] + paths["feedback"] - paths["logic_reference"]) * 1e12))
    slowest, time, cold = model.cold_lock_all(parameters, RATIOS, folder=os.path.join(FOLDER, "cold"),
                                              kit_delay=kit_delay, paths=paths)
    for n, result in cold.items():
        print("lock_n%d_us = %.3f" % (n, result["lock_time"] * 1e6))
        print("lock_n%d_band = %d" % (n, result["band"]))
    print("lock_slowest_n = %d" % slowest)
    print("lock_time_us = %.3f" % (time * 1e6))
    print("simulation_cpu_minutes = %.2f" % (sum(ngspice.CPU_SECONDS.values()) / 60))
    print("ngspice_cpu_s = %.0f" % sum(ngspice.CPU_SECONDS.values()))
    print("# ngspice cpu by run (s): " + ", ".join("%s %.1f" % item for item in sorted(ngspice.CPU_SECONDS.items())))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, model.ModelError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
