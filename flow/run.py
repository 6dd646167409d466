#!/usr/bin/env python3
"""pll_ctrl through the stock OpenROAD flow, with its slack at the slow and fast corners and its routing."""
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from opal import ngspice  # noqa: E402

PLATFORM_PATH = "sky130hd/pll_ctrl/base"
WINDOW_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"
# one feedback line and a reference line twice as long, of WINDOW_STAGES = 1 cell
WINDOW_CELLS = 3
WINDOW_NAME = re.compile(r"^\\?phase\.(feedback|reference)_line\.stage\[\d+\]\.delay$")
TIMEOUT = 3600


class FlowError(Exception):
    pass


def metrics(path, keys):
    """Values of keys in one of the flow's JSON metric files; a missing key or file fails."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise FlowError(f"{os.path.basename(path)} has no " + ", ".join(missing))
    values = {}
    for key in keys:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{key} in {os.path.basename(path)} is {value!r}, not a number")
        values[key] = value
    return values


def window_cells(netlist):
    """Instance names of the phase window's delay cells in a routed Verilog netlist."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise FlowError(f"cannot read the routed netlist: {error}") from None
    if not re.search(r"^\s*module\s+pll_ctrl\b", text, re.M):
        raise FlowError("the routed netlist holds no module pll_ctrl")
    # hold repair takes the same cell as a delay buffer, so the window's are told by their names
    cells = re.findall(r"^\s*" + WINDOW_CELL + r"\s+(\S+)\s*\(", text, re.M)
    return [cell for cell in cells if WINDOW_NAME.search(cell)]


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("openroad or yosys is not installed")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               "DESIGN_CONFIG=" + os.path.join(ROOT, "flow", "config.mk"), "PROJECT_ROOT=" + ROOT,
               "WORK_HOME=" + folder, "NUM_CORES=1"]
    log = os.path.join(folder, "flow.log")
    # one core, taken from the ngspice slots ahead of the analog benches' decks
    ngspice.PRIORITY = 0
    with ngspice.take_slot(), open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT,
                                env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0:
        tail = open(log, errors="replace").read()[-3000:]
        raise FlowError(f"the flow stopped with {result.returncode}:\n{tail}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        run_flow(folder)
        logs = os.path.join(folder, "logs", PLATFORM_PATH)
        results = os.path.join(folder, "results", PLATFORM_PATH)
        route = metrics(os.path.join(logs, "5_2_route.json"), ["detailedroute__route__drc_errors"])
        finish = metrics(os.path.join(logs, "6_report.json"),
                         ["finish__timing__setup__ws", "finish__timing__hold__ws",
                          "finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"])
        cells = window_cells(os.path.join(results, "6_final.v"))
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print("flow bench failed:", error, file=sys.stderr)
        return 1
    if len(cells) != WINDOW_CELLS:
        print(f"flow bench failed: {len(cells)} {WINDOW_CELL} in the routed netlist, not {WINDOW_CELLS}",
              file=sys.stderr)
        return 1
    print("# slack over the slow and fast corners with the 5 % derate, extracted parasitics")
    print("setup_slack_ns = %.3f" % finish["finish__timing__setup__ws"])
    print("hold_slack_ns = %.3f" % finish["finish__timing__hold__ws"])
    print("route_violations = %d" % route["detailedroute__route__drc_errors"])
    print("# phase window cells in the routed netlist: " + " ".join(cells))
    print("cells = %d" % finish["finish__design__instance__count__stdcell"])
    print("area_um2 = %.0f" % finish["finish__design__instance__area__stdcell"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
