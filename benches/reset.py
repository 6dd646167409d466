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


# read_slang, the SystemVerilog front end built into this Yosys
def synthesis():
    script = open(os.path.join(ROOT, "benches/synth.ys")).read()
    script = script.replace("synth_stat.txt", os.path.join(FOLDER, "synth_stat.txt"))
    path = os.path.join(FOLDER, "synth.ys")
    open(path, "w").write(script)
    call([tool("yosys"), "-q", "-s", path], cwd=ROOT)
    return logic.latches(open(os.path.join(FOLDER, "synth_stat.txt")).read())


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
