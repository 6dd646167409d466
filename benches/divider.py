import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())
from opal.measure import average_power, count_errors, crossings, delays_after
from opal.ngspice import CPU_SECONDS, instantiated, kit_cells, run, subcircuits
from opal.waves import read_wrdata

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = os.environ["SIGNOFF_DIR"]
PROCESS = os.environ.get("SIGNOFF_PROCESS", "tt")
VDD = float(os.environ["SIGNOFF_VDD"])
JOBS = int(os.environ.get("OPAL_JOBS", "2"))

SETTLE = 1.5
MEASURED = 4
DELAY_MHZ = 800

# the sweep only looks for the first miscount, which at every corner so far was a miscount in every
# period, so its runs count three periods
SWEEP_MEASURED = 3
TOP_MHZ = {"ff": 2500}.get(PROCESS, 1600)
SWEEP_MHZ = [800, 1200, 1600, 2000, 2500, 3000, 3500]
LOW_MHZ = 250
VECTORS = ["v(clk)", "v(fb)", "i(vdiv)"]


def kit_text():
    circuit = open(os.path.join(ROOT, "benches/divider.cir")).read()
    netlist = open(NETLIST).read()
    return kit_cells(instantiated(circuit), subcircuits(netlist))


KIT = os.path.join(FOLDER, "divider_kit.spice")
open(KIT, "w").write(kit_text())


def timing(mhz):
    # times rounded to 1 fs and 45 steps a cycle where the feedback delay is read, 30 where only
    # edges are counted; neither divides a period exactly, because a step that did left ngspice
    # stranded on a source breakpoint (timestep too small)
    period = round(1e-6 / mhz, 15)
    edge = round(min(0.15 * period, 100e-12), 15)
    step = round(period / (45 if mhz == DELAY_MHZ else 30), 16)
    return period, edge, step


def measured(mhz, ratio):
    return SWEEP_MEASURED if ratio == 30 else MEASURED


def timed(mhz, ratio):
    # the runs that give fb_delay_ps, its spread and divider_power_mw
    return mhz == DELAY_MHZ and ratio != 30


def name(mhz, ratio):
    return f"div_{ratio}_{mhz}"


def deck(jobs):
    """One deck for a chain of (MHz, ratio) runs, the clock and the ratio altered between them."""
    period, edge, _ = timing(jobs[0][0])
    lines = [f"divider count, {len(jobs)} runs",
             f".include {HEADER}",
             f".include {NETLIST}",
             f".include {KIT}",
             f".include {ROOT}/spice/divider.spice",
             f".param period={period:.6g} edge={edge:.6g}",
             ".param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0",
             f".include {ROOT}/benches/divider.cir",
             ".options method=trap klu",
             ".save " + " ".join(VECTORS),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    for mhz, ratio in jobs:
        period, edge, step = timing(mhz)
        p = ratio // 2
        stop = (SETTLE + measured(mhz, ratio) + 0.5) * ratio * period
        lines += [f"alter vp{k} dc={VDD * ((p >> k) & 1):g}" for k in range(5)]
        if timed(mhz, ratio):
            lines += [f"alter @vsrc[pulse] = [ 0 {VDD:g} 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g} ]",
                      "alter vsmooth dc=0"]
        else:
            lines += ["alter @vsrc[pulse] = [ 0 0 0 1e-09 1e-09 1 2 ]", "alter vsmooth dc=1"]
        lines += [f"alter vrate dc={1e-9 / period:.12g}",
                  f"alter vedge dc={edge / period:.12g}",
                  f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                  f"wrdata {name(mhz, ratio)}.txt {' '.join(VECTORS)}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def analyse(mhz, ratio, waves):
    period = timing(mhz)[0]
    t, clk, fb, current = (waves[k] for k in list(waves)[:4])
    clk_edges = crossings(t, clk, VDD / 2, "rise")
    fb_edges = crossings(t, fb, VDD / 2, "rise")
    fb_edges = fb_edges[fb_edges > SETTLE * ratio * period]
    if fb_edges.size < measured(mhz, ratio):
        return {"errors": measured(mhz, ratio), "delay": np.nan, "spread": np.nan, "power": np.nan}
    errors = count_errors(clk_edges, fb_edges, ratio)
    delays = delays_after(clk_edges, fb_edges)
    power = average_power(t, -current, VDD, fb_edges[0], fb_edges[-1])
    return {"errors": errors, "delay": np.mean(delays), "spread": np.ptp(delays), "power": power}


def simulate(chain):
    label = "chain_" + name(*chain[0])
    run(deck(chain), FOLDER, label, wave=name(*chain[-1]) + ".txt")
    return {job: analyse(*job, read_wrdata(os.path.join(FOLDER, name(*job) + ".txt"))) for job in chain}


# the ring's highest clock at this corner, a sweep above it, and a slow clock for leakage
jobs = [(800, 16), (800, 24), (800, 32), (TOP_MHZ, 16), (TOP_MHZ, 32), (LOW_MHZ, 32)]
jobs += [(mhz, 30) for mhz in SWEEP_MHZ]
jobs = list(dict.fromkeys(jobs))

# the sweep and the counted runs in two chains, each paying the netlist expansion once
sweep = [(mhz, 30) for mhz in SWEEP_MHZ]
counted = [job for job in jobs if job not in sweep]
chains = [counted, sweep] if JOBS > 1 else [counted + sweep]
results = {}
with ThreadPoolExecutor(len(chains)) as pool:
    for part in pool.map(simulate, chains):
        results.update(part)
for (mhz, ratio), r in results.items():
    print(f"# {mhz} MHz n = {ratio}: {r['errors']} errors, fb delay {r['delay'] * 1e12:.1f} ps", file=sys.stderr)
for label, seconds in sorted(CPU_SECONDS.items()):
    print(f"# {label}: {seconds:.0f} cpu s", file=sys.stderr)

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
print(f"ngspice_cpu_s = {sum(CPU_SECONDS.values()):.0f}")
