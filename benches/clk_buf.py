import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())
from opal.measure import (average_power, crossings, duty_cycle, min_pulse_width, runt_edges, transition_time,
                          transitions, worst_levels)
from opal.ngspice import CPU_SECONDS, instantiated, kit_cells, run, subcircuits
from opal.waves import read_wrdata

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
JOBS = int(os.environ.get("OPAL_JOBS", "2"))

PERIOD = 1.25e-9
EDGE = 100e-12
# not a divisor of the period, to keep time points off the source breakpoints
STEP = round(PERIOD / 45, 16)
VECTORS = ["v(out)", "i(vbuf)", "i(vmux)", "v(xmux.ring_en)"]

circuit = open(os.path.join(ROOT, "benches/clk_buf.cir")).read()
KIT = os.path.join(FOLDER, "clk_buf_kit.spice")
open(KIT, "w").write(kit_cells(instantiated(circuit), subcircuits(open(NETLIST).read())))


def level(name, changes):
    # logic control as a pwl with 100 ps edges
    points = ["0 0"] if not changes or changes[0][0] > 0 else []
    value = 0
    for time, new in changes:
        points += [f"{time}n {value * VDD}", f"{time + 0.1}n {new * VDD}"]
        value = new
    return f"v{name} {name}_ctl 0 pwl({' '.join(points)})\n" if points else f"v{name} {name}_ctl 0 0\n"


def simulate(name, stop_ns, bypass, hold, ring_run, extra=""):
    deck = f"""clock buffer into 1 pF, {name}
.include {HEADER}
.include {NETLIST}
.include {KIT}
.param period={PERIOD:.6g} edge={EDGE:.6g}
.include {ROOT}/benches/clk_buf.cir
{level('bypass', bypass)}{level('hold', hold)}{level('run', ring_run)}{extra}
.options method=trap klu
.save {" ".join(VECTORS)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:.6g} {stop_ns}n 0 {STEP:.6g}
wrdata {name}.txt {" ".join(VECTORS)}
.endc
.end
"""
    waves = run(deck, FOLDER, name, wave=name + ".txt")
    return (waves[k] for k in list(waves)[:4])


def steady():
    t, out, ibuf, imux = simulate("steady", 100, [], [], [(0, 1)])
    rises = crossings(t, out, VDD / 2, "rise")
    rises = rises[rises > 70e-9]
    if rises.size < 10:
        raise SystemExit(f"steady run: {rises.size} output cycles after 70 ns")
    start, stop = rises[0], rises[-1]
    inside = (t >= start) & (t <= stop)
    high, low = worst_levels(t, out, rises)
    swing = (high - low) / VDD * 100

    falls = crossings(t[inside], out[inside], VDD / 2, "fall")
    duty = duty_cycle(rises, falls, PERIOD) * 100

    # 10-90 % edges
    rise = transition_time(t[inside], out[inside], 0.1 * VDD, 0.9 * VDD, "rise")
    fall = transition_time(t[inside], out[inside], 0.1 * VDD, 0.9 * VDD, "fall")
    return {"swing_pct": swing, "duty_pct": duty, "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
            "buffer_power_mw": average_power(t, -ibuf, VDD, start, stop) * 1e3,
            "mux_power_mw": average_power(t, -imux, VDD, start, stop) * 1e3, "high_v": high, "low_v": low}


def switching():
    # bypass toggled with the ring running, then hold, ring stopped mid-phase, bypass
    t, out, ibuf, imux = simulate("switching", 700, [(100, 1), (300, 0), (500, 1)], [(400, 1)], [(0, 1), (450.3, 0)])
    marks = transitions(t, out, VDD / 2, start=60e-9)
    runts = runt_edges(t, out, 0.2 * VDD, 0.8 * VDD, start=60e-9)
    ref_seen = np.any(np.diff(marks[marks > 500e-9]) > 15e-9)
    return {"mux_min_pulse_ps": min_pulse_width(marks) * 1e12, "mux_runts": runts,
            "mux_ref_after_stop": int(ref_seen)}


def stranded():
    # the ring stops with its enable set, so only the clear from hold can hand over to the reference
    t, out, ibuf, imux = simulate("stranded", 500, [(300, 1)], [(250, 1)], [(0, 1), (200.3, 0)])
    marks = transitions(t, out, VDD / 2)
    return {"mux_ref_after_clear": int(np.sum(marks > 300e-9) >= 4)}


def power_up():
    # bypass set and the ring never started; the ring-side enable starts at 1, as a flip-flop may power up,
    # and hold, which the logic asserts from reset, must clear it through the reference flip-flops
    # the kit flip-flop's slave latch (a_1108_47#, a_1283_21#) and master latch (a_543_47#, a_761_289#)
    # hold its state, so they start it: Q = 1 in x2 and x3 (ring side), Q = 0 in x6 and x7 (reference side)
    lines = []
    for flop, q in (("x2", 1), ("x3", 1), ("x6", 0), ("x7", 0)):
        for node, value in (("a_1108_47#", q), ("a_1283_21#", 1 - q), ("a_543_47#", 1 - q), ("a_761_289#", q)):
            lines.append(".ic v(xmux.%s.%s)=%g" % (flop, node, value * VDD))
    start = "\n".join(lines)
    t, out, ibuf, imux = simulate("power_up", 300, [(0, 1)], [(0, 1)], [], start)
    wave = read_wrdata(os.path.join(FOLDER, "power_up.txt"))
    enable = wave["v(xmux.ring_en)"]
    if np.interp(0.5e-9, t, enable) < 0.9 * VDD:
        raise SystemExit("power-up run: the ring-side enable did not start set, so the case was not made")
    marks = transitions(t, out, VDD / 2)
    return {"mux_enable_at_start_v": float(np.interp(0.5e-9, t, enable)),
            "mux_ref_at_power_up": int(np.sum(marks > 200e-9) >= 4)}


with ThreadPoolExecutor(max(1, JOBS)) as pool:
    jobs = [pool.submit(steady), pool.submit(switching), pool.submit(stranded), pool.submit(power_up)]
    figures = {}
    for job in jobs:
        figures.update(job.result())
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
print(f"ngspice_cpu_s = {sum(CPU_SECONDS.values()):.0f}")
