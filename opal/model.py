import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from opal import measure

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
BENCHES = MODEL / "tb"
RTL = ROOT / "rtl"
BLOCKS = ["loop_pkg", "pfd", "pump", "loop_filter", "vi_ring", "divider", "loop_model"]

START_ERROR = 1.5e-9
PRESET_CYCLES = 4
LOCK_WINDOW = 400e-12
SETTLED_CYCLES = 10
REFERENCE_PERIOD = 40e-9
BANDS = 16

SCALARS = ["vmid", "pfd_delay", "pfd_reset", "divider_delay", "bias_start"]
# the filter's Rz settings, each from its lowest P; the model's loop_filter takes exactly three
FILTERS = 3
TIMEOUT = 600


class ModelError(Exception):
    pass


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, not {value}")
    return float(value)


def _table(name, table, column, rows=None):
    """A measured table as (vctrl, values); values has one row per band when rows is given."""
    if not isinstance(table, dict) or "vctrl" not in table or column not in table:
        raise ModelError(f"{name} must hold 'vctrl' and '{column}'")
    try:
        vctrl = np.asarray(table["vctrl"], dtype=float)
        values = np.asarray(table[column], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise ModelError(f"{name}: vctrl must hold at least 2 rising points")
    shape = (rows, vctrl.size) if rows else (vctrl.size,)
    if values.shape != shape:
        raise ModelError(f"{name}: {column} has shape {values.shape}, {shape} expected")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name} holds NaN or inf")
    return vctrl, values


def _cubic(vctrl, values):
    """Cubic coefficients c0..c3 (lowest first) of a least-squares fit of degree up to 3."""
    degree = min(3, vctrl.size - 1)
    coefficients = np.polyfit(vctrl, values, degree)[::-1]
    return list(coefficients) + [0.0] * (3 - degree)


def _fitted(name, entry):
    """A cubic already fitted by the model bench: {coefficients (lowest first), low, high}."""
    try:
        coefficients = [float(c) for c in entry["coefficients"]]
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{name} needs a list of numeric coefficients") from None
    if not 1 <= len(coefficients) <= 4 or not all(math.isfinite(c) for c in coefficients):
        raise ModelError(f"{name} needs 1 to 4 finite coefficients, lowest first")
    low, high = _number(f"{name} low", entry.get("low")), _number(f"{name} high", entry.get("high"))
    if not low < high:
        raise ModelError(f"{name}: low {low} V is not below high {high} V")
    return coefficients + [0.0] * (4 - len(coefficients)), low, high


def _curve(name, entry, column):
    """(c0..c3, low, high) from a measured table {vctrl, column} or a fitted cubic {coefficients, low, high}."""
    if isinstance(entry, dict) and "coefficients" in entry:
        return _fitted(name, entry)
    vctrl, values = _table(name, entry, column)
    return _cubic(vctrl, values), float(vctrl[0]), float(vctrl[-1])


def _ring(entry):
    """Every band's (c0..c3, low, high), band 0 first."""
    if isinstance(entry, list):
        if len(entry) != BANDS or not all(isinstance(row, dict) for row in entry):
            raise ModelError(f"ring must list {BANDS} bands")
        rows = sorted(entry, key=lambda row: row.get("band", -1) if isinstance(row.get("band"), int) else -1)
        if [row.get("band") for row in rows] != list(range(BANDS)):
            raise ModelError(f"ring must hold bands 0 to {BANDS - 1} once each")
        return [_fitted("ring band %d" % row["band"], row) for row in rows]
    vctrl, frequency = _table("ring", entry, "frequency", rows=BANDS)
    return [(_cubic(vctrl, row), float(vctrl[0]), float(vctrl[-1])) for row in frequency]


def _filters(entry):
    """Each Rz setting's (first P, rz, c1, c2), rising in P, the first taking the lowest ratio."""
    if not isinstance(entry, list) or len(entry) != FILTERS or not all(isinstance(row, dict) for row in entry):
        raise ModelError(f"filters must list {FILTERS} settings")
    rows = []
    for k, row in enumerate(entry):
        first = row.get("first")
        if isinstance(first, bool) or not isinstance(first, int):
            raise ModelError(f"filter setting {k} needs an integer first P, not {first!r}")
        rows.append((first,) + tuple(_number(f"filter setting {k} {key}", row.get(key), positive=True)
                                     for key in ("rz", "c1", "c2")))
    firsts = [row[0] for row in rows]
    if firsts[0] > 8 or any(b <= a for a, b in zip(firsts, firsts[1:])):
        raise ModelError(f"filter settings must start at P = 8 or below and rise: {firsts}")
    return rows


def _line(label, coefficients, low, high, scale=1.0):
    return label + " " + " ".join("%.9e" % (c * scale) for c in coefficients) + " %.9e %.9e" % (low, high)


def parameters_text(parameters, frequency_scale=1.0):
    """The model's parameter file from the measured parameters of one corner.

    Keys (SI units): vmid, window [low, high], filters (three Rz settings, each {first, rz, c1, c2}
    with first the lowest P that uses it), pfd_delay (the slower of the PFD's two
    paths), pfd_skew (dn path less up path, 0 when missing), pfd_reset, divider_delay,
    vi_pole (Hz, null for none), bias_start, pump_unit (unit current of P = 1, a table
    {vctrl, current}), pump_base (the current at P that P times the unit leaves, a number or a table
    {vctrl, current} taken over pump_unit's range, 0 when missing), pump_mismatch (up minus down over their mean: a number or a table
    {vctrl, mismatch}) and ring (a table {vctrl, frequency} with one row a band, band 0 first).
    Each table may instead be a cubic {coefficients (lowest first), low, high}, and ring a list of
    16 of them, each with its band. Other keys are ignored.
    """
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a dict")
    missing = [key for key in SCALARS + ["window", "filters", "vi_pole", "pump_unit", "pump_mismatch", "ring"]
               if key not in parameters]
    if missing:
        raise ModelError("parameters lack " + ", ".join(missing))
    values = {key: _number(key, parameters[key], positive=key in ("vmid", "pfd_reset", "bias_start"))
              for key in SCALARS}
    filters = _filters(parameters["filters"])
    for key in ("pfd_delay", "divider_delay"):
        if values[key] < 0:
            raise ModelError(f"{key} must not be negative")
    window = parameters["window"]
    if not isinstance(window, (list, tuple)) or len(window) != 2:
        raise ModelError("window must be [low, high]")
    low, high = (_number("window", v) for v in window)
    if not low < values["vmid"] < high:
        raise ModelError(f"vmid {values['vmid']} V lies outside the window {low} to {high} V")
    pole = parameters["vi_pole"]
    pole = 0.0 if pole is None or pole == math.inf else _number("vi_pole", pole, positive=True)
    scale = _number("frequency_scale", frequency_scale, positive=True)
    skew = _number("pfd_skew", parameters.get("pfd_skew", 0.0))
    if abs(skew) > values["pfd_delay"]:
        raise ModelError(f"pfd_skew {skew} s is longer than pfd_delay {values['pfd_delay']} s")

    unit = _curve("pump_unit", parameters["pump_unit"], "current")
    base = parameters.get("pump_base", 0.0)
    if isinstance(base, dict):
        base = _curve("pump_base", base, "current")[0]
    else:
        base = [_number("pump_base", base), 0.0, 0.0, 0.0]
    mismatch = parameters["pump_mismatch"]
    if isinstance(mismatch, dict):
        mismatch = _curve("pump_mismatch", mismatch, "mismatch")
    else:
        mismatch = ([_number("pump_mismatch", mismatch), 0.0, 0.0, 0.0], unit[1], unit[2])

    lines = ["vmid %.9e" % values["vmid"], "window %.9e %.9e" % (low, high)]
    lines += ["filter %d %.9e %.9e %.9e" % row for row in filters]
    lines.append("pfd_delay %.9e" % values["pfd_delay"])
    lines.append("pfd_skew %.9e" % skew)
    lines += ["%s %.9e" % (key, values[key]) for key in ("pfd_reset", "divider_delay")]
    lines += ["vi_pole %.9e" % pole, "bias_start %.9e" % values["bias_start"]]
    lines.append(_line("pump_unit", *unit))
    lines.append("pump_base " + " ".join("%.9e" % c for c in base))
    lines.append(_line("pump_mismatch", *mismatch))
    for band, curve in enumerate(_ring(parameters["ring"])):
        lines.append(_line("ring %d" % band, *curve, scale=scale))
    lines.append("end")
    return "\n".join(lines) + "\n"


def ring_frequency(parameters, band, vctrl):
    """The model's ring frequency of one band at a control voltage, from the same cubic as the model."""
    (c0, c1, c2, c3), low, high = _ring(parameters["ring"])[band]
    x = min(max(vctrl, low), high)
    return c0 + x * (c1 + x * (c2 + x * c3)) + (vctrl - x) * (c1 + x * (2 * c2 + 3 * c3 * x))


def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read model parameters {path}: {error}") from None


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def compile_bench(bench, folder, extra=()):
    """Compile the model blocks, any extra sources and one testbench of model/tb with iverilog."""
    sources = [str(MODEL / (block + ".sv")) for block in BLOCKS] + [str(s) for s in extra]
    sources.append(str(BENCHES / (bench + ".sv")))
    for source in sources:
        if not os.path.isfile(source):
            raise ModelError(f"missing source {source}")
    executable = os.path.join(folder, bench + ".vvp")
    result = subprocess.run([_tool("iverilog"), "-g2012", "-s", bench, "-o", executable] + sources,
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    return executable


LINE = re.compile(r"^(?:(?P<name>[a-z_][a-z0-9_]*) = (?P<value>\S+)"
                  r"|(?P<kind>ref|fb|lock) (?P<time>\S+)(?: (?P<extra>\S+))?"
                  r"|check failed: (?P<failure>.*))$")


def parse(text):
    """Figures, edges and check failures of a model run; any other line, or a missing count, fails."""
    figures, edges, failures = {}, {"ref": [], "fb": [], "lock": []}, []
    controls = []
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.rstrip())
        if not match:
            raise ModelError(f"unparsed line {number}: {line!r}")
        if match["failure"] is not None:
            failures.append(match["failure"])
            continue
        try:
            if match["name"]:
                if match["name"] in figures:
                    raise ModelError(f"{match['name']} printed twice")
                figures[match["name"]] = float(match["value"])
            else:
                edges[match["kind"]].append(float(match["time"]))
                if match["kind"] == "ref" and match["extra"] is not None:
                    controls.append(float(match["extra"]))
        except ValueError:
            raise ModelError(f"garbled number on line {number}: {line!r}") from None
    if failures:
        raise ModelError("model checks failed:\n" + "\n".join(failures))
    if "failures" not in figures:
        raise ModelError("the run ended without its failure count")
    if figures["failures"] != 0:
        raise ModelError(f"the run counted {figures['failures']:.0f} failures")
    return figures, {kind: np.array(times) for kind, times in edges.items()}, np.array(controls)


def simulate(executable, arguments, folder):
    result = subprocess.run([_tool("vvp"), "-n", executable] + arguments, cwd=folder,
                            capture_output=True, text=True, timeout=TIMEOUT)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(result.stdout)
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"vvp exited with {result.returncode}:\n{result.stderr}")
    return parse(result.stdout)


def _folder(folder):
    if folder is None:
        return tempfile.mkdtemp(prefix="loop_model_")
    os.makedirs(folder, exist_ok=True)
    return folder


def phase_step(parameters, band, n, cycles=200, start_error=START_ERROR, preset_frequency=None, folder=None,
               preset_control=None):
    """Release from the preset with the feedback start_error behind the reference, as the settling run does.

    The filter presets to vmid, or to preset_control for a step from lock. With preset_frequency
    every band's curve is scaled so that the model's ring starts at that frequency at the preset
    level. Returns the phase error (fb minus ref) at each reference edge after release.
    """
    if n % 2 or not 16 <= n <= 32:
        raise ModelError(f"N = {n}: the divider makes even ratios from 16 to 32")
    if not 0 <= band < BANDS:
        raise ModelError(f"band {band} outside 0 to 15")
    level = _number("vmid", parameters.get("vmid"))
    arguments = []
    if preset_control is not None:
        level = _number("preset_control", preset_control)
        arguments.append("+preset_control=%.9f" % level)
    scale = 1.0
    if preset_frequency is not None:
        scale = _number("preset_frequency", preset_frequency, positive=True) / ring_frequency(parameters, band, level)
    folder = _folder(folder)
    path = os.path.join(folder, "parameters.txt")
    with open(path, "w") as handle:
        handle.write(parameters_text(parameters, scale))
    executable = compile_bench("step_tb", folder)
    figures, edges, controls = simulate(executable, [
        "+model_parameters=" + path, "+band=%d" % band, "+p=%d" % (n // 2), "+cycles=%d" % cycles,
        "+start_error=%.6e" % start_error, "+preset_cycles=%d" % PRESET_CYCLES] + arguments, folder)
    for name in ("preset_frequency", "preset_control", "release"):
        if name not in figures:
            raise ModelError(f"the phase-step run printed no {name}")
    if abs(figures["preset_control"] - level) > 1e-6:
        raise ModelError("the model preset its filter at %.4f V, not %.4f V" % (figures["preset_control"], level))
    if edges["ref"].size != cycles:
        raise ModelError(f"{edges['ref'].size} reference edges, {cycles} expected")
    errors = measure.phase_errors(edges["ref"], edges["fb"], keep_unmatched=True)
    return {"errors": errors, "ref": edges["ref"], "fb": edges["fb"], "control": controls,
            "preset_frequency": figures["preset_frequency"], "preset_control": figures["preset_control"],
            "release": figures["release"], "frequency_scale": scale}


def _errors(name, errors, length):
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if errors.ndim != 1 or errors.size < length:
        raise ModelError(f"{name} holds {errors.size} cycles, {length} needed")
    errors = errors[:length]
    if not np.all(np.isfinite(errors)):
        raise ModelError(f"{name} has an unmatched or non-finite cycle")
    return errors


def _response(name, errors, length):
    errors = _errors(name, errors, length)
    final = np.mean(errors[-SETTLED_CYCLES:])
    step = errors[0] - final
    if abs(step) < 1e-12:
        raise ModelError(f"{name} starts at its final value, so it holds no step")
    return (errors - final) / step


def _length(model_errors, transistor_errors, cycles):
    if cycles is None:
        length = min(np.size(model_errors), np.size(transistor_errors))
    elif isinstance(cycles, (int, np.integer)) and not isinstance(cycles, bool):
        length = int(cycles)
    else:
        raise ModelError(f"cycles must be a whole number, not {cycles!r}")
    if length < 2 * SETTLED_CYCLES:
        raise ModelError(f"{length} cycles compared, at least {2 * SETTLED_CYCLES} needed")
    return length


def model_error_pct(model_errors, transistor_errors, cycles=None):
    """Largest difference between two phase-step responses, in % of the step.

    Each response is the phase error at every reference edge after release, taken about its own
    final value (the mean of its last ten cycles) and divided by its own step, so static phase
    error and the exact start error drop out and the shape remains. Both are compared over their
    common length, or over the first cycles.
    """
    length = _length(model_errors, transistor_errors, cycles)
    model = _response("model errors", model_errors, length)
    transistor = _response("transistor errors", transistor_errors, length)
    return float(100 * np.max(np.abs(model - transistor)))


def acquisition_error_pct(model_errors, transistor_errors, cycles=None, period=REFERENCE_PERIOD):
    """Largest difference between two acquisitions, in % of each one's own peak excursion.

    Each response is taken about its own final value and divided by the size of its largest
    excursion from it, so a frequency acquisition whose error runs far past the start is scored
    on its whole swing. Taken about their own finals, two responses a cycle slip apart would look
    alike, so finals a reference period or more apart fail.
    """
    length = _length(model_errors, transistor_errors, cycles)
    responses = []
    for name, errors in (("model errors", model_errors), ("transistor errors", transistor_errors)):
        errors = _errors(name, errors, length)
        final = np.mean(errors[-SETTLED_CYCLES:])
        peak = np.max(np.abs(errors - final))
        if peak < 1e-12:
            raise ModelError(f"{name} stay at their final value, so they hold no excursion")
        responses.append((final, (errors - final) / peak))
    (model_final, model), (transistor_final, transistor) = responses
    if abs(model_final - transistor_final) >= period:
        raise ModelError("the model ends %.1f ns from the transistors, %.1f reference periods: a cycle slip"
                         % ((model_final - transistor_final) * 1e9, (model_final - transistor_final) / period))
    return float(100 * np.max(np.abs(model - transistor)))


def _responses(settle, parameters, band, n, folder):
    """The model's run from the settling run's own start, and both responses edge by edge.

    settle is what the loop bench's settling_run returns: its reference edges after release and
    feedback edges, the ring frequency measured before release, the start error at the first
    reference edge and, for a step from lock, the control voltage held until release. Both
    responses are taken edge by edge, not wrapped at half a reference period, because a ring
    preset well off its lock frequency carries the error past it.
    """
    for key in ("ref_edges", "fb_edges", "preset_frequency", "start_error"):
        if key not in settle:
            raise ModelError(f"the settling run gives no {key}")
    try:
        transistor = measure.sequential_errors(settle["ref_edges"], settle["fb_edges"])
    except measure.MeasureError as error:
        raise ModelError(f"settling run: {error}") from None
    step = phase_step(parameters, band, n, cycles=np.size(settle["ref_edges"]), start_error=settle["start_error"],
                      preset_frequency=settle["preset_frequency"], folder=folder,
                      preset_control=settle.get("start_control"))
    try:
        errors = measure.sequential_errors(step["ref"], step["fb"])
    except measure.MeasureError as error:
        raise ModelError(f"model run: {error}") from None
    return errors, transistor, dict(step, sequential=errors)


def agreement(settle, parameters, band, n, folder=None):
    """model_error_pct of the model's phase step against a settling run, from that run's own start."""
    errors, transistor, step = _responses(settle, parameters, band, n, folder)
    return model_error_pct(errors, transistor), step


def acquisition_agreement(settle, parameters, band, n, folder=None):
    """acquisition_error_pct of the model against a settling run from the preset, from that run's own start."""
    errors, transistor, step = _responses(settle, parameters, band, n, folder)
    return acquisition_error_pct(errors, transistor), step


def logic_sources():
    """The logic of rtl/ with the stand-in for the kit delay cell, for a bench that closes the loop."""
    sources = sorted(RTL.glob("*.sv"))
    if not any(source.name == "pll_ctrl.sv" for source in sources):
        raise ModelError(f"no pll_ctrl in {RTL}")
    return sources + [ROOT / "benches" / "kit_delay.sv"]


PATHS = ("reference", "logic_reference", "feedback")


def cold_lock(parameters, n, stop=60e-6, hold_cycles=64, folder=None, kit_delay=None, paths=None):
    """The logic and the model from reset at divide ratio n: time from reset release to the locked flag.

    The flag counts only with the phase error then within 400 ps, and the loop must stay locked
    for hold_cycles reference cycles after it. kit_delay (s) sets the delay cell of the lock window,
    else its typical Liberty delay. paths (s) delays the bench's reference to the model's phase
    detector ("reference") and to the logic's ref_clk ("logic_reference"), and the model's feedback
    to the logic's fb ("feedback"); without it all three are zero.
    """
    if n % 2 or not 16 <= n <= 32:
        raise ModelError(f"N = {n}: the divider makes even ratios from 16 to 32")
    arguments = ["+n=%d" % n, "+stop_us=%d" % math.ceil(stop * 1e6), "+hold_cycles=%d" % hold_cycles]
    if kit_delay is not None:
        if not 0 < kit_delay < 5e-9:
            raise ModelError("kit delay %r s is not a delay cell's" % kit_delay)
        arguments.append("+kit_delay_ns=%.4f" % (kit_delay * 1e9))
    if paths is not None:
        if not isinstance(paths, dict) or sorted(paths) != sorted(PATHS):
            raise ModelError("paths must give exactly " + ", ".join(PATHS))
        for name in PATHS:
            delay = _number("path " + name, paths[name])
            if not 0 <= delay < 5e-9:
                raise ModelError("path %s of %r s is not a cell path's delay" % (name, delay))
            arguments.append("+%s_delay_ns=%.4f" % (name, delay * 1e9))
    folder = _folder(folder)
    path = os.path.join(folder, "parameters.txt")
    with open(path, "w") as handle:
        handle.write(parameters_text(parameters))
    executable = compile_bench("cold_tb", folder, logic_sources())
    arguments.insert(0, "+model_parameters=" + path)
    figures, _, _ = simulate(executable, arguments, folder)
    if figures.get("lock_time") == -1:
        raise ModelError("no lock within %.0f us at N = %d (cal_fail %s)"
                         % (stop * 1e6, n, "%.0f" % figures["cal_fail"] if "cal_fail" in figures else "unknown"))
    for name in ("lock_time", "lock_error", "lock_band", "lock_control", "lock_p", "held"):
        if name not in figures:
            raise ModelError(f"the cold-lock run printed no {name}")
    if abs(figures["lock_error"]) > LOCK_WINDOW:
        raise ModelError("locked flag at %.2f us with the phase error at %.0f ps"
                         % (figures["lock_time"] * 1e6, figures["lock_error"] * 1e12))
    if figures["lock_p"] != n // 2:
        raise ModelError(f"locked with p = {figures['lock_p']:.0f}, not {n // 2}")
    if figures["held"] != 1:
        raise ModelError("the loop lost lock within %d cycles of the flag" % hold_cycles)
    return {"lock_time": figures["lock_time"], "lock_error": figures["lock_error"],
            "band": int(figures["lock_band"]), "control": figures["lock_control"],
            "final_error": figures["final_error"]}


def slowest(results):
    """The ratio whose cold lock took longest, from {n: cold_lock result}."""
    if not results:
        raise ModelError("no cold-lock result to pick from")
    times = {}
    for n, result in results.items():
        times[n] = _number("lock_time of N = %s" % n, result.get("lock_time") if isinstance(result, dict) else None,
                           positive=True)
    n = max(times, key=times.get)
    return n, times[n]


def cold_lock_all(parameters, ratios=range(16, 33, 2), folder=None, kit_delay=None, paths=None):
    """Cold lock at every ratio; returns the slowest ratio, its lock time, and every result."""
    folder = _folder(folder)
    results = {n: cold_lock(parameters, n, folder=os.path.join(folder, "n%d" % n), kit_delay=kit_delay, paths=paths)
               for n in ratios}
    n, time = slowest(results)
    return n, time, results


def block_check(bench, folder=None):
    """One block's testbench in model/tb; its figures, after every check has passed."""
    folder = _folder(folder)
    executable = compile_bench(bench, folder)
    figures, _, _ = simulate(executable, [], folder)
    return figures


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m opal.model")
    commands = parser.add_subparsers(dest="command", required=True)
    text = commands.add_parser("parameters", help="print the model's parameter file")
    text.add_argument("json")
    step = commands.add_parser("step", help="phase-step run")
    step.add_argument("json")
    step.add_argument("--band", type=int, required=True)
    step.add_argument("--n", type=int, required=True)
    step.add_argument("--cycles", type=int, default=200)
    step.add_argument("--start-error", type=float, default=START_ERROR)
    step.add_argument("--preset-frequency", type=float)
    step.add_argument("--preset-control", type=float)
    step.add_argument("--folder")
    cold = commands.add_parser("cold", help="cold lock with the logic")
    cold.add_argument("json")
    cold.add_argument("--n", type=int, required=True)
    cold.add_argument("--folder")
    checks = commands.add_parser("checks", help="every block testbench")
    checks.add_argument("--folder")
    options = parser.parse_args(argv)

    try:
        if options.command == "parameters":
            sys.stdout.write(parameters_text(load(options.json)))
        elif options.command == "step":
            result = phase_step(load(options.json), options.band, options.n, options.cycles, options.start_error,
                                options.preset_frequency, options.folder, options.preset_control)
            print("preset_frequency_mhz = %.4f" % (result["preset_frequency"] / 1e6))
            print("frequency_scale = %.6f" % result["frequency_scale"])
            for cycle, error in enumerate(result["errors"]):
                print("error_ps_%03d = %.2f" % (cycle, error * 1e12))
        elif options.command == "cold":
            result = cold_lock(load(options.json), options.n, folder=options.folder)
            print("lock_time_us = %.3f" % (result["lock_time"] * 1e6))
            print("lock_error_ps = %.1f" % (result["lock_error"] * 1e12))
            print("band = %d" % result["band"])
            print("lock_control_v = %.4f" % result["control"])
        else:
            for bench in ("pfd_tb", "pump_tb", "filter_tb", "ring_tb", "divider_tb"):
                folder = os.path.join(options.folder, bench) if options.folder else None
                for name, value in block_check(bench, folder).items():
                    print("%s.%s = %g" % (bench, name, value))
    except ModelError as error:
        print("loop model: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
