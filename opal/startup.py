import os
import re

import numpy as np

from . import measure, ngspice

RELEASE = 20e-9
EDGE = 1e-9
LENGTH = 2.0e-6
TAIL = 0.4e-6
BIAS_STEP = 1e-6
STEP = 2e-9

VMID_TOLERANCE = 10e-3
VMID_RATIO = 0.85 / 1.8
VMID_WINDOW = 0.05
CURRENT_TOLERANCE = 0.02
POWER_DOWN_LIMIT = 2e-3

# ring runs: 65 steps a cycle at band 8 and ff, current averaged once the ring has started
RING_LENGTH = 40e-9
RING_AVERAGE = 20e-9
RING_STEP = 25e-12

# band of the search's first trial, pump code for 800 MHz
BAND = 8
PUMP_CODE = 16

UNIT = "@m.xfront.xv2i.xmunit.msky130_fd_pr__pfet_01v8_lvt[id]"
PROBES = {
    "vmid": "v(vmid)",
    "vctrl": "v(vctrl)",
    "plate": "v(xfront.xfilter.plate)",
    "unit": UNIT,
    "front": "i(vfront)",
    "pd": "v(xfront.pdq)",
    "preset": "v(xfront.presetq)",
    "nbias": "v(xfront.nbias)",
    "ring_supply": "v(supply)",
}
RING_PROBES = ["v(clk)", "i(vsense)", "i(vfront)", "i(vosc)", UNIT]

# slow nodes carried from the start-up run into the ring run at the end of the bias step
STATE = ["vmid", "vctrl", "xfront.xfilter.plate", "xfront.xbias.og", "xfront.xv2i.pmir"]


def _ring_instance(ring_text, nets):
    match = re.search(r"^\s*\.subckt\s+ring\s+(.*)$", ring_text, re.M | re.I)
    if not match:
        raise ngspice.SimulationError("ring subcircuit not found")
    ports = match.group(1).split()
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ngspice.SimulationError("no net for ring ports: " + " ".join(missing))
    return "xring " + " ".join(nets[port] for port in ports) + " ring"


def _front(header, netlist, kit, root, vdd, pd):
    code = [vdd if PUMP_CODE >> k & 1 else 0 for k in range(5)]
    return [
        ".include " + header,
        ".include " + netlist,
        ".include " + kit,
        ".include " + os.path.join(root, "spice", "pll_front.spice"),
        "vfront avdd 0 %g" % vdd,
        "",
        "* pd reaches the front end's own kit buffer with a 1 ns edge",
        "vpd pdsrc 0 " + pd,
        "vpre presetsrc 0 %g" % vdd,
        "vref refsrc 0 0",
        "vfb fbsrc 0 0",
        "xbfb fbsrc 0 0 avdd avdd fb sky130_fd_sc_hd__buf_1",
        "\n".join("vp%d p%dsrc 0 %g" % (k, k, code[k]) for k in (4, 3, 2, 1, 0)),
        "xfront avdd 0 refsrc fb p4src p3src p2src p1src p0src presetsrc pdsrc vctrl supply vmid refq ref_out fb_out pll_front",
    ]


def _control(step, stop, probes):
    return [
        ".options method=trap klu",
        ".save " + " ".join(probes),
        ".control",
        "set num_threads=1",
        "tran %g %.6e 0 %g" % (step, stop, step),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
        "",
    ]


def start_deck(header, netlist, kit, root, vdd):
    """pll_front held in power-down until RELEASE, preset asserted throughout."""
    pd = "pwl(0 %g %.6e %g %.6e 0)" % (vdd, RELEASE, vdd, RELEASE + EDGE)
    lines = ["bias start-up from power-down with the filter preset"]
    lines += _front(header, netlist, kit, root, vdd, pd)
    lines += ["", "* the ring's supply is left to v2i's own pull-down and wire load in this run"]
    probes = list(PROBES.values()) + ["v(%s)" % node for node in STATE if "v(%s)" % node not in PROBES.values()]
    lines += _control(STEP, RELEASE + LENGTH, probes)
    return "\n".join(lines)


def ring_deck(header, netlist, kit, root, vdd, state=None):
    """pll_front running with its ring at a fixed band, from the settled point or from state."""
    ring = os.path.join(root, "spice", "ring.spice")
    nets = {"vdd": "rvdd", "vss": "0", "ring_supply": "ring_supply", "vmid": "vmid", "clk": "clk"}
    nets.update({"row%d" % k: "row%d" % k for k in range(4)})
    nets.update({"col%d" % k: "col%d" % k for k in range(4)})
    band = [vdd if BAND >> k & 1 else 0 for k in range(4)]
    lines = ["pll_front with its ring, preset asserted, band %d" % BAND, ".include " + ring]
    lines += _front(header, netlist, kit, root, vdd, "0")
    lines += [
        "vosc rvdd 0 %g" % vdd,
        "vsense supply ring_supply 0",
        "\n".join("vband%d band%dsrc 0 %g" % (k, k, band[k]) for k in (3, 2, 1, 0)),
        "\n".join("xbband%d band%dsrc 0 0 rvdd rvdd band%d sky130_fd_sc_hd__buf_1" % (k, k, k)
                  for k in (3, 2, 1, 0)),
        "xdecoder rvdd 0 band3 band2 band1 band0 row3 row2 row1 row0 col3 col2 col1 col0 band_decoder",
        _ring_instance(open(ring).read(), nets),
        "xdiv2 rvdd 0 clk divq divqb div2_tspc",
        "",
        "* the symmetric ring's operating point is its balance point, so the first stage starts unbalanced",
        ".ic v(xring.p1)=%g v(xring.n1)=0" % (vdd / 2),
    ]
    if state:
        lines.append(".ic " + " ".join("v(%s)=%.6g" % item for item in state.items()))
    lines += _control(RING_STEP, RING_LENGTH, RING_PROBES)
    return "\n".join(lines)


def kit_text(netlist, root):
    texts = [open(netlist).read()] + [open(os.path.join(root, "spice", name)).read()
                                      for name in ("ring.spice", "pll_front.spice")]
    defined = set().union(*(ngspice.subcircuits(text) for text in texts))
    needed = set().union(*(ngspice.instantiated(text) for text in texts))
    needed |= {"sky130_fd_sc_hd__buf_1"}
    return ngspice.kit_cells(needed, defined)


RUNNING_LIMIT = 20e-3


def power_down_state(waves, vdd):
    """Check the operating point at t = 0 is the power-down state, and return its supply current."""
    t = waves["time"]
    current = measure.start_current(t, waves[PROBES["front"]], POWER_DOWN_LIMIT)
    levels = {"pd": (0.9 * vdd, None), "preset": (0.9 * vdd, None), "nbias": (None, 0.1),
              "ring_supply": (None, 0.1)}
    for name, (low, high) in levels.items():
        value = float(waves[PROBES[name]][0])
        if (low is not None and value < low) or (high is not None and value > high):
            raise measure.MeasureError("%s at %.3f V at t = 0: not the power-down state" % (name, value))
    return current


def settling(t, v, tolerance, relative, start):
    """Settling time after start and the final value, the mean over the last TAIL.

    tolerance is in volts or amperes, or a share of the final value when relative. A wave still
    moving at the end gets the whole run after start, which no bias step can hold.
    """
    final = float(np.mean(v[t > t[-1] - TAIL]))
    band = tolerance * abs(final) if relative else tolerance
    try:
        final = measure.settled_value(t, v, TAIL, band / 2)
        return measure.settling_time(t, v, final, band, start, TAIL), final
    except measure.UnsettledError:
        return t[-1] - start, final


def analyse_start(waves, vdd):
    t = waves["time"]
    idle = power_down_state(waves, vdd)
    release = RELEASE + EDGE / 2
    vmid = waves[PROBES["vmid"]]
    vmid_time, vmid_final = settling(t, vmid, VMID_TOLERANCE, False, release)

    # a bias stuck in its zero-current state also settles, at the wrong vmid
    if abs(vmid_final / (VMID_RATIO * vdd) - 1) > VMID_WINDOW:
        vmid_time = t[-1] - release
    unit_time, unit_final = settling(t, np.abs(waves[UNIT]), CURRENT_TOLERANCE, True, release)
    step_end = release + BIAS_STEP
    return {
        "vmid_us": vmid_time * 1e6,
        "unit_us": unit_time * 1e6,
        "vmid_v": vmid_final,
        "unit_ua": unit_final * 1e6,
        "vctrl_error_mv": abs(measure.sample(t, waves[PROBES["vctrl"]] - vmid, step_end)) * 1e3,
        "power_down_ua": idle * 1e6,
    }


def state_at(waves, when):
    """Voltages of the slow nodes at time when, for a ring run's .ic."""
    return {node: measure.sample(waves["time"], waves["v(%s)" % node], when) for node in STATE}


def analyse_ring(waves, vdd):
    """Ring and unit current over the last RING_AVERAGE, and the ring frequency; zero if it stopped."""
    t = waves["time"]
    measure.start_current(t, waves["i(vfront)"] + waves["i(vosc)"], RUNNING_LIMIT)
    begin, end = t[-1] - RING_AVERAGE, t[-1]
    edges = measure.crossings(t, waves["v(clk)"], vdd / 2, "rise", 0.2 * vdd)
    edges = edges[edges > begin]
    frequency = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size > 2 else 0.0
    return {
        "current": measure.average_power(t, waves["i(vsense)"], 1.0, begin, end),
        "unit": measure.average_power(t, waves[UNIT], 1.0, begin, end),
        "frequency": frequency,
    }


def simulate(header, netlist, folder, vdd, root=None):
    """Start-up figures of the front end and its ring at this corner.

    The start-up run gives vmid's and v2i's unit current's settling after pd falls (us). The ring
    runs, one from the state at the end of the bias step and one from the settled point, give the
    ring current's error at the end of the bias step. settle_us is the larger settling time, and
    the figure that the loop model takes as its bias time.
    """
    root = root or os.getcwd()
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(folder, "startup_kit.spice")
    with open(kit, "w") as handle:
        handle.write(kit_text(netlist, root))

    waves = ngspice.run(start_deck(header, netlist, kit, root, vdd), _folder(folder, "start"), "start")
    figures = analyse_start(waves, vdd)
    # the ring run's averaging window is centred on the end of the bias step
    state = state_at(waves, RELEASE + EDGE / 2 + BIAS_STEP - RING_LENGTH + RING_AVERAGE / 2)

    rings = {}
    for name, start in (("step", state), ("settled", None)):
        deck = ring_deck(header, netlist, kit, root, vdd, start)
        rings[name] = analyse_ring(ngspice.run(deck, _folder(folder, name), name), vdd)
    step, settled = rings["step"], rings["settled"]
    if settled["frequency"] == 0 or step["frequency"] == 0:
        error = 1.0
    else:
        error = abs(step["current"] - settled["current"]) / settled["current"]

    figures.update({
        "settle_us": max(figures["vmid_us"], figures["unit_us"]),
        "ring_step_error_pct": error * 100,
        "ring_current_ua": settled["current"] * 1e6,
        "ring_mhz": settled["frequency"] / 1e6,
        "ring_unit_ratio": settled["current"] / settled["unit"],
    })
    return figures


def _folder(folder, name):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    return path
