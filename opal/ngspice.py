import os
import re
import subprocess

from .waves import read_wrdata

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class SimulationError(RuntimeError):
    pass


def subcircuits(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def instantiated(text):
    names = set()
    for line in text.splitlines():
        line = line.strip()
        if line[:1].lower() != "x":
            continue
        words = [w for w in line.split() if "=" not in w]
        names.add(words[-1].lower())
    return names


def kit_cells(needed, defined, library=KIT_CELLS):
    """Subcircuit text of the kit cells in needed that are not in defined."""
    wanted = {n for n in needed if n.startswith("sky130_fd_sc_hd__")} - defined
    if not wanted:
        return ""
    if not os.path.exists(library):
        raise SimulationError("kit cell library missing: " + library)
    out, keep = [], False
    with open(library) as handle:
        for line in handle:
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if match:
                keep = match.group(1).lower() in wanted
                if keep:
                    wanted.discard(match.group(1).lower())
            if keep:
                out.append(line)
            if keep and re.match(r"\s*\.ends", line, re.I):
                keep = False
    if wanted:
        raise SimulationError("kit cells not found: " + ", ".join(sorted(wanted)))
    return "".join(out)


def run(deck, folder, name, wave="wave.txt", timeout_steps=None):
    """Run one ngspice deck in batch mode and return the waveforms it wrote."""
    path = os.path.join(folder, name + ".cir")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|no such vector|"
                        r"could not find|unknown subckt|fatal", line, re.I)]
    if result.returncode != 0 or bad:
        raise SimulationError("%s failed (exit %d): %s" % (name, result.returncode,
                                                            "; ".join(bad[:5]) or "see " + log))
    data = os.path.join(folder, wave)
    return read_wrdata(data)


def environment(bench):
    """The header, netlist, run folder and supply that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("%s bench: %s not set" % (bench, ", ".join(missing)))
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
