import os
import shutil
import subprocess
import sys
from glob import glob

sys.path.insert(0, os.getcwd())
from opal import logic

ROOT = os.getcwd()
FOLDER = os.environ["SIGNOFF_DIR"]
TIMEOUT = 600


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise logic.LogicError(f"{name} is not installed")
    return path


def call(command, cwd=FOLDER):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or result.stderr.strip():
        raise logic.LogicError(f"{os.path.basename(command[0])} failed with {result.returncode}:\n"
                               + result.stdout[-3000:] + result.stderr[-3000:])
    return result.stdout


def reset_test():
    sources = sorted(glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not any(source.endswith("pll_ctrl.sv") for source in sources):
        raise logic.LogicError("no pll_ctrl in rtl/")
    executable = os.path.join(FOLDER, "reset_tb.vvp")
    call([tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", executable,
          os.path.join(ROOT, "benches/kit_delay.sv")] + sources + [os.path.join(ROOT, "benches/reset_tb.sv")])
    return logic.reset_counts(call([tool("vvp"), "-n", executable]))


# read_slang is the SystemVerilog front end built into this Yosys; the kit's black boxes stand for
# the delay cells, which synthesis must keep as they are
def synthesis():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v")
    if not os.path.isfile(kit):
        raise logic.LogicError(f"no kit black boxes at {kit}")
    sources = sorted(glob(os.path.join(ROOT, "rtl", "*.sv")))
    report = os.path.join(FOLDER, "synth_stat.txt")
    script = os.path.join(FOLDER, "synth.ys")
    with open(script, "w") as handle:
        handle.write(f"read_verilog -lib {kit}\n")
        handle.write("read_slang " + " ".join(sources) + " --top pll_ctrl\n")
        handle.write("synth -top pll_ctrl\n")
        handle.write(f"tee -o {report} stat\n")
    call([tool("yosys"), "-q", "-s", script])
    return logic.latches(open(report).read())


def main():
    try:
        counts = reset_test()
        latches = synthesis()
    except (logic.LogicError, OSError, subprocess.TimeoutExpired) as error:
        print("reset test failed:", error, file=sys.stderr)
        return 1
    print(f"unknown_outputs = {counts['after']}")
    print(f"unknown_in_reset = {counts['during']}")
    print(f"latches = {latches}")
    return 0 if latches == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
