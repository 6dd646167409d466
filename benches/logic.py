import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())
from opal import logic, model

ROOT = os.getcwd()
FOLDER = os.environ["SIGNOFF_DIR"]
TIMEOUT = 900

# the ring is scaled so that band 0 at the window's top runs at 700 MHz, short of N = 32
OUT_OF_RANGE_MHZ = 700.0

SUITES = ["tt", "ss", "ff", "out_of_range"]

# rise delay of sky130_fd_sc_hd__dlygate4sd3_1 at its smallest load in the kit's Liberty files
# tt_025C_1v80, ss_100C_1v60 (the nearest to 1.71 V, 125 C) and ff_n40C_1v95, which sets the width
# of the lock detector's phase window at each corner
KIT_DELAY_NS = {"tt": 0.50, "ss": 0.97, "ff": 0.35, "out_of_range": 0.50}


def parameters():
    base = model.load(os.path.join(ROOT, "tests/cases/model_typed.json"))
    corners = json.load(open(os.path.join(ROOT, "tests/cases/logic_corners.json")))["corners"]
    files = {}
    for suite in SUITES:
        figures = corners["tt" if suite == "out_of_range" else suite]
        scale = 1.0
        if suite == "out_of_range":
            scale = OUT_OF_RANGE_MHZ * 1e6 / logic.ring_table(figures)["frequency"][0][-1]
        corner = dict(base, ring=logic.ring_table(figures, scale), pfd_reset=figures["pfd_reset_ps"] * 1e-12)
        path = os.path.join(FOLDER, f"parameters_{suite}.txt")
        with open(path, "w") as handle:
            handle.write(model.parameters_text(corner))
        files[suite] = path
    return files


def build():
    sources = [str(model.MODEL / (block + ".sv")) for block in model.BLOCKS]
    sources += [str(source) for source in model.logic_sources()]
    sources.append(os.path.join(ROOT, "benches/logic_tb.sv"))
    executable = os.path.join(FOLDER, "logic_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", executable] + sources,
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or result.stderr.strip():
        raise logic.LogicError("iverilog failed:\n" + result.stdout + result.stderr)
    return executable


def run(executable, suite, path):
    result = subprocess.run(["vvp", "-n", executable, "+model_parameters=" + path, "+suite=" + suite,
                             "+kit_delay_ns=%.2f" % KIT_DELAY_NS[suite]],
                            cwd=FOLDER, capture_output=True, text=True, timeout=TIMEOUT)
    with open(os.path.join(FOLDER, f"logic_{suite}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise logic.LogicError(f"vvp failed on suite {suite} with {result.returncode}:\n{result.stderr}")
    return logic.parse(result.stdout)


def main():
    try:
        files = parameters()
        executable = build()
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda suite: run(executable, suite, files[suite]), SUITES))
    except (logic.LogicError, model.ModelError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print("logic bench failed:", error, file=sys.stderr)
        return 1

    cases = failures = 0
    for suite, result in zip(SUITES, results):
        for name, passed in result["verdicts"].items():
            print(f"{suite}: case {name} {'pass' if passed else 'fail (listed miss)'}", file=sys.stderr)
        for check in result["checks"]:
            print(f"{suite}: model check failed: {check}", file=sys.stderr)
        cases += len(result["verdicts"])
        failures += sum(not passed for passed in result["verdicts"].values()) + len(result["checks"])
        for name, records in result["locks"].items():
            if name.startswith(("cold_", "end_band_")):
                band, taken, phase = records[0]
                print(f"{name}_lock_us = {taken:.2f}")
                print(f"{name}_band = {band}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
