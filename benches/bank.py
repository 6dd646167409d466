#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from opal import measure, ngspice  # noqa: E402
from opal.waves import read_wrdata  # noqa: E402
from opal.measure import MeasureError  # noqa: E402
from opal.ngspice import SimulationError  # noqa: E402

SEQUENCE = (12, 5, 9, 14, 3, 0, 2, 8, 13, 4, 1, 11, 15, 6, 10, 7)
BANDS = range(16)
GRADIENT = 0.02
VCTRL = 0.85
SETTLE = 2
CYCLES = 4
STEPS = 20
SLACK = 1.05
# periods a run lasts: the last counted rising edge comes about 6.45 periods after the start
LENGTH = SETTLE + CYCLES + 0.5

# the kit draws a MIM unit as (W + dw)(L + dw) with dw = 0.15 um
MIM_DW = 0.15

# band 0: step from a period short enough for the fastest corner, length from one long enough
# for the slowest
FIRST_PERIOD = 0.9e-9
FIRST_LENGTH = 1.7e-9

HEADER, NETLIST, FOLDER, VDD = ngspice.environment("bank")
CIRCUIT = os.path.join(ROOT, "benches", "bank.cir")
RING = os.path.join(ROOT, "spice", "ring.spice")


def gradient(position):
    """Relative capacitance of the unit at a position, 2 % from end to end, centred on the array."""
    return 1 + GRADIENT * (position - 7.5) / 15


def stage_block(text):
    match = re.search(r"(?ims)^\.subckt\s+ring_stage\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SimulationError("no ring_stage subcircuit in " + NETLIST)
    return match


def select_inputs(stage):
    """Row and column nets of each side's select gate, by position, from either netlist.

    The schematic places one a21oi per unit (xselp<position>, xseln<position>). The extraction is
    flat, so there the gate's inputs are the row and column nets on the gates of the transistors
    that touch its output (selb) or its inner nodes (xsel..._*)."""
    inputs = {}
    for line in stage.splitlines():
        match = re.match(r"(?i)xsel([pn])(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s", line)
        if match:
            inputs[match.group(1).lower(), int(match.group(2))] = \
                {net.lower() for net in match.group(3, 4, 5) if net.lower() != "vss"}
    if inputs:
        return inputs
    for line in stage.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "fet" not in fields[5]:
            continue
        drain, gate, source = (net.lower() for net in fields[1:4])
        for net in (drain, source):
            match = re.fullmatch(r"(?:selb([pn])(\d+)|xsel([pn])(\d+)_\S+)", net)
            if match:
                side, position = (match.group(1), match.group(2)) if match.group(1) else match.group(3, 4)
                key = (side, int(position))
                inputs.setdefault(key, set())
                if re.fullmatch(r"(row|col)\d", gate):
                    inputs[key].add(gate)
    return inputs


def check_order(stage):
    """Position of each unit from its select gate's inputs, which must follow the switching sequence."""
    inputs = select_inputs(stage)
    expected = {(side, position) for side in "pn" for position in BANDS}
    if set(inputs) != expected:
        raise SimulationError("ring_stage has select gates at %s, one on each side at 0 to 15 expected"
                              % sorted(inputs))
    for (side, position), nets in sorted(inputs.items()):
        rows = sorted(int(net[3]) for net in nets if net.startswith("row"))
        columns = [int(net[3]) for net in nets if net.startswith("col")]
        if not nets:
            code = len(SEQUENCE) - 1
        elif len(columns) == 1 and rows and rows[0] < 4:
            code = 4 * rows[0] + columns[0]
            if rows != ([rows[0], rows[0] + 1] if rows[0] < 3 else [3]):
                raise SimulationError("select gate %s%d has inputs %s" % (side, position, sorted(nets)))
        else:
            raise SimulationError("select gate %s%d has inputs %s" % (side, position, sorted(nets)))
        if SEQUENCE[code] != position:
            raise SimulationError("select gate %s%d is unit %d of the sequence, which sits at position %d"
                                  % (side, position, code, SEQUENCE[code]))


def graded_stage(stage):
    """ring_stage with every MIM unit scaled by the gradient at its position, which the unit's
    bottom plate names (bot<side><position>) in both netlists."""
    seen = []

    def grade(match):
        position = int(match.group(2))
        sizes = dict((key.lower(), float(value)) for key, value in
                     re.findall(r"(?i)\b([wl])=([0-9.eE+-]+)", match.group(3)))
        if set(sizes) != {"w", "l"}:
            raise SimulationError("MIM unit at position %d has no W and L: %s" % (position, match.group(0)))
        seen.append(position)
        area = (sizes["w"] + MIM_DW) * (sizes["l"] + MIM_DW) * gradient(position)
        length = area / (sizes["w"] + MIM_DW) - MIM_DW
        rest = re.sub(r"(?i)\b([wl])=([0-9.eE+-]+)", lambda m: "%s=%s" % (m.group(1), sizes["w"] if
                      m.group(1).lower() == "w" else "%.6f" % length), match.group(3))
        return match.group(1) + rest

    pattern = r"(?im)^(x\S+\s+\S+\s+bot[pn](\d+)\s+sky130_fd_pr__cap_mim_m3_1\b)(.*)$"
    graded = re.sub(pattern, grade, stage)
    if sorted(seen) != sorted(list(BANDS) * 2):
        raise SimulationError("ring_stage holds MIM units at positions %s, two at each of 0 to 15 expected"
                              % sorted(seen))
    return graded


def graded_netlist():
    text = open(NETLIST).read()
    block = stage_block(text)
    check_order(block.group(0))
    path = os.path.join(FOLDER, "cells_graded.spice")
    with open(path, "w") as handle:
        handle.write(text[:block.start()] + graded_stage(block.group(0)) + text[block.end():])
    return path


def control():
    def alters(band):
        return ["alter vband%d dc=%g" % (bit, VDD if band >> bit & 1 else 0) for bit in range(4)]

    return ngspice.band_chain(alters, BANDS, FIRST_PERIOD, FIRST_LENGTH, LENGTH * SLACK, STEPS,
                              ("v(xring.p4)", "v(xring.n4)"), "v(xring.p4)", "v(xring.n4)", SETTLE)


def deck(netlist, kit):
    return f"""ring bands at mid-window, graded bank
.include {HEADER}
.include {netlist}
.include {kit}
.include {RING}
.param window_mid={VCTRL}
.include {CIRCUIT}
.options method=trap klu noopiter
.save v(xring.p4) v(xring.n4)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control()}
quit
.endc
.end
"""


def band_frequency(band):
    waves = read_wrdata(os.path.join(FOLDER, "b%02d.txt" % band))
    t, swing = waves["time"], waves["v(xring.p4)"] - waves["v(xring.n4)"]
    edges = measure.crossings(t, swing, 0.0, "rise", hysteresis=0.2)
    if edges.size < SETTLE + CYCLES + 1:
        raise MeasureError("band %d: %d ring cycles, %d needed" % (band, edges.size - 1, SETTLE + CYCLES))
    return measure.frequency(t, swing, 0.0, start=edges[SETTLE], cycles=CYCLES, hysteresis=0.2)


def main():
    texts = [open(NETLIST).read(), open(RING).read(), open(CIRCUIT).read()]
    kit = os.path.join(FOLDER, "bank_kit.spice")
    try:
        with open(kit, "w") as handle:
            handle.write(ngspice.kit_cells(set().union(*map(ngspice.instantiated, texts)),
                                           set().union(*map(ngspice.subcircuits, texts))))
        ngspice.run(deck(graded_netlist(), kit), FOLDER, "bank", wave="b%02d.txt" % BANDS[-1])
        f = np.array([band_frequency(band) for band in BANDS])
        nominal = measure.band_steps(f)
        missing, band, ratio = measure.missing_bands(f, nominal)
    except (SimulationError, MeasureError, OSError) as error:
        print("bank failed:", error, file=sys.stderr)
        return 1

    steps = -np.diff(f)
    print("missing_bands = %d" % missing)
    print("smallest_step_mhz = %.3f" % (steps.min() / 1e6))
    print("smallest_step_band = %d" % (int(np.argmin(steps)) + 1))
    print("least_step_ratio = %.4f" % ratio)
    print("least_step_ratio_band = %d" % band)
    for b in BANDS:
        print("f_b%02d_mhz = %.3f" % (b, f[b] / 1e6))
    for b in BANDS[1:]:
        print("step_b%02d_pct = %.3f" % (b, 100 * steps[b - 1] / f[b - 1]))
    print("ngspice_cpu_s = %.0f" % sum(ngspice.CPU_SECONDS.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
