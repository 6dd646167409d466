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

SUITES = ["tt", "ss", "ff", "above_range", "below_range"]
RATIOS = range(16, 33, 2)

# where the model pump's switches run out of headroom (LOW_LIMIT and HIGH_LIMIT in model/pump.sv)
PUMP_LIMITS = (0.25, 1.55)

# rings that no control voltage within the pump's reach brings onto the target: the tt ring with
# band 0 at 700 MHz, short of N = 32, and the ff ring with band 15 at 460 MHz, above N = 16. Each is
# scaled at the pump's limit and not at the window's end, because the ring curves go on past the
# window and the loop follows them there.
OUT_OF_RANGE = {"above_range": ("tt", 0, PUMP_LIMITS[1], 700e6),
                "below_range": ("ff", 15, PUMP_LIMITS[0], 460e6)}

# the phase window's delay cell, with each out-of-range ring's corner
KIT_DELAY_NS = dict(logic.KIT_DELAY_NS, above_range=logic.KIT_DELAY_NS["tt"], below_range=logic.KIT_DELAY_NS["ff"])


def parameters():
    base = model.load(os.path.join(ROOT, "tests/cases/model_typed.json"))
    try:
        with open(os.path.join(ROOT, "tests/cases/logic_rings.json")) as handle:
            corners = logic.rings(json.load(handle))
    except ValueError as error:
        raise logic.LogicError(f"cannot read the ring case file: {error}") from None
    files = {}
    for suite in SUITES:
        scale = 1.0
        if suite in OUT_OF_RANGE:
            name, end_band, vctrl, frequency = OUT_OF_RANGE[suite]
            corner = dict(base, **corners[name])
            scale = frequency / model.ring_frequency(corner, end_band, vctrl)
        else:
            corner = dict(base, **corners[suite])
        path = os.path.join(FOLDER, f"parameters_{suite}.txt")
        with open(path, "w") as handle:
            handle.write(model.parameters_text(corner, scale))
        at_vmid = [scale * model.ring_frequency(corner, band, corner["vmid"]) for band in range(logic.BANDS)]
        bands = {n: sum(1 << band for band in logic.search_bands(at_vmid, n)) for n in RATIOS}
        files[suite] = (path, bands)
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


def run(executable, suite, path, bands):
    result = subprocess.run(["vvp", "-n", executable, "+model_parameters=" + path, "+suite=" + suite,
                             "+kit_delay_ns=%.3f" % KIT_DELAY_NS[suite]]
                            + ["+bands_n%d=%04x" % (n, mask) for n, mask in bands.items()],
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
            results = list(pool.map(lambda suite: run(executable, suite, *files[suite]), SUITES))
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
