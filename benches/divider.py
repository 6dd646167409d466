import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())
from opal.measure import average_power, count_errors, crossings, delays_after
from opal.ngspice import instantiated, kit_cells, run, subcircuits

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = os.environ["SIGNOFF_DIR"]
PROCESS = os.environ.get("SIGNOFF_PROCESS", "tt")
VDD = float(os.environ["SIGNOFF_VDD"])

SETTLE = 1.5
MEASURED = 4
TOP_MHZ = {"ff": 2500}.get(PROCESS, 1600)
SWEEP_MHZ = [800, 1200, 1600, 2000, 2500, 3000, 3500]
LOW_MHZ = 250


def kit_text():
    circuit = open(os.path.join(ROOT, "benches/divider.cir")).read()
    netlist = open(NETLIST).read()
    return kit_cells(instantiated(circuit), subcircuits(netlist))


KIT = os.path.join(FOLDER, "divider_kit.spice")
open(KIT, "w").write(kit_text())


def simulate(mhz, ratio):
    # times rounded to 1 fs and 45 steps a cycle, because a step that divided the period exactly
    # left ngspice stranded on a source breakpoint (timestep too small)
    period = round(1e-6 / mhz, 15)
    edge = round(min(0.15 * period, 100e-12), 15)
    step = round(period / 45, 16)
    p = ratio // 2
    bits = [(p >> k) & 1 for k in range(5)]
    name = f"div_{ratio}_{mhz}"
    stop = (SETTLE + MEASURED + 0.5) * ratio * period
    deck = f"""divider count at {mhz} MHz, n = {ratio}
.include {HEADER}
.include {NETLIST}
.include {KIT}
.include {ROOT}/spice/divider.spice
.param period={period:.6g} edge={edge:.6g}
.param bit4={bits[4]} bit3={bits[3]} bit2={bits[2]} bit1={bits[1]} bit0={bits[0]}
.include {ROOT}/benches/divider.cir
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata {name}.txt v(clk) v(fb) i(vdiv)
.endc
.end
"""
    waves = run(deck, FOLDER, name, wave=name + ".txt")
    t, clk, fb, current = (waves[k] for k in list(waves)[:4])
    clk_edges = crossings(t, clk, VDD / 2, "rise")
    fb_edges = crossings(t, fb, VDD / 2, "rise")
    fb_edges = fb_edges[fb_edges > SETTLE * ratio * period]
    if fb_edges.size < MEASURED:
        return {"errors": MEASURED, "delay": np.nan, "spread": np.nan, "power": np.nan}
    errors = count_errors(clk_edges, fb_edges, ratio)
    delays = delays_after(clk_edges, fb_edges)
    power = average_power(t, -current, VDD, fb_edges[0], fb_edges[-1])
    return {"errors": errors, "delay": np.mean(delays), "spread": np.ptp(delays), "power": power}


# the ring's highest clock at this corner, a sweep above it, and a slow clock for leakage
jobs = [(800, 16), (800, 24), (800, 32), (TOP_MHZ, 16), (TOP_MHZ, 32), (LOW_MHZ, 32)]
jobs += [(mhz, 30) for mhz in SWEEP_MHZ]
jobs = list(dict.fromkeys(jobs))
with ThreadPoolExecutor(1) as pool:
    results = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))
for (mhz, ratio), r in results.items():
    print(f"# {mhz} MHz n = {ratio}: {r['errors']} errors, fb delay {r['delay'] * 1e12:.1f} ps", file=sys.stderr)

count_error = sum(results[job]["errors"] for job in jobs[:6])
fmax = 0
for mhz in SWEEP_MHZ:
    if results[(mhz, 30)]["errors"]:
        break
    fmax = mhz
nominal = {ratio: results[(800, ratio)] for ratio in (16, 24, 32)}
low = results[(LOW_MHZ, 32)]

print(f"count_error = {count_error}")
print(f"count_error_low = {low['errors']}")
print(f"fmax_ok_mhz = {fmax}")
print(f"fb_delay_ps = {nominal[32]['delay'] * 1e12:.1f}")
print(f"fb_delay_spread_ps = {max(r['spread'] for r in nominal.values()) * 1e12:.2f}")
print(f"divider_power_mw = {nominal[32]['power'] * 1e3:.3f}")
