import math

import numpy as np
import pytest

from opal import loop

# hand-worked loop: N = 24, 25 MHz, Icp 16 uA, Kvco 400 MHz/V, Rz 10 kohm, C1 160 pF, C2 = C1/15
#   tau_zero = Rz C1 = 1.6 us; series C1 C2/(C1+C2) = 10 pF, so tau_pole = 100 ns
#   at w = 1/sqrt(tau_zero tau_pole) = 2.5 Mrad/s the zero and pole factors are both sqrt(17/16)
#   and cancel, so |Z| = Rz C1/(C1+C2) = 9375 ohm
#   |G| = Icp/(2 pi) * 9375 * 2 pi Kvco / w / N = 16e-6 * 9375 * 160 / 24 = 1, so fc = 397.887 kHz
#   phase = -180 + atan(4) - atan(1/4) - w T/2 = -180 + 75.9638 - 14.0362 - 2.8648 (0.05 rad)
#   phase margin = 59.0627 deg
HAND = dict(n=24, fref=25e6, icp=16e-6, kvco=400e6, rz=10e3, c1=160e-12, c2=160e-12 / 15,
            delay=0.0, vi_pole=math.inf)
HAND_CROSSOVER = 2.5e6 / (2 * math.pi)
HAND_MARGIN = 59.0627


def test_hand_case_crossover_and_margin():
    assert loop.crossover(HAND) == pytest.approx(HAND_CROSSOVER, rel=1e-6)
    assert abs(loop.open_loop(HAND_CROSSOVER, HAND)) == pytest.approx(1, rel=1e-6)
    assert loop.phase_margin(HAND) == pytest.approx(HAND_MARGIN, abs=0.001)


def test_hand_case_with_delay_and_vi_pole():
    # 2 ns more lag: 2.5e6 * 22 ns = 0.055 rad = 3.1513 deg
    # V/I pole at 10 MHz: atan(0.39789 / 10) = 2.2785 deg, and |G| falls by 1/sqrt(1 + 0.0015831),
    # so fc falls by 0.0791 % / 1.1176 (the slope of |G| there, 19/17) = 0.0708 %, to 397.606 kHz
    # the zero and pole terms are flat at the geometric mean, so only the lag and the V/I pole move:
    # 61.9275 - 3.1513 * 0.99929 - 2.2769 = 56.5015 deg
    p = dict(HAND, delay=2e-9, vi_pole=10e6)
    assert loop.crossover(p) == pytest.approx(397606, rel=1e-5)
    assert loop.phase_margin(p) == pytest.approx(56.5015, abs=0.003)


def test_phase_matches_complex_open_loop():
    p = dict(HAND, delay=2e-9, vi_pole=10e6)
    for f in (1e3, 1e5, loop.crossover(p), 3e6):
        assert math.radians(loop.phase(f, p)) == pytest.approx(
            np.unwrap([-np.pi, np.angle(loop.open_loop(f, p))])[1], abs=1e-9)


def closed_form(gamma, rz, rvi, n, fref, c1, c2):
    return gamma * (rz / rvi) * (n / 2) * fref * c1 / (c1 + c2) / (2 * math.pi)


def physical(gamma, rz, rvi, n, fref, c1, c2, iring=200e-6):
    # pump = (N/2) gamma Iring; Kvco = f Gvi / Iring at f = N fref
    return dict(n=n, fref=fref, icp=n / 2 * gamma * iring, kvco=n * fref / (rvi * iring), rz=rz,
                c1=c1, c2=c2, delay=2e-9, vi_pole=math.inf)


@pytest.mark.parametrize("n", [16, 32])
@pytest.mark.parametrize("ratio", [13, 3])
def test_crossover_closed_form(n, ratio):
    # C1 is chosen so that the closed form lands on the geometric mean of zero and pole, where
    # |Z| = Rz C1/(C1+C2) holds exactly; dropping N/2 is a factor 8 or 16, C1/(C1+C2) 7 % or 25 %
    gamma, rz, rvi, fref = 0.5, 10e3, 400e3, 25e6
    w = 2 * math.pi * closed_form(gamma, rz, rvi, n, fref, ratio, 1)
    c1 = math.sqrt(1 + ratio) / (w * rz)
    p = physical(gamma, rz, rvi, n, fref, c1, c1 / ratio)
    assert loop.crossover(p) == pytest.approx(closed_form(gamma, rz, rvi, n, fref, c1, c1 / ratio),
                                              rel=1e-6)


def test_crossover_doubles_from_16_to_32():
    # same filter for both ratios: the crossover rises by 2 to within the zero and pole factors
    gamma, rz, rvi, fref, c1, c2 = 0.5, 10e3, 400e3, 25e6, 110e-12, 110e-12 / 13
    f16 = loop.crossover(physical(gamma, rz, rvi, 16, fref, c1, c2))
    f32 = loop.crossover(physical(gamma, rz, rvi, 32, fref, c1, c2))
    assert 1.8 < f32 / f16 < 2.2


def test_transfers_at_low_and_high_frequency():
    p = HAND
    fc = loop.crossover(p)
    low, high = fc / 1e4, fc * 1e4
    assert loop.reference_transfer(low, p) == pytest.approx(24, rel=1e-6)
    assert abs(loop.reference_transfer(high, p)) < 1e-6
    assert abs(loop.vco_transfer(low, p)) < 1e-6
    assert loop.vco_transfer(high, p) == pytest.approx(1, abs=1e-6)

    # pump: 2 pi N / Icp = 2 pi 24 / 16 uA = 9.4248e6 rad/A below the crossover
    assert abs(loop.pump_transfer(low, p)) == pytest.approx(9.4248e6, rel=1e-4)

    # Rz far above fc: 0.9375 / |1 + j w tau_pole| * 2 pi Kvco / w, w = 2.5e10 rad/s
    # = 0.9375 / 2500 * 2 pi 4e8 / 2.5e10 = 3.7699e-5 rad/V
    assert abs(loop.resistor_transfer(high, p)) == pytest.approx(3.7699e-5, rel=1e-3)


def test_transfers_add_up():
    p = dict(HAND, delay=2e-9, vi_pole=10e6)
    for f in (1e4, 4e5, 2e6):
        assert loop.vco_transfer(f, p) + loop.reference_transfer(f, p) / 24 == pytest.approx(1)
        c = 160 / (160 + 160 / 15)
        divider = c / (1 + 2j * math.pi * f * 100e-9)
        assert loop.resistor_transfer(f, p) == pytest.approx(
            loop.pump_transfer(f, p) * divider / loop.impedance(f, p))


def test_resistor_noise_is_shaped_by_the_loop():
    # below the zero the loop cancels a series voltage in proportion to f
    p = HAND
    ratio = abs(loop.resistor_transfer(2e3, p)) / abs(loop.resistor_transfer(1e3, p))
    assert ratio == pytest.approx(2, rel=1e-2)


def test_margin_falls_with_lag():
    base = loop.phase_margin(HAND)
    slower = loop.phase_margin(dict(HAND, fref=12.5e6))
    assert base - slower == pytest.approx(2.8648, abs=0.001)


@pytest.mark.parametrize("change", [
    {"n": None}, {"c2": None}, {"rz": -10e3}, {"icp": 0.0}, {"kvco": float("nan")},
    {"delay": -1e-9}, {"c1": "160p"}, {"vi_pole": 0.0}, {"fref": math.inf},
])
def test_bad_parameters_fail(change):
    p = dict(HAND)
    for key, value in change.items():
        if value is None:
            del p[key]
        else:
            p[key] = value
    with pytest.raises(ValueError):
        loop.phase_margin(p)
    with pytest.raises(ValueError):
        loop.pump_transfer(1e5, p)


# loop bench: search and fit decks

@pytest.fixture
def bench(tmp_path, monkeypatch):
    import importlib.util
    import os

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for key, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist),
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(key, value)
    spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(root, "benches", "loop.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module.ngspice, "kit_cells", lambda needed, defined: "")
    return module


def test_search_and_fit_tolerances(bench):
    search = bench.oscillator_deck(8, None, bench.SEARCH_STOP, session=True, options="reltol=1e-3")
    fit = bench.oscillator_deck(1, 0.96, bench.FIT_STOP)
    assert ".options method=trap klu reltol=1e-3" in search and "tran 10p 2e-08 0 20p" in search
    assert ".options method=trap klu reltol=1e-4" in fit and "tran 10p 4e-08 0 20p" in fit


def ring_wave(frequency, fb_edges, stop=55e-9, step=1e-12):
    """A sine ring at the given frequency, fb rising a given delay after the ring edge before each mark."""
    t = np.arange(0, stop + step / 2, step)
    clk = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t)
    fb = np.zeros_like(t)
    for mark, delay in fb_edges:
        edge = np.floor(mark * frequency) / frequency + delay
        fb = np.maximum(fb, np.clip((t - edge) / 20e-12 + 0.5, 0, 1) * 1.8 * (t < edge + 5e-9))
    supply = np.full_like(t, 0.5 + frequency / 1e9)
    return {"time": t, "v(clk)": clk, "v(fb)": fb, "v(ring_supply)": supply,
            "i(vsense)": 1e-4 * supply ** 2, "v(vmid)": np.full_like(t, 0.85)}


def fit_with(bench, monkeypatch, marks):
    # 750, 865, 980 and 1100 MHz at 0.50, 0.73, 0.96 and 1.20 V, so lock at 0.60 V
    def run_all(jobs, workers=None):
        assert workers == len(jobs)
        return {name: ring_wave(500e6 + 500e6 * int(name[5:]) / 100, marks.get(name, []), bench.FIT_STOP)
                for name, _ in jobs}
    monkeypatch.setattr(bench, "run_all", run_all)
    return bench.fit_oscillator(1)


# edges before the fit window read 900 ps, those inside it 460 ps
EARLY, SETTLED = 900e-12, 460e-12


def test_fit_known_ring(bench, monkeypatch):
    marks = {"fit_v050": [(12e-9, EARLY)], "fit_v073": [(25e-9, SETTLED)], "fit_v096": [(35e-9, SETTLED)],
             "fit_v120": [(2e-9, EARLY)]}
    fit = fit_with(bench, monkeypatch, marks)
    assert fit["rows"][:, 3] == pytest.approx([750e6, 865e6, 980e6, 1100e6], rel=1e-5)
    assert fit["tdiv"] == pytest.approx(SETTLED, abs=1e-12)
    assert fit["lock"] == pytest.approx(0.60, abs=1e-4)


def test_fit_without_feedback_edge_in_the_window_fails(bench, monkeypatch):
    marks = {"fit_v050": [(3e-9, EARLY)], "fit_v096": [(15e-9, EARLY)]}
    with pytest.raises(bench.measure.MeasureError, match="no feedback edge"):
        fit_with(bench, monkeypatch, marks)


# loop bench: the model's block figures from the fit

def fitted(bench, frequencies=(750e6, 865e6, 980e6, 1100e6), tdiv=460e-12):
    rows = np.array([[v, 0, 0, f, tdiv] for v, f in zip((0.50, 0.73, 0.96, 1.20), frequencies)])
    return {"rows": rows, "tdiv": tdiv}


def front(vctrl=np.linspace(0.45, 1.25, 9)):
    pumps = {p: {"vctrl": vctrl, "up": p * 2e-6 + 1e-7 + 0 * vctrl, "down": p * 2e-6 + 1e-7 + 0 * vctrl,
                 "unit": 2e-6 + 0 * vctrl} for p in (8, 16)}
    return {"pumps": pumps, "vmid": 0.85, "poles": [30e6, 25e6, 20e6],
            "filters": {p: {"rz": 10e3 * 8 / p, "c1": 160e-12, "c2": 10e-12} for p in (8, 12, 16)},
            "pfd": {"up_delay": 200e-12, "down_delay": 210e-12, "reset": 150e-12, "static": 5e-12}}


def test_fitted_ring_passes_through_the_fit(bench):
    fit = fitted(bench)
    figures = bench.fitted_blocks(3, fit, front())
    curve = figures["curves"][3]
    for vctrl, frequency in zip((0.50, 0.73, 0.96, 1.20), (750e6, 865e6, 980e6, 1100e6)):
        assert curve(vctrl) == pytest.approx(frequency, rel=1e-9)
    assert figures["divider_delays"] == {32: 460e-12}
    # the other bands fall with the code, 8 % a step, on both sides of the band in use
    ratio = bench.blocks.RING_BAND_RATIO
    assert figures["curves"][4](0.96) == pytest.approx(980e6 / ratio, rel=1e-9)
    assert figures["curves"][2](0.96) == pytest.approx(980e6 * ratio, rel=1e-9)


def test_fitted_ring_falling_or_garbled_fails(bench):
    with pytest.raises(bench.measure.MeasureError):
        bench.fitted_blocks(3, fitted(bench, (1100e6, 980e6, 865e6, 750e6)), front())
    with pytest.raises(bench.measure.MeasureError):
        bench.fitted_blocks(3, fitted(bench, (750e6, np.nan, 980e6, 1100e6)), front())


def test_model_comparison_uses_the_fit(bench, monkeypatch):
    seen = {}

    def compare(figure):
        def agreement(settle, parameters, band, n, folder=None):
            seen.setdefault("settles", []).append(settle)
            seen.update(parameters=parameters, band=band, n=n)
            return figure, {"sequential": np.zeros(20)}
        return agreement
    monkeypatch.setattr(bench.blocks, "front_end", lambda corner: front())
    monkeypatch.setattr(bench.model, "agreement", compare(4.2))
    monkeypatch.setattr(bench.model, "acquisition_agreement", compare(6.3))
    result = bench.model_comparison(3, fitted(bench, tdiv=470e-12), {"run": "acquisition"}, {"run": "step"})
    assert result["step"]["error_pct"] == 4.2 and result["acquisition"]["error_pct"] == 6.3
    assert [settle["run"] for settle in seen["settles"]] == ["step", "acquisition"]
    parameters = seen["parameters"]
    assert parameters["divider_delay"] == pytest.approx(470e-12)
    ring = {row["band"]: np.polynomial.polynomial.Polynomial(row["coefficients"]) for row in parameters["ring"]}
    assert ring[3](0.73) == pytest.approx(865e6, rel=1e-9)
    assert ring[3](1.20) > ring[4](1.20)


def test_model_comparison_keeps_one_failure_to_its_row(bench, monkeypatch):
    def slipped(settle, parameters, band, n, folder=None):
        raise bench.model.ModelError("a cycle slip")
    monkeypatch.setattr(bench.blocks, "front_end", lambda corner: front())
    monkeypatch.setattr(bench.model, "agreement", lambda *args, **kwargs: (4.2, {"sequential": np.zeros(20)}))
    monkeypatch.setattr(bench.model, "acquisition_agreement", slipped)
    result = bench.model_comparison(3, fitted(bench), {}, {})
    assert result["step"]["error_pct"] == 4.2
    assert "slip" in result["acquisition"]["failure"] and "error_pct" not in result["acquisition"]


def test_model_comparison_without_front_end_figures_fails(bench, monkeypatch, tmp_path):
    class Empty(bench.blocks.Corner):
        def run(self, job):
            return job[0], str(tmp_path)
    monkeypatch.setattr(bench.blocks, "Corner", Empty)
    result = bench.model_comparison(3, fitted(bench), {}, {})
    for name in ("step", "acquisition"):
        assert "pump_p08.txt" in result[name]["failure"] and "error_pct" not in result[name]


def test_counted_edges_keep_the_edge_before_the_feedback(bench):
    # 1.25 ns clock, the feedback 0.4 ns after edge 3; the pause falls inside the divider's delay
    # after the N-th edge since, so N edges lie after the feedback edge
    n = bench.N
    clk = 1e-9 + 1.25e-9 * np.arange(4 + n)
    fb = clk[3] + 0.4e-9
    edges = bench.counted_edges(clk, fb)
    assert edges[0] == clk[3] and edges.size == n + 1
    from opal.measure import next_divided_edge
    assert next_divided_edge(edges, fb, n, fb) == pytest.approx(clk[3 + n] + 0.4e-9, abs=1e-15)


def test_counted_edges_refuse_a_stopped_divider(bench):
    clk = 1e-9 + 1.25e-9 * np.arange(bench.N + 8)
    with pytest.raises(bench.measure.MeasureError):
        bench.counted_edges(clk, clk[2] + 0.4e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.counted_edges(clk, clk[0] - 0.1e-9)


# the logic in the settling run

def preset_wave(falls, stop=400e-9, step=0.1e-9, vdd=1.8):
    t = np.arange(0, stop, step)
    v = np.full(t.size, vdd)
    for k, fall in enumerate(falls):
        v = np.where(t >= fall, 0.0 if k % 2 == 0 else vdd, v)
    return {"time": t, "v(preset)": v}


def test_preset_release_half_a_cycle_after_an_edge(bench):
    # first edge at 20 ns, the fall 6.5 cycles on and 0.3 ns late: 20 + 260 + 0.3 = 280.3 ns
    wave = preset_wave([280.3e-9])
    assert bench.preset_release(wave, 20e-9) == pytest.approx(280.3e-9, abs=0.1e-9)


def test_preset_release_on_an_edge_or_twice_fails(bench):
    with pytest.raises(bench.measure.MeasureError):
        bench.preset_release(preset_wave([260.3e-9]), 20e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.preset_release(preset_wave([140.3e-9, 200e-9, 280.3e-9]), 20e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.preset_release(preset_wave([]), 20e-9)


def test_logic_lock_cycles_counts_edges_after_release(bench):
    # release at 280 ns, edges every 40 ns from 20 ns, the flag up at 1000.5 ns: the edges at
    # 300 to 980 ns lie between, 18 of them
    t = np.arange(0, 1200e-9, 0.1e-9)
    wave = {"time": t, "v(locked)": np.where(t >= 1000.5e-9, 1.8, 0.0)}
    edges = 20e-9 + 40e-9 * np.arange(30)
    assert bench.logic_lock_cycles(wave, 280e-9, edges) == 18
    assert bench.logic_lock_cycles({"time": t, "v(locked)": np.zeros(t.size)}, 280e-9, edges) is None


def test_settle_deck_runs_the_logic_at_the_corner(bench, monkeypatch):
    monkeypatch.setitem(bench.LOGIC_BUILD, "vvp", "/x/loop_logic.vvp")
    monkeypatch.setitem(bench.LOGIC_BUILD, "window", 0.295e-9)
    fit = {"current": np.poly1d([1e-4, 1e-4, 0]), "frequency": np.poly1d([1e8, 5e8, 1e8]), "tdiv": 1e-9,
           "vlow": 0.3, "vhigh": 1.6}
    text = bench.settle_deck(7, fit, 20e-9, 1e-6)
    assert 'sim_args=["/x/loop_logic.vvp" "+band=7" "+kit_delay_ns=0.2950"]' in text
    # the logic's pins on the datasheet's nets, each with its route and one cell input
    assert "alogicin [resetsrc %s fb_out]" % bench.logic.LOGIC_REFERENCE in text
    for net in ("fb_out", bench.logic.LOGIC_REFERENCE):
        assert "cpin_%s %s vss 2e-14" % (net, net) in text and "xpin_%s %s vss" % (net, net) in text
    assert "delay=3e-10" in text and "v(locked)" in text and "vpreset presetsrc" not in text
    step = bench.settle_deck(7, fit, 20e-9, 1e-6, start_control=0.9)
    assert "d_cosim" not in step and "vpreset presetsrc" in step


def test_core_deck_takes_the_bias_levels_as_nodesets(bench):
    text = bench.core_deck(0, 0.935, 1e-6, True, 1e-6, pause=30e-9, bias={"vmid": 0.8026, "xv2i.pmir": 1.194})
    assert ".nodeset v(xcore.vmid)=0.8026 v(xcore.xfront.xv2i.pmir)=1.194" in text
    assert ".nodeset" not in bench.core_deck(0, 0.935, 1e-6, True, 1e-6, pause=30e-9)
    with pytest.raises(bench.ngspice.SimulationError):
        bench.core_nodesets({"vmid": 0.8})
