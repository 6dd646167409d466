import os
import re
import subprocess

from .waves import read_wrdata

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


# cpu seconds of every finished ngspice process, by run name
CPU_SECONDS = {}

FAILURE = re.compile(r"\berror\b|singular matrix|timestep too small|no such vector|"
                     r"could not find|unknown subckt|fatal", re.I)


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


def _reap(process, name):
    """Wait for an ngspice process and book its CPU time."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    return process.returncode


def run(deck, folder, name, wave="wave.txt"):
    """Run one ngspice deck in batch mode and return the waveforms it wrote."""
    path = os.path.join(folder, name + ".cir")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        code = _reap(process, name)
    text = open(log, errors="replace").read()
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if code != 0 or bad:
        raise SimulationError("%s failed (exit %d): %s" % (name, code, "; ".join(bad[:5]) or "see " + log))
    data = os.path.join(folder, wave)
    return read_wrdata(data)


class Session:
    """An ngspice process driven through its command pipe.

    The deck's control block runs first, typically a transient that a `stop when` pauses. Each
    command is followed by an echoed marker, and everything up to the marker is logged and checked
    for failures, so a paused run can be read, altered and resumed.
    """

    def __init__(self, deck, folder, name):
        self.folder, self.name, self.count, self.closed = folder, name, 0, False
        path = os.path.join(folder, name + ".cir")
        with open(path, "w") as handle:
            handle.write(deck)
        self.log = open(os.path.join(folder, name + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", path], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def command(self, text):
        self.count += 1
        marker = "@@%s-%d" % (self.name, self.count)
        try:
            self.process.stdin.write(text + "\necho " + marker + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._fail("ngspice has exited")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self._fail("ngspice ended before %r finished" % text.splitlines()[0])
        self.log.flush()
        bad = [line.strip() for line in lines if FAILURE.search(line)]
        if bad:
            self._fail("; ".join(bad[:5]))
        return "".join(lines)

    def wave(self, vectors, wave="wave.txt"):
        self.command("wrdata %s %s" % (wave, " ".join(vectors)))
        return read_wrdata(os.path.join(self.folder, wave))

    def close(self):
        if self.closed:
            return
        self.closed = True
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        code = _reap(self.process, self.name)
        self.log.close()
        if code != 0:
            raise SimulationError("%s: ngspice exited with %d" % (self.name, code))

    def _fail(self, reason):
        self.closed = True
        self.process.kill()
        _reap(self.process, self.name)
        self.log.close()
        raise SimulationError("%s failed: %s" % (self.name, reason))


def environment(bench):
    """The header, netlist, run folder and supply that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("%s bench: %s not set" % (bench, ", ".join(missing)))
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
