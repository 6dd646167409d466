#!/usr/bin/env python3
"""Loop bench: block measurements, the settling run and the transistor cycles at one corner."""
import concurrent.futures
import os
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from opal import logic, margin, measure, model, ngspice, parameters as blocks  # noqa: E402

FREF = 25e6
TREF = 1 / FREF
N = 32
P = N // 2
LOCK_WINDOW = 200e-12
START_ERROR = 1.5e-9
OFFSET = 300e-12
PRESET_CYCLES = 4
# the logic opens the preset on the falling edge of the seventh reference cycle (two to leave reset,
# one to start, three of bias and one of preset)
LOGIC_PRESET_CYCLES = 7
# d_cosim's output delay, a kit flip-flop's clock to output; the bridges into the logic take 1 ps,
# so that the phase window sees the edges where ngspice's time steps cross the threshold
LOGIC_DELAY = 300e-12
RESET_RELEASE = 1e-9
PRESET_AGREEMENT = 2e-3
SETTLE_CYCLES = 200
# the run from the preset goes on past the logic's lock limit of 250 reference cycles from release,
# so that a flag which rises at the limit is seen
LOGIC_SETTLE_CYCLES = 256
FOLLOW_QUIET = 3e-9
HOLD_START = 30e-9
HOLD_STEP = 14e-9
HOLD_WINDOW = 12e-9
# a ring 350 ppm off at the switch adds 14 ps a cycle that the loop must first absorb
HOLD_TOLERANCE = 2e-4
HOLD_STEADY = 2
HOLD_MOVE = 30e-3
HOLD_LONGEST = 300e-9
HOLD_MISS = 1e-3
TRANSISTOR_CYCLES = 10
TAIL = 5
SEARCH_STOP = 20e-9
VMID_RANGE = (0.6, 1.1)
JOBS = int(os.environ.get("OPAL_JOBS", "2"))


HEADER, NETLIST, FOLDER, VDD = ngspice.environment("loop")
# the loop bench is the longest chain of a whole run, so it asks for a free ngspice slot more often
# and its decks go ahead of the other benches' in the queue
ngspice.POLL = 0.2
ngspice.PRIORITY = 0
SPICE = {name: os.path.join(ROOT, "spice", name + ".spice")
         for name in ("ring", "divider", "pll_front", "pll_core", "ring_model")}


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def deck(title, levels, body, analysis, vectors, options="reltol=1e-4", session=False):
    """A plain ngspice deck: models and cells, the levels above them, the circuit, and a control block.

    Only the vectors read are saved. A session deck leaves ngspice waiting for commands after the analysis.
    """
    texts = [open(NETLIST).read()] + [open(SPICE[name]).read() for name in levels]
    defined = set()
    for text in texts:
        defined |= ngspice.subcircuits(text)
    extra = ngspice.kit_cells(set().union(*(ngspice.instantiated(t) for t in texts + [body])), defined)
    lines = ["* " + title, ".include " + HEADER, ".include " + NETLIST]
    lines += [".include " + SPICE[name] for name in levels]
    lines += [extra, body, ".options method=trap klu " + options,
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "save " + " ".join(vectors), analysis]
    if not session:
        lines += ["wrdata wave.txt " + " ".join(vectors), "quit"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def folder_of(name):
    folder = os.path.join(FOLDER, name)
    os.makedirs(folder, exist_ok=True)
    return folder


def run_all(jobs, workers=JOBS):
    """Run (name, deck) pairs, each in its own folder, and return their waveforms by name."""
    def one(job):
        name, text = job
        return name, ngspice.run(text, folder_of(name), name)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


def supplies(band, p):
    lines = ["vsupply vdd 0 %g" % VDD, "vground vss 0 0"]
    for k, value in zip((3, 2, 1, 0), bits(band, 4)):
        lines.append("vband%d band%d 0 %g" % (k, k, value * VDD))
    for k, value in zip((4, 3, 2, 1, 0), bits(p, 5)):
        lines.append("vp%d p%d 0 %g" % (k, k, value * VDD))
    return lines


# ring, divider and output path at a fixed control voltage, or at vmid as in the preset
def oscillator_deck(band, vctrl, stop, session=False, options="reltol=1e-4"):
    control = "vcontrol vctrl vmid 0" if vctrl is None else "vcontrol vctrl 0 %g" % vctrl
    body = supplies(band, P) + [
        control,
        "vpd pd 0 0",
        "xv2i vdd vss vctrl pd ring_in iunit v2i",
        "vsense ring_in ring_supply 0",
        "xunit iunit iunit vss vss sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xbb3 band3 vss vss vdd vdd bb3 sky130_fd_sc_hd__buf_1",
        "xbb2 band2 vss vss vdd vdd bb2 sky130_fd_sc_hd__buf_1",
        "xbb1 band1 vss vss vdd vdd bb1 sky130_fd_sc_hd__buf_1",
        "xbb0 band0 vss vss vdd vdd bb0 sky130_fd_sc_hd__buf_1",
        "xdecoder vdd vss bb3 bb2 bb1 bb0 row3 row2 row1 row0 col3 col2 col1 col0 band_decoder",
        # the ring's frequency follows vmid through the off plates' holds, so vmid comes from the bias cell
        "xbias vdd vss pd nbias pbias ifloor vmid bias_beta",
        "xring vdd vss ring_supply vmid row3 row2 row1 row0 col3 col2 col1 col0 clk ring",
        "xdivider vdd vss clk p4 p3 p2 p1 p0 fb divider",
        "xfbload fb vss vss vdd vdd fbq sky130_fd_sc_hd__buf_2",
        "vlow low 0 0",
        "xmux vdd vss clk low low low muxed clk_mux",
        "xbuffer vdd vss muxed clk_out clk_buf",
        "cfabric clk_out 0 1p",
    ] + ring_kick("xring")
    analysis = "tran 10p %g 0 20p" % stop
    level = "vmid" if vctrl is None else "%.3f V" % vctrl
    return deck("oscillator at band %d, vctrl %s" % (band, level),
                ["ring", "divider"], "\n".join(body), analysis, OSCILLATOR_VECTORS, options, session)


OSCILLATOR_VECTORS = ["v(clk)", "v(fb)", "v(ring_supply)", "i(vsense)", "v(vmid)"]


def ring_kick(instance):
    """Start the ring away from its metastable point, as the tuning bench does."""
    return [".ic v(%s.p1)=%g v(%s.n1)=0" % (instance, VDD / 2, instance)]


def oscillator_figures(wave, start, least=5):
    t = wave["time"]
    clk = measure.crossings(t, wave["v(clk)"], VDD / 2)
    clk = clk[clk >= start]
    if clk.size < least:
        raise measure.MeasureError("ring did not run: %d edges" % clk.size)
    span = (clk[0], clk[-1])
    window = (t >= span[0]) & (t <= span[1])
    frequency = (clk.size - 1) / (clk[-1] - clk[0])
    supply = np.trapezoid(wave["v(ring_supply)"][window], t[window]) / (span[1] - span[0])
    current = np.trapezoid(wave["i(vsense)"][window], t[window]) / (span[1] - span[0])
    return clk, frequency, supply, current


def band_search():
    """Successive approximation over the band code, as the logic does it at the preset.

    The control voltage is held at vmid, which the bias cell sets at the corner. One ngspice process
    runs every trial, the band inputs altered between them, so the netlist is read once. The ring
    settles within a few cycles, so 14 ns after a 6 ns start hold at least two periods of the
    slowest band. The trials only decide the band, so their time step is left to the 20 ps limit
    (reltol 1e-3).
    """
    band, trials, levels = 0, [], []
    session = ngspice.Session(oscillator_deck(8, None, SEARCH_STOP, session=True, options="reltol=1e-3"),
                              folder_of("search"), "search")
    try:
        for bit in (3, 2, 1, 0):
            trial = band | (1 << bit)
            if trial != 8:
                for k, value in zip((3, 2, 1, 0), bits(trial, 4)):
                    session.command("alter vband%d = %g" % (k, value * VDD))
                session.command("tran 10p %g 0 20p" % SEARCH_STOP)
            wave = session.wave(OSCILLATOR_VECTORS, "b%02d.txt" % trial)
            _, frequency, _, _ = oscillator_figures(wave, 6e-9, least=3)
            trials.append((trial, frequency))
            levels.append(float(np.mean(wave["v(vmid)"][wave["time"] >= 6e-9])))
            if not VMID_RANGE[0] < levels[-1] < VMID_RANGE[1]:
                raise measure.MeasureError("vmid at %.3f V in the band search: the bias did not start" % levels[-1])
            if frequency > N * FREF:
                band = trial
    finally:
        session.close()
    return band, trials, float(np.mean(levels))


# each point is read from 20 ns, after the ring's start, to 40 ns: 12 to 21 periods over the
# points' 607 to 1087 MHz at tt, ss and ff. The ring still follows vmid's settling then, so the fit
# only seeds lock control, which steers the held voltage in the transistor loop itself
FIT_START = 20e-9
FIT_STOP = 40e-9


def fit_oscillator(band):
    points = [0.50, 0.73, 0.96, 1.20]
    jobs = [("fit_v%03d" % round(v * 100), oscillator_deck(band, v, FIT_STOP)) for v in points]
    # the fit lies on the longest chain of a whole run (search, fit, transistor cycles), so its decks
    # run side by side whatever OPAL_JOBS allows
    waves = run_all(jobs, workers=len(jobs))
    rows = []
    for (name, _), vctrl in zip(jobs, points):
        wave = waves[name]
        clk, frequency, supply, current = oscillator_figures(wave, FIT_START)
        fb = measure.crossings(wave["time"], wave["v(fb)"], VDD / 2)
        fb = fb[fb > clk[0]]
        delays = [edge - clk[clk < edge][-1] for edge in fb if np.any(clk < edge)]
        rows.append((vctrl, supply, current, frequency, np.median(delays) if delays else np.nan))
    rows = np.array(rows)
    if np.any(np.diff(rows[:, 3]) <= 0):
        raise measure.MeasureError("frequency does not rise with the control voltage at band %d" % band)
    current, current_residual = measure.polyfit(rows[:, 1], rows[:, 2], 2)
    frequency, frequency_residual = measure.polyfit(rows[:, 1], rows[:, 3], 2)
    control, _ = measure.polyfit(rows[:, 0], rows[:, 3], 2)
    delays = rows[:, 4][np.isfinite(rows[:, 4])]
    if delays.size == 0:
        raise measure.MeasureError("no feedback edge in the fit runs")
    return {"rows": rows, "current": current, "frequency": frequency, "control": control,
            "residual_ua": current_residual * 1e6, "residual_mhz": frequency_residual / 1e6,
            "tdiv": float(np.median(delays)), "vlow": rows[0, 1], "vhigh": rows[-1, 1],
            "lock": measure.rising_root(control, N * FREF, points[0], points[-1])}


def reference_source(first_edge, follow=False):
    """Reference through 50 ohm with 1 ns edges; while follow is high it copies the feedback.

    The follower is slew-limited to the same 1 ns edge, because the input buffer's delay depends on
    the edge rate and the delay measured on the follower places the reference. Its capacitor gets a
    DC path through 1 Mohm, or source stepping can meet a singular matrix there.
    """
    delay = first_edge - 0.5e-9
    lines = ["vpulse refpulse 0 pulse(0 %g %g 1n 1n %g %g)" % (VDD, delay, TREF / 2 - 1e-9, TREF)]
    if not follow:
        lines.append("rref refpulse ref_in 50")
    else:
        lines += ["vswitch follow 0 pulse(1 0 1 10p 10p 1 2)",
                  "bslew 0 fbslow i = %g * tanh((v(fbcopy) - v(fbslow)) / 0.01)" % (VDD * 1e-3),
                  "cslew fbslow 0 1p",
                  "rslew fbcopy fbslow 1meg",
                  "bref refsrc 0 v = v(follow)*v(fbslow) + (1 - v(follow))*v(refpulse)",
                  "rref refsrc ref_in 50"]
    return lines


def logic_lines(band):
    """pll_ctrl through d_cosim: it leaves reset at 1 ns, opens the preset and watches ref and fb.

    Its ref_clk and fb are the front end's nets as the datasheet connects them, each loaded by its
    route and the logic's pin, and its preset drives the front end's through 50 ohm as the bench's
    source did. The phase window's cell takes its delay at this corner.
    """
    sim_args = '"%s" "+band=%d" "+kit_delay_ns=%.4f"' % (LOGIC_BUILD["vvp"], band, LOGIC_BUILD["window"] * 1e9)
    return ["vreset resetsrc 0 pwl(0 0 %g 0 %g %g)" % (RESET_RELEASE, RESET_RELEASE + 10e-12, VDD),
            "alogicin [resetsrc %s fb_out] [dreset dref dfb] logic_in" % logic.LOGIC_REFERENCE,
            ".model logic_in adc_bridge in_low=%g in_high=%g rise_delay=1p fall_delay=1p" % (VDD / 2, VDD / 2),
            "alogic [dreset dref dfb] [dpreset dlocked] logic",
            ".model logic d_cosim simulation=\"ivlng\" delay=%g sim_args=[%s]" % (LOGIC_DELAY, sim_args),
            "alogicout [dpreset dlocked] [presetlogic locked] logic_out",
            ".model logic_out dac_bridge out_low=0 out_high=%g out_undef=%g t_rise=100p t_fall=100p" % (VDD, VDD),
            # XSPICE's digital nodes read 0 until the logic's first event, so the preset is also held
            # at the operating point and for the first ns, as the reset holds it from then on
            "vpresetstart presetstart 0 pwl(0 %g 1n %g 1.01n 0)" % (VDD, VDD),
            "bpreset presetsrc 0 v = max(v(presetlogic), v(presetstart))",
            "rpreset presetsrc preset 50"]


def build_logic():
    """The settling run's logic, compiled once for every run of the bench, and its window cell's delay."""
    sources = [os.path.join(ROOT, "benches", "kit_delay.sv")]
    sources += sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                      if name.endswith(".sv"))
    sources.append(os.path.join(ROOT, "benches", "loop_logic.sv"))
    executable = os.path.join(FOLDER, "loop_logic.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic", "-o", executable] + sources,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or result.stderr.strip():
        raise measure.MeasureError("iverilog failed on the loop's logic:\n" + result.stdout + result.stderr)
    LOGIC_BUILD["vvp"] = executable
    LOGIC_BUILD["window"] = logic.window_delay(HEADER, FOLDER, VDD)


LOGIC_BUILD = {}


def settle_deck(band, fit, first_edge, stop, start_control=None):
    release = first_edge + (PRESET_CYCLES - 0.5) * TREF
    current = fit["current"].coeffs[::-1]
    frequency = fit["frequency"].coeffs[::-1]
    released = "pwl(0 %g %g %g %g 0)"
    if start_control is None:
        start = logic_lines(band)
    else:
        # step from lock: vctrl and C1 are held at the start voltage through 10 ohm until release,
        # which falls between the phase detector's pulses. The preset is on only at the operating
        # point and for the first ns, because a phase detector out of reset there can start from a
        # metastable point that ngspice's first step cannot resolve (timestep too small at 0.1 ps).
        start = ["vpreset presetsrc 0 " + released % (VDD, 1e-9, VDD, 1.1e-9),
                 "rpreset presetsrc preset 50",
                 "vhold hold 0 " + released % (1, release, 1, release + 1e-9),
                 "vtarget target 0 %.6f" % start_control] + held("vctrl", SETTLE_PLATE, "hold")
    body = supplies(band, P) + reference_source(first_edge) + start + [
        "vpd pd 0 0",
        "vstart start 0 pwl(0 0 10p 1)",
        "xfront vdd vss ref_in fb p4 p3 p2 p1 p0 preset pd vctrl ring_supply vmid refq ref_out fb_out pll_front",
        "xring vdd vss ring_supply fb start ring_model n=%d fref=%g tdiv=%g csup=1p "
        "i0=%g i1=%g i2=%g f0=%.9g f1=%.9g f2=%.9g vlow=%.9g vhigh=%.9g"
        % (N, FREF, fit["tdiv"], current[0], current[1], current[2],
           frequency[0], frequency[1], frequency[2], fit["vlow"], fit["vhigh"]),
    ] + logic.pin_loads()
    analysis = "tran 20p %g 0 200p" % stop
    title = "settling run, band %d" % band
    if start_control is not None:
        title += ", step from %.4f V" % start_control
    # 1e12 ohm from every node to ground (1 pA at 1 V): without it the step from lock at tt stopped
    # at 2.5 us with timestep too small in the phase detector's delay cell, under signoff's hsa
    # behaviour only
    vectors = ["v(xfront.ref)", "v(fb)", "v(vctrl)", "v(vmid)", "v(ring_supply)"]
    if start_control is None:
        vectors += ["v(preset)", "v(locked)", "v(fb_out)", "v(%s)" % logic.LOGIC_REFERENCE]
    return deck(title, ["pll_front", "ring_model"], "\n".join(body), analysis, vectors,
                options="reltol=1e-4 rshunt=1e12")


SETTLE_PLATE = "xfront.xfilter.plate"


def held(vctrl, plate, gate):
    """vctrl and the C1 plate held at v(target) through 10 ohm while v(gate) is 1."""
    return ["bhold %s 0 i = v(%s) * (v(%s) - v(target)) * 0.1" % (vctrl, gate, vctrl),
            "bplate %s 0 i = v(%s) * (v(%s) - v(target)) * 0.1" % (plate, gate, plate)]


def align(make, name, ref_vector, fb_vector, rounds=1, release=None):
    """Place the reference so that the feedback edge at release lags it by the start error.

    The preset holds the phase detector in reset, so the feedback phase during the preset does not
    depend on the reference and one round is exact. release(probe, first) is the preset's release
    in a probe run, by default PRESET_CYCLES - 0.5 reference cycles after the first edge.
    """
    # the shift lies within half a period either way, so a start at 25 ns keeps the first edge after
    # 5 ns without moving the release to another cycle, where the preset ring would have slid
    first = 25e-9
    for round_ in range(rounds):
        probe = run_all([("%s%d" % (name, round_), make(first, name))])["%s%d" % (name, round_)]
        ref = measure.crossings(probe["time"], probe[ref_vector], VDD / 2)
        fb = measure.crossings(probe["time"], probe[fb_vector], VDD / 2)
        opened = first + (PRESET_CYCLES - 0.5) * TREF if release is None else release(probe, first)
        edge = ref[ref > opened][0]
        nearest = fb[np.argmin(np.abs(fb - edge))]
        first += (nearest - START_ERROR - edge + TREF / 2) % TREF - TREF / 2
        while first < 5e-9:
            first += TREF
    return first


def settling_run(band, fit, name="settle", start_control=None):
    """Four reference cycles before release, release with the feedback 1.5 ns late, run until settled.

    Before release the filter's own preset holds vctrl at vmid, or for a step from lock the bench
    holds it at start_control. The result holds the waveform with the release time, the ring
    frequency before release and the start error, which is what a comparison with the loop model
    starts from.
    """
    def make(first, stop):
        return settle_deck(band, fit, first, stop, start_control)
    cycles = PRESET_CYCLES if start_control is not None else LOGIC_PRESET_CYCLES
    opened = None if start_control is not None else lambda probe, first: preset_release(probe, first)
    first = align(lambda first, name: make(first, first + cycles * TREF + 25e-9),
                  name + "_probe", "v(xfront.ref)", "v(fb)", rounds=1, release=opened)
    settle = SETTLE_CYCLES if start_control is not None else LOGIC_SETTLE_CYCLES
    stop = first + (cycles + settle) * TREF + 2e-9
    wave = run_all([(name, make(first, stop))])[name]

    t = wave["time"]
    ref = measure.crossings(t, wave["v(xfront.ref)"], VDD / 2)
    fb = measure.crossings(t, wave["v(fb)"], VDD / 2)
    if start_control is None:
        release = preset_release(wave, first)
    else:
        release = first + (PRESET_CYCLES - 0.5) * TREF
    before = fb[(fb > first) & (fb < release)]
    after = ref[ref > release]
    errors = measure.phase_errors(after, fb, keep_unmatched=True)
    if np.isnan(errors[0]):
        raise measure.MeasureError("no feedback edge near the first reference edge after release")
    level = np.interp(release, t, wave["v(vmid)"]) if start_control is None else start_control
    preset_error = abs(np.interp(release, t, wave["v(vctrl)"]) - level)

    # fb is a source that the time step does not follow, so its edges scatter by tens of ps and four
    # of them read the preset ring up to 0.05 % off; the model's polynomial at its supply is exact
    if before.size < 2:
        raise measure.MeasureError("%d feedback edges in the preset" % before.size)
    preset_frequency = measure.supply_frequency(t, wave["v(ring_supply)"], before[0], release, fit["frequency"],
                                                fit["vlow"], fit["vhigh"])
    counted = N * (before.size - 1) / (before[-1] - before[0])
    if abs(counted / preset_frequency - 1) > PRESET_AGREEMENT:
        raise measure.MeasureError("preset ring at %.2f MHz by its edges, %.2f MHz by its supply"
                                   % (counted / 1e6, preset_frequency / 1e6))
    tail = t > t[-1] - 10 * TREF
    result = {
        "release": release,
        "ref_edges": after,
        "fb_edges": fb,
        "start_error": errors[0],
        "errors": errors,
        "locked": measure.locked_cycles(np.nan_to_num(errors, nan=1.0), LOCK_WINDOW),
        "preset_error": preset_error,
        "preset_frequency": preset_frequency,
        "vlock": float(np.mean(wave["v(vctrl)"][tail])),
        "final_error": float(np.nanmean(errors[-10:])),
        "wave": wave,
    }
    if start_control is not None:
        result["start_control"] = start_control
    else:
        locked = logic_lock_cycles(wave, release, after)
        if locked is not None:
            result["logic_locked"] = locked
        # the phase that the logic's window sees at its own pins over the last ten cycles
        pins = measure.phase_errors(measure.crossings(t, wave["v(%s)" % logic.LOGIC_REFERENCE], VDD / 2)[-10:],
                                    measure.crossings(t, wave["v(fb_out)"], VDD / 2))
        result["window_offset"] = float(np.mean(pins))
    return result


def logic_lock_cycles(wave, release, ref_edges):
    """Reference edges from the preset's release up to the logic's locked flag, or None if it stays low."""
    rose = measure.crossings(wave["time"], wave["v(locked)"], VDD / 2)
    rose = rose[rose > release]
    if rose.size == 0:
        return None
    return int(np.sum((ref_edges > release) & (ref_edges < rose[0])))


def preset_release(wave, first):
    """Where the logic's preset falls through half the supply, which must lie between reference edges."""
    falls = measure.crossings(wave["time"], wave["v(preset)"], VDD / 2, edge="fall")
    if falls.size != 1:
        raise measure.MeasureError("the logic's preset fell %d times, not once" % falls.size)
    phase = ((falls[0] - first) / TREF) % 1
    if not 0.25 < phase < 0.75:
        raise measure.MeasureError("the logic's preset fell %.2f of a cycle after a reference edge" % phase)
    return float(falls[0])


PLATE = "xcore.xfront.xfilter.plate"
CORE_VECTORS = ["v(xcore.xfront.ref)", "v(xcore.fb)", "v(xcore.clk)", "v(xcore.vctrl)", "i(vsupply)",
                "v(%s)" % PLATE, "v(refsrc)"]


def core_deck(band, vctrl, first_edge, follow, stop, release=None, pause=None, bias=None):
    """The whole loop on transistors; bias holds bias_beta's and v2i's levels as first guesses."""
    if release is None:
        preset = ["vpreset preset 0 0", ".ic v(xcore.vctrl)=%g" % vctrl]
    else:
        preset = ["vpreset presetsrc 0 pwl(0 %g %g %g %g 0)" % (VDD, release, VDD, release + 1e-9),
                  "rpreset presetsrc preset 50"]
    if follow:
        # while the reference follows, its edge lags the feedback's and the pump pulls vctrl down a
        # few mV an edge, so vctrl is held at the target through 10 ohm until the follower lets go;
        # C1 is held as well, or it would pull vctrl back towards the start through Rz after release
        preset += ["vtarget target 0 %g" % vctrl] + held("xcore.vctrl", PLATE, "follow") + [
                   ".ic v(%s)=%g" % (PLATE, vctrl)]
    body = supplies(band, P) + reference_source(first_edge, follow) + preset + [
        "efollow fbcopy 0 fb_out 0 1",
        "vpd pd 0 0",
        "vbypass bypass 0 0",
        "vhold hold 0 0",
        "xcore vdd vss ref_in clk_out ref_out fb_out band3 band2 band1 band0 p4 p3 p2 p1 p0 preset pd bypass hold"
        " pll_core",
        "cfabric clk_out 0 1p",
    ] + logic.pin_loads() + ring_kick("xcore.xring")
    if bias is not None:
        body += core_nodesets(bias)
    analysis = "tran 10p %g 0 25p" % stop
    if pause is not None:
        analysis = "stop when time > %g\n" % pause + analysis
    vectors = CORE_VECTORS if follow else CORE_VECTORS[:-1]
    return deck("transistor loop, band %d" % band, ["ring", "divider", "pll_front", "pll_core"],
                "\n".join(body), analysis, vectors, options="reltol=1e-3", session=pause is not None)


def check_start(wave, name, limit=50e-3):
    """A false operating point shows as a supply current far above the loop's few mA at t = 0."""
    try:
        measure.start_current(wave["time"], wave["i(vsupply)"], limit)
    except measure.MeasureError as error:
        raise measure.MeasureError("%s: %s" % (name, error)) from None


def reference_delay(wave, start, stop):
    """Median time from the 50 % point of the source edge to the phase detector's reference edge."""
    t = wave["time"]
    source = measure.crossings(t, wave["v(refsrc)"], VDD / 2)
    source = source[(source > start) & (source < stop)]
    arrived = measure.crossings(t, wave["v(xcore.xfront.ref)"], VDD / 2)
    arrived = arrived[arrived > source[0]] if source.size else arrived[:0]
    arrived = arrived[arrived < stop]
    if source.size == 0 or arrived.size == 0:
        raise measure.MeasureError("no reference edge between %.1f and %.1f ns" % (start * 1e9, stop * 1e9))
    delay = float(np.median(measure.delays_after(source, arrived)))
    if not 0 < delay < 1e-9:
        raise measure.MeasureError("reference input delay of %.0f ps" % (delay * 1e12))
    return delay


def phase_limits():
    """The limits of the phase rows, which also decide which cycles the spur is taken from."""
    with open(os.path.join(ROOT, "signoff", "pll.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return rows["lock_phase_end"]["max"], rows["lock_phase_slope"]["max"] * 1e-12
    except KeyError as error:
        raise measure.MeasureError("row %s missing from signoff/pll.toml" % error) from None


def counted_edges(clk, last_fb):
    """The clock edges from the one that the last feedback edge follows, N + 1 at most.

    A pause can fall inside the divider's delay after the N-th edge, when N edges already lie after
    the last feedback edge, so the edge before it is kept.
    """
    before = clk[clk < last_fb]
    if before.size == 0:
        raise measure.MeasureError("no clock edge before the feedback edge at %.3f ns" % (last_fb * 1e9))
    edges = clk[clk >= before[-1]]
    if edges.size > N + 1:
        raise measure.MeasureError("%d clock edges after the last feedback edge" % (edges.size - 1))
    return edges


def place_reference(probe, pause):
    """Follower release and source edge that put the reference the offset ahead of a feedback edge.

    The next feedback edge is counted out on the ring's own edges from the last one seen. The
    follower lets go a few ns after the feedback edge before it, when the pump is quiet.
    """
    t = probe["time"]
    ref_delay = reference_delay(probe, 0, pause)
    fb = measure.crossings(t, probe["v(xcore.fb)"], VDD / 2)
    clk = measure.crossings(t, probe["v(xcore.clk)"], VDD / 2)
    if fb.size == 0 or np.count_nonzero(clk > fb[-1] - TREF) < 5:
        raise measure.MeasureError("ring or divider not running at %.1f ns" % (pause * 1e9))
    recent = clk[clk > fb[-1] - TREF][-N:]
    frequency = (recent.size - 1) / (recent[-1] - recent[0])
    # the source edge leads the phase detector's reference edge by the input delay
    counted = np.union1d(counted_edges(clk, fb[-1]), recent)
    next_fb = measure.next_divided_edge(counted[-(N + 1):], fb[-1], N, pause + OFFSET + ref_delay + 2e-9)
    first = next_fb - OFFSET - ref_delay
    switch = max(pause, fb[-1] + FOLLOW_QUIET, next_fb - N / frequency + FOLLOW_QUIET)
    return switch, first, frequency, ref_delay


def held_frequency(wave, since):
    clk = measure.crossings(wave["time"], wave["v(xcore.clk)"], VDD / 2)
    clk = clk[clk >= since]
    if clk.size < 5:
        raise measure.MeasureError("ring not running at %.1f ns: %d edges" % (since * 1e9, clk.size))
    return (clk.size - 1) / (clk[-1] - clk[0])


def hold_lock(session, vstart, gain):
    """Steer the held control voltage until the ring runs at N times the reference and stays there.

    The ring follows vmid, and vmid settles from its operating point for 100 ns or more after the
    ring starts, so the lock voltage is found in the whole loop itself while the follower runs.
    Each step measures the frequency at its end and moves the target by the fit's gain.
    """
    pause, vhold, history = HOLD_START, vstart, []
    while True:
        probe = session.wave(CORE_VECTORS, "hold.txt")
        if not history:
            check_start(probe, "core")
        frequency = held_frequency(probe, pause - HOLD_WINDOW)
        error = frequency / (N * FREF) - 1
        history.append((pause, vhold, frequency))
        close = [abs(f / (N * FREF) - 1) < HOLD_TOLERANCE for _, _, f in history[-HOLD_STEADY:]]
        if len(close) == HOLD_STEADY and all(close) or pause + HOLD_STEP > HOLD_LONGEST:
            return probe, pause, history
        vhold -= float(np.clip(error * N * FREF / gain, -HOLD_MOVE, HOLD_MOVE))
        pause += HOLD_STEP
        session.command("alter vtarget = %g" % vhold)
        session.command("delete all")
        session.command("stop when time > %g" % pause)
        session.command("resume")


def core_nodesets(bias):
    """vmid and the v2i's mirror gate of the core deck, from bias_beta and v2i alone.

    Without them the operating point at ss, band 0 and 0.9352 V failed gmin and source stepping
    under signoff's hsa behaviour and spent over 50 minutes in ngspice's transient operating
    point; with them gmin stepping converged (core deck of the whole run of commit 8307b88).
    """
    missing = [name for name in ngspice.BIAS_GUESS if name not in bias]
    if missing:
        raise ngspice.SimulationError("no bias level of %s" % ", ".join(missing))
    return [".nodeset v(xcore.vmid)=%.6g v(xcore.xfront.xv2i.pmir)=%.6g" % (bias["vmid"], bias["xv2i.pmir"])]


def transistor_cycles(band, vguess, gain):
    """Ten reference cycles on transistors alone, started in lock with the feedback 300 ps late.

    Until the switch the reference follows the feedback and vctrl is held, so the pump stays quiet
    while the ring, divider and vmid settle and the held voltage is steered to lock. The follower's
    edges and the reference input delay measured on it then place the switch and the reference
    source, which are altered so that the reference leads the next feedback edge by the offset at
    the phase detector, and the run resumes.
    """
    stop = HOLD_LONGEST + (TRANSISTOR_CYCLES + 2) * TREF + 4e-9
    bias = ngspice.bias_levels(HEADER, NETLIST, folder_of("core"), VDD, [vguess], name="core_bias")[0]
    session = ngspice.Session(core_deck(band, vguess, 1e-6, True, stop, pause=HOLD_START, bias=bias),
                              folder_of("core"), "core")
    try:
        probe, pause, history = hold_lock(session, vguess, gain)
        vlock = history[-1][1]
        held = [probe[name][-1] - vlock for name in ("v(xcore.vctrl)", "v(%s)" % PLATE)]
        if max(abs(v) for v in held) > HOLD_MISS:
            raise measure.MeasureError("vctrl and C1 held %.2f and %.2f mV from the target"
                                       % (held[0] * 1e3, held[1] * 1e3))
        switch, first, frequency, ref_delay = place_reference(probe, pause)
        end = first + TRANSISTOR_CYCLES * TREF + 2e-9
        session.command("alter @vswitch[pulse] = [ 1 0 %g 1e-11 1e-11 1 2 ]" % switch)
        session.command("alter @vpulse[pulse] = [ 0 %g %g 1e-09 1e-09 %g %g ]"
                        % (VDD, first - 0.5e-9, TREF / 2 - 1e-9, TREF))
        session.command("delete all")
        session.command("stop when time > %g" % end)
        session.command("resume")
        wave = session.wave(CORE_VECTORS)
    finally:
        session.close()
    if wave["time"][-1] < end:
        raise measure.MeasureError("transistor cycles ended at %.1f ns" % (wave["time"][-1] * 1e9))

    t = wave["time"]
    ref = measure.crossings(t, wave["v(xcore.xfront.ref)"], VDD / 2)
    ref = ref[ref > switch + 1e-9]
    fb = measure.crossings(t, wave["v(xcore.fb)"], VDD / 2)
    clk = measure.crossings(t, wave["v(xcore.clk)"], VDD / 2)
    errors = measure.phase_errors(ref, fb, keep_unmatched=True)
    inside = fb[fb > switch]
    # each reference period, centred on its edge, must hold exactly one feedback edge
    count_error = measure.count_errors(clk, inside, N) + measure.count_per_reference(fb, ref - TREF / 2)
    vctrl = wave["v(xcore.vctrl)"]
    dv = np.interp(ref[4], t, vctrl) - np.interp(ref[0], t, vctrl)
    control_sign = measure.correction_sign_from_control(errors[0], dv, floor=1e-5)
    phase_sign = measure.correction_sign(errors[np.isfinite(errors)])
    result = {"start_frequency": frequency, "ref_delay": ref_delay, "errors": errors, "switch": switch,
              "hold": history, "vlock": vlock,
              "start_kick": float(np.interp(ref[0], t, vctrl)) - vlock,
              "pulse_delay": reference_delay(wave, switch + 1e-9, t[-1]),
              "count_error": count_error, "control_sign": control_sign, "phase_sign": phase_sign,
              "power": measure.average_power(t, wave["i(vsupply)"], VDD, ref[len(ref) // 2], ref[-1])}

    # the spur comes only from the judged tail, and only when it meets both phase rows
    try:
        result["remaining"] = measure.remaining_fraction(errors, TAIL)
        result["slope"] = abs(measure.phase_trend(errors, TAIL)[1])
    except measure.MeasureError as error:
        result["phase_note"] = str(error)
        return result
    most_remaining, steepest = phase_limits()
    if result["remaining"] <= most_remaining and result["slope"] <= steepest:
        # one output period of slack at each end keeps every whole reference period of the tail
        slack = 1.2 / (N * FREF)
        tail = clk[(clk >= ref[-TAIL] - slack) & (clk <= ref[-1] + slack)]
        result["spur"] = measure.spur_dbc(tail, FREF, N * FREF)
    return result


def fitted_blocks(band, fit, front):
    """The model's block figures: the ring curve and divider delay of the fit, the rest from front.

    The settling run's ring is built from the same fit. The model reads its ring at fixed control
    voltages, so the fit's band is taken there on the cubic through its four points, and the other
    bands are copies of it.
    """
    ring = margin.Curve(fit["rows"][:, 0], fit["rows"][:, 3])
    points = blocks.band_copies({(band, v): {"frequency": float(ring(v))} for v in blocks.CONTROLS}, band)
    curves = {b: margin.Curve(list(blocks.CONTROLS), [points[b, v]["frequency"] for v in blocks.CONTROLS])
              for b in blocks.BANDS}
    return dict(front, points=points, curves=curves, divider_delays={N: fit["tdiv"]})


def model_comparison(band, fit, acquisition, step):
    """The loop model against both settling runs, on parameters measured at this corner.

    The phase step from lock gives model_agreement and the acquisition from the preset gives
    model_acquisition. A failure of either is returned as its reason rather than raised, so that
    only its own row fails.
    """
    started = time.monotonic()
    expected = (model.ModelError, measure.MeasureError, ngspice.SimulationError, OSError, subprocess.SubprocessError)
    results = {}
    try:
        front = blocks.front_end(blocks.Corner(HEADER, NETLIST, folder_of("model"), VDD, jobs=1))
        parameters = blocks.model_parameters(fitted_blocks(band, fit, front), os.environ.get("SIGNOFF_CORNER", ""))
    except expected as error:
        WALL["model"] = time.monotonic() - started
        return {name: {"failure": str(error)} for name in ("step", "acquisition")}
    for name, compare, settle in (("step", model.agreement, step),
                                  ("acquisition", model.acquisition_agreement, acquisition)):
        try:
            error_pct, run = compare(settle, parameters, band, N, folder=folder_of("model_" + name))
            results[name] = {"error_pct": error_pct, "final_error": float(np.mean(run["sequential"][-10:]))}
        except expected as error:
            results[name] = {"failure": str(error)}
    WALL["model"] = time.monotonic() - started
    return results


def settle_and_compare(band, fit):
    acquisition = timed("settle", settling_run, band, fit)
    step = timed("step", settling_run, band, fit, "step", fit["lock"])
    return acquisition, step, model_comparison(band, fit, acquisition, step)


def timed(name, function, *args):
    started = time.monotonic()
    result = function(*args)
    WALL[name] = time.monotonic() - started
    return result


WALL = {}
STAGES = {"search": ("search",), "fit": ("fit_",), "settle": ("settle",), "step": ("step",), "core": ("core",),
          "model": ("small_signal", "pfd")}


def main():
    started = time.monotonic()
    build_logic()
    band, trials, vmid = timed("search", band_search)
    for trial, frequency in trials:
        print("search_b%02d_mhz = %.2f" % (trial, frequency / 1e6))
    print("search_vmid_v = %.4f" % vmid)
    print("band = %d" % band)
    fit = timed("fit", fit_oscillator, band)
    for vctrl, supply, current, frequency, delay in fit["rows"]:
        print("fit_v%03d_mhz = %.2f" % (round(vctrl * 100), frequency / 1e6))
    print("fit_residual_mhz = %.3f" % fit["residual_mhz"])
    print("divider_delay_ps = %.1f" % (fit["tdiv"] * 1e12))
    print("fit_lock_v = %.4f" % fit["lock"])

    gain = float(fit["control"].deriv()(fit["lock"]))

    # both settling runs, then the model's block decks, beside the transistor cycles; they share
    # nothing after the fit, and the block decks run one at a time, so the bench keeps to two processes
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle_and_compare, band, fit)
        chain = pool.submit(timed, "core", transistor_cycles, band, fit["lock"], gain)
        settle, step, comparison = settling.result()
        cycles = chain.result()

    print("# settling run from the preset: transistor pfd, pump, amplifier, filter, v2i and bias; ring and divider fitted;"
          " the logic in Icarus opens the preset and judges lock")
    print("preset_ring_mhz = %.2f" % (settle["preset_frequency"] / 1e6))
    print("preset_error_mv = %.2f" % (settle["preset_error"] * 1e3))
    print("start_error_ps = %.1f" % (settle["start_error"] * 1e12))
    excursion = measure.sequential_errors(settle["ref_edges"], settle["fb_edges"])
    print("peak_error_ps = %.1f" % (excursion[np.argmax(np.abs(excursion))] * 1e12))
    print("locked_cycles = %d" % settle["locked"])
    print("final_error_ps = %.1f" % (settle["final_error"] * 1e12))
    print("vlock_v = %.4f" % settle["vlock"])
    print("logic_release_ns = %.2f" % ((settle["release"] - settle["ref_edges"][0] + TREF) * 1e9))
    print("window_delay_ps = %.1f" % (LOGIC_BUILD["window"] * 1e12))
    print("window_offset_ps = %.1f" % (settle["window_offset"] * 1e12))
    print("window_share = %.3f" % (abs(settle["window_offset"]) / LOGIC_BUILD["window"]))
    if "logic_locked" in settle:
        print("logic_lock_cycles = %d" % settle["logic_locked"])
    else:
        print("loop bench: the logic's locked flag did not rise in the settling run", file=sys.stderr)

    print("# settling run from lock: the same blocks, vctrl and C1 held at the fit's lock voltage until release")
    print("step_start_control_v = %.4f" % step["start_control"])
    print("step_hold_error_mv = %.2f" % (step["preset_error"] * 1e3))
    print("step_ring_mhz = %.3f" % (step["preset_frequency"] / 1e6))
    print("step_start_error_ps = %.1f" % (step["start_error"] * 1e12))
    print("step_locked_cycles = %d" % step["locked"])
    print("step_final_error_ps = %.1f" % (step["final_error"] * 1e12))
    print("step_vlock_v = %.4f" % step["vlock"])

    print("# loop model: both runs on the real-number model, from their own starts, parameters measured at this corner")
    for name, figure in (("step", "model_error_pct"), ("acquisition", "acquisition_error_pct")):
        result = comparison[name]
        if "failure" in result:
            print("loop bench: no model comparison of the %s: %s" % (name, result["failure"]), file=sys.stderr)
        else:
            print("model_%s_final_error_ps = %.1f" % (name, result["final_error"] * 1e12))
            print("%s = %.2f" % (figure, result["error_pct"]))

    print("# lock control: the whole loop on transistors with vctrl held and steered until the ring runs at lock")
    for when, vhold, frequency in cycles["hold"]:
        print("# hold at %.0f ns: %.4f V, %.3f MHz" % (when * 1e9, vhold, frequency / 1e6))
    print("ring_gain_mhz_per_v = %.1f" % (gain / 1e6))
    print("hold_steps = %d" % len(cycles["hold"]))
    print("hold_ns = %.0f" % (cycles["hold"][-1][0] * 1e9))
    print("hold_error_ppm = %.0f" % ((cycles["hold"][-1][2] / (N * FREF) - 1) * 1e6))
    print("start_control_v = %.4f" % cycles["vlock"])

    print("# transistor cycles: every block on transistors, %d reference cycles from lock" % TRANSISTOR_CYCLES)
    print("reference_delay_ps = %.1f" % (cycles["ref_delay"] * 1e12))
    print("reference_delay_pulse_ps = %.1f" % (cycles["pulse_delay"] * 1e12))
    print("start_ring_mhz = %.3f" % (cycles["start_frequency"] / 1e6))
    print("switch_ns = %.2f" % (cycles["switch"] * 1e9))
    print("start_kick_mv = %.2f" % (cycles["start_kick"] * 1e3))
    print("offset_ps = %.1f" % (cycles["errors"][0] * 1e12))
    print("count_error = %d" % cycles["count_error"])
    print("correction_sign = %d" % cycles["control_sign"])
    print("phase_trend_sign = %d" % cycles["phase_sign"])
    if "phase_note" in cycles:
        print("# no phase figures: %s" % cycles["phase_note"])
    else:
        print("phase_end_ratio = %.3f" % cycles["remaining"])
        print("phase_slope_ps = %.1f" % (cycles["slope"] * 1e12))
    print("end_error_ps = %.1f" % (cycles["errors"][-1] * 1e12))
    if "spur" in cycles:
        print("spur_dbc = %.1f" % cycles["spur"])
    else:
        print("# no spur: the last cycles are not locked by phase")
    print("power_mw = %.3f" % (cycles["power"] * 1e3))

    # time by stage, judged by no row
    WALL["total"] = time.monotonic() - started
    for stage, prefixes in STAGES.items():
        cpu = sum(seconds for name, seconds in ngspice.CPU_SECONDS.items() if name.startswith(prefixes))
        print("stage_%s_wall_s = %.0f" % (stage, WALL[stage]))
        print("stage_%s_cpu_s = %.0f" % (stage, cpu))
    print("stage_total_wall_s = %.0f" % WALL["total"])
    print("stage_total_cpu_s = %.0f" % sum(ngspice.CPU_SECONDS.values()))
    print("ngspice_cpu_s = %.0f" % sum(ngspice.CPU_SECONDS.values()))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
