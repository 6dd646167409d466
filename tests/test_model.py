import copy
from pathlib import Path

import numpy as np
import pytest

from opal import model
from opal.model import ModelError, acquisition_error_pct, model_error_pct

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
TREF = 40e-9


@pytest.fixture(scope="module")
def typed():
    return model.load(CASES / "model_typed.json")


def second_order(natural, zeta=0.7, cycles=200, start=1500 * PS, offset=0.0):
    """Phase error of a type-2 loop after a phase step, sampled at the reference edges."""
    t = np.arange(cycles) * TREF
    w = 2 * np.pi * natural
    wd = w * np.sqrt(1 - zeta**2)
    shape = np.exp(-zeta * w * t) * (np.cos(wd * t) - zeta / np.sqrt(1 - zeta**2) * np.sin(wd * t))
    return start * shape + offset


# comparison figure

def test_error_known_answer():
    transistor = np.zeros(30)
    transistor[0] = 1500 * PS
    moved = transistor.copy()
    moved[1] = 300 * PS
    assert model_error_pct(moved, transistor) == pytest.approx(20.0, abs=1e-9)


def test_error_ignores_static_offset_and_start():
    transistor = second_order(0.5e6)
    shifted = second_order(0.5e6, start=1730 * PS, offset=46 * PS)
    assert model_error_pct(shifted, transistor) < 0.5


def test_error_both_orders():
    a, b = second_order(0.5e6), second_order(0.6e6, zeta=0.6)
    assert model_error_pct(a, b) == pytest.approx(model_error_pct(b, a), rel=1e-12)
    assert model_error_pct(a, b) > 5


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_error_fails_bandwidth_factor_of_two(scale):
    assert model_error_pct(second_order(0.5e6 * scale), second_order(0.5e6)) > 20
    assert model_error_pct(second_order(0.5e6), second_order(0.5e6 * scale)) > 20


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_error_passes_few_percent(scale):
    assert model_error_pct(second_order(0.5e6 * scale), second_order(0.5e6)) < 5


def test_error_common_length():
    long, short = second_order(0.5e6, cycles=200), second_order(0.5e6, cycles=150)
    assert model_error_pct(long, short) == pytest.approx(model_error_pct(long[:150], short), abs=1e-12)


@pytest.mark.parametrize("bad", [
    np.full(200, np.nan),
    np.r_[second_order(0.5e6)[:50], np.nan, second_order(0.5e6)[51:]],
    np.full(200, 40 * PS),
    second_order(0.5e6)[:15],
    ["a"] * 200,
    [],
])
def test_error_refuses_garbled(bad):
    with pytest.raises(ModelError):
        model_error_pct(bad, second_order(0.5e6))
    with pytest.raises(ModelError):
        model_error_pct(second_order(0.5e6), bad)


def test_error_refuses_bad_cycles():
    with pytest.raises(ModelError):
        model_error_pct(second_order(0.5e6), second_order(0.5e6), cycles=2.5)
    with pytest.raises(ModelError):
        model_error_pct(second_order(0.5e6), second_order(0.5e6), cycles=300)


# acquisition figure

def acquisition(peak=27e-9, cycles=200, start=1500 * PS, final=0.0, rise=8):
    """A frequency acquisition: from the start error out to about the peak near cycle rise, then back to final."""
    k = np.arange(cycles)
    return final + peak * (k / rise) * np.exp(1 - k / rise) + start * np.exp(-k / 3)


def test_acquisition_known_answer():
    transistor = acquisition()
    peak = np.max(np.abs(transistor - np.mean(transistor[-10:])))
    moved = transistor.copy()
    moved[30] += 0.1 * peak
    assert acquisition_error_pct(moved, transistor) == pytest.approx(10.0, abs=1e-6)
    assert acquisition_error_pct(transistor, moved) == pytest.approx(10.0, abs=1e-6)


def test_acquisition_scored_on_its_peak_not_its_step():
    # the same 1 ns difference is about 1/27 of the excursion, but two thirds of the 1.5 ns step
    transistor = acquisition()
    moved = transistor.copy()
    moved[30] += 1e-9
    assert acquisition_error_pct(moved, transistor) == pytest.approx(100 / 27.1, rel=0.01)
    assert model_error_pct(moved, transistor) > 50


def test_acquisition_each_by_its_own_peak_in_both_orders():
    a, b = acquisition(peak=27e-9), acquisition(peak=13.5e-9, start=750 * PS)
    assert acquisition_error_pct(a, b) < 1e-6
    assert acquisition_error_pct(b, a) < 1e-6
    slower = acquisition(peak=20e-9, rise=10)
    assert acquisition_error_pct(a, slower) == pytest.approx(acquisition_error_pct(slower, a), rel=1e-12)
    assert acquisition_error_pct(a, slower) > 10


def test_acquisition_catches_a_factor_of_two_and_a_swapped_sign():
    transistor = acquisition()
    assert acquisition_error_pct(acquisition(rise=16), transistor) > 20
    assert acquisition_error_pct(transistor, acquisition(rise=4)) > 20
    assert acquisition_error_pct(-transistor, transistor) == pytest.approx(200, rel=1e-9)


def test_acquisition_ignores_static_offset():
    assert acquisition_error_pct(acquisition(final=46 * PS), acquisition()) < 1e-6


@pytest.mark.parametrize("ending", [TREF, 3 * TREF, -TREF])
def test_acquisition_fails_a_cycle_slip(ending):
    transistor = acquisition()
    slipped = acquisition(final=ending)
    with pytest.raises(ModelError, match="slip"):
        acquisition_error_pct(slipped, transistor)
    with pytest.raises(ModelError, match="slip"):
        acquisition_error_pct(transistor, slipped)


def test_acquisition_allows_less_than_a_period_apart():
    assert acquisition_error_pct(acquisition(final=0.9 * TREF), acquisition()) < 1e-6


@pytest.mark.parametrize("bad", [
    np.full(200, 40 * PS),
    np.full(200, np.nan),
    np.r_[acquisition()[:50], np.inf, acquisition()[51:]],
    acquisition()[:15],
    ["a"] * 200,
    [],
])
def test_acquisition_refuses_flat_or_garbled(bad):
    with pytest.raises(ModelError):
        acquisition_error_pct(bad, acquisition())
    with pytest.raises(ModelError):
        acquisition_error_pct(acquisition(), bad)


# output of a run

GOOD = "preset_frequency = 8.0e8\nref 1.0e-06 0.85\nfb 1.0015e-06\nfailures = 0\n"


def test_parse_good():
    figures, edges, control = model.parse(GOOD)
    assert figures == {"preset_frequency": 8.0e8, "failures": 0}
    assert edges["ref"].tolist() == [1.0e-6] and edges["fb"].tolist() == [1.0015e-6]
    assert control.tolist() == [0.85]


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 0\n", ""),
    GOOD.replace("failures = 0", "failures = 2"),
    GOOD + "check failed: loop: locked with control at 1.250 V\n",
    GOOD.replace("8.0e8", "8.0e8x"),
    GOOD + "VCD info: dumpfile wave.vcd opened\n",
    GOOD + "preset_frequency = 8.1e8\n",
    "",
])
def test_parse_refuses(text):
    with pytest.raises(ModelError):
        model.parse(text)


# parameters

def test_parameters_text(typed):
    lines = model.parameters_text(typed).splitlines()
    assert lines[0] == "vmid 8.500000000e-01" and lines[-1] == "end"
    assert sum(line.startswith("ring ") for line in lines) == 16
    band2 = [float(x) for x in lines[-15].split()[2:]]
    assert lines[-15].startswith("ring 2 ")
    assert np.polyval(band2[3::-1], 0.85) == pytest.approx(903e6 * 0.945**2, rel=1e-5)
    assert band2[4:] == [0.4, 1.3]


def test_ring_frequency_matches_table(typed):
    assert model.ring_frequency(typed, 2, 0.85) == pytest.approx(903e6 * 0.945**2, rel=1e-6)
    assert model.ring_frequency(typed, 15, 0.6) < model.ring_frequency(typed, 15, 0.9)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("filters"),
    lambda p: p["filters"][0].update(c1="111p"),
    lambda p: p["filters"][2].update(c2=-1e-12),
    lambda p: p["filters"].pop(),
    lambda p: p["filters"][1].update(first=15),
    lambda p: p["filters"][0].update(first=9),
    lambda p: p.update(vmid=1.3),
    lambda p: p.update(window=[0.5]),
    lambda p: p["ring"]["frequency"].pop(),
    lambda p: p["pump_unit"].update(vctrl=p["pump_unit"]["vctrl"][::-1]),
    lambda p: p.update(pfd_delay=float("nan")),
])
def test_parameters_refuse_garbled(typed, change):
    parameters = copy.deepcopy(typed)
    change(parameters)
    with pytest.raises(ModelError):
        model.parameters_text(parameters)


def test_model_refuses_band_out_of_order(typed, tmp_path):
    parameters = copy.deepcopy(typed)
    rows = parameters["ring"]["frequency"]
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(ModelError, match="not slower than band"):
        model.phase_step(parameters, 2, 32, cycles=20, folder=tmp_path)


def test_model_refuses_truncated_file(tmp_path):
    (tmp_path / "parameters.txt").write_text("vmid 0.85\nwindow 0.5 1.2\nrz 1e4\n")
    executable = model.compile_bench("step_tb", str(tmp_path))
    with pytest.raises(ModelError, match="parameters"):
        model.simulate(executable, ["+model_parameters=parameters.txt", "+band=2", "+p=16", "+cycles=20",
                                    "+start_error=1.5e-9", "+preset_cycles=4"], str(tmp_path))


# blocks

def test_pfd_block(tmp_path):
    figures = model.block_check("pfd_tb", tmp_path)
    assert figures["lead_up_ps"] == pytest.approx(2490, abs=1e-3)
    assert figures["lag_dn_ps"] == pytest.approx(1490, abs=1e-3)
    assert figures["held_pulses"] == 0


def test_pump_block(tmp_path):
    figures = model.block_check("pump_tb", tmp_path)
    assert figures["up_p16_ua"] == pytest.approx(2 * figures["up_p8_ua"], rel=1e-9)
    assert figures["down_p16_ua"] < 0 < figures["up_p16_ua"]
    assert figures["both_p16_ua"] == pytest.approx(figures["up_p16_ua"] + figures["down_p16_ua"], rel=1e-9)


def test_filter_block(tmp_path):
    figures = model.block_check("filter_tb", tmp_path)
    assert figures["final_v"] == pytest.approx(0.85 + 5e-15 / 120.1e-12, abs=1e-9)


def test_ring_block(tmp_path):
    figures = model.block_check("ring_tb", tmp_path)
    assert figures["period_ps"] == pytest.approx(40000, abs=0.01)
    assert figures["wraps_in_power_down"] == 0 and figures["wraps_stopped"] == 0
    assert figures["slow_period_ps"] == pytest.approx(3.2e6, abs=0.01)


def test_divider_block(tmp_path):
    figures = model.block_check("divider_tb", tmp_path)
    assert [figures["ratio_p%d" % p] for p in (8, 12, 16)] == [16, 24, 32]
    assert figures["fb_delay_ps"] == pytest.approx(1200, abs=0.01)


# closed loop

@pytest.fixture(scope="module")
def step(typed, tmp_path_factory):
    return model.phase_step(typed, 2, 32, cycles=200, preset_frequency=800e6,
                            folder=tmp_path_factory.mktemp("step"))


def test_phase_step_starts_as_asked(step):
    assert step["preset_frequency"] == pytest.approx(800e6, rel=1e-5)
    assert step["preset_control"] == pytest.approx(0.85, abs=1e-9)
    assert step["errors"][0] == pytest.approx(1.5e-9, abs=1 * PS)


def test_phase_step_settles(step):
    errors = step["errors"]
    assert np.all(np.isfinite(errors))
    assert np.all(np.abs(errors[-50:]) < 50 * PS)
    # a late feedback edge must first raise the control voltage
    assert step["control"][3] > 0.85


def sampled_linear_loop(parameters, icp, kvco, n, cycles, start=1.5e-9, steps=400):
    """Phase error of the linear loop whose pump delivers icp times the error as one charge at each reference edge."""
    setting = [row for row in parameters["filters"] if row["first"] <= n // 2][-1]
    rz, c1, c2 = setting["rz"], setting["c1"], setting["c2"]
    tau = rz * c1 * c2 / (c1 + c2)
    pole = 2 * np.pi * parameters["vi_pole"]
    h = TREF / steps
    charge = drop = vi = 0.0
    error, errors = start, []
    for k in range(cycles * steps):
        if k % steps == 0:
            errors.append(error)
            charge += icp * error
            drop += icp * error / c2
        v = (charge + c1 * drop) / (c1 + c2)
        drop -= h * drop / tau
        vi += h * (v - vi) * pole
        error -= h * kvco * vi * TREF / n
    return np.array(errors)


def test_phase_step_matches_linear_loop(typed, step):
    vlock = np.mean(step["control"][-10:])
    kvco = step["frequency_scale"] * (model.ring_frequency(typed, 2, vlock + 1e-3)
                                      - model.ring_frequency(typed, 2, vlock - 1e-3)) / 2e-3
    unit = np.interp(vlock, typed["pump_unit"]["vctrl"], typed["pump_unit"]["current"])
    linear = sampled_linear_loop(typed, 16 * unit, kvco, 32, 200)
    assert model_error_pct(step["errors"], linear) < 4
    assert model_error_pct(step["errors"], sampled_linear_loop(typed, 32 * unit, kvco, 32, 200)) > 20


def test_phase_step_takes_the_ratio_setting(typed, step, tmp_path):
    # the top setting's Rz halved: the step at N = 32 follows it, and the N = 16 setting is untouched
    parameters = copy.deepcopy(typed)
    parameters["filters"][2]["rz"] = 5000.0
    halved = model.phase_step(parameters, 2, 32, cycles=200, preset_frequency=800e6, folder=tmp_path)
    vlock = np.mean(halved["control"][-10:])
    kvco = halved["frequency_scale"] * (model.ring_frequency(parameters, 2, vlock + 1e-3)
                                        - model.ring_frequency(parameters, 2, vlock - 1e-3)) / 2e-3
    unit = np.interp(vlock, parameters["pump_unit"]["vctrl"], parameters["pump_unit"]["current"])
    assert model_error_pct(halved["errors"], sampled_linear_loop(parameters, 16 * unit, kvco, 32, 200)) < 4
    assert model_error_pct(halved["errors"], step["errors"]) > 10


def test_phase_step_bandwidth_is_caught(typed, step, tmp_path):
    parameters = copy.deepcopy(typed)
    parameters["pump_unit"]["current"] = [2 * c for c in parameters["pump_unit"]["current"]]
    fast = model.phase_step(parameters, 2, 32, cycles=200, preset_frequency=800e6, folder=tmp_path)
    assert model_error_pct(fast["errors"], step["errors"]) > 20


def test_cold_lock(typed, tmp_path):
    result = model.cold_lock(typed, 32, folder=tmp_path)
    assert 5e-6 < result["lock_time"] < 25e-6
    assert result["band"] == 2
    assert 0.5 < result["control"] < 1.2


def test_cold_lock_low_ratio(typed, tmp_path):
    result = model.cold_lock(typed, 16, folder=tmp_path)
    assert result["band"] == 14
    assert abs(result["lock_error"]) <= 400 * PS


def test_cold_lock_takes_the_corner_delay_cell(typed, tmp_path):
    # with a static offset of about 180 ps, a 0.2 ns window declares lock later than a 1 ns one
    skewed = copy.deepcopy(typed)
    skewed["pfd_skew"] = 150 * PS
    wide = model.cold_lock(skewed, 32, folder=tmp_path / "wide", kit_delay=1.0e-9)
    narrow = model.cold_lock(skewed, 32, folder=tmp_path / "narrow", kit_delay=0.2e-9)
    assert narrow["lock_time"] > wide["lock_time"] + 0.5e-6
    with pytest.raises(ModelError):
        model.cold_lock(typed, 32, folder=tmp_path / "bad", kit_delay=-0.5e-9)
    with pytest.raises(ModelError):
        model.cold_lock(typed, 32, folder=tmp_path / "unit", kit_delay=0.5)


def test_cold_lock_sees_the_paths_to_the_logic(typed, tmp_path):
    # the logic's window sees fb_out against its ref_clk: 0.5 ns of path offset lies outside a
    # 0.375 ns window, the same paths with the reference delayed alike lie inside it
    apart = {"reference": 200 * PS, "logic_reference": 0.0, "feedback": 300 * PS}
    with pytest.raises(ModelError, match="no lock"):
        model.cold_lock(typed, 32, folder=tmp_path / "apart", kit_delay=375 * PS, paths=apart)
    matched = {"reference": 200 * PS, "logic_reference": 450 * PS, "feedback": 250 * PS}
    result = model.cold_lock(typed, 32, folder=tmp_path / "matched", kit_delay=375 * PS, paths=matched)
    assert abs(result["lock_error"]) <= 400 * PS
    for bad in ({"reference": 200 * PS, "feedback": 250 * PS}, dict(matched, feedback=-1 * PS),
                dict(matched, reference=0.2)):
        with pytest.raises(ModelError):
            model.cold_lock(typed, 32, folder=tmp_path / "bad", kit_delay=375 * PS, paths=bad)


def test_cold_lock_refuses_odd_ratio(typed, tmp_path):
    with pytest.raises(ModelError):
        model.cold_lock(typed, 31, folder=tmp_path)


def test_agreement_with_own_response(typed, step, tmp_path):
    settle = {"ref_edges": step["ref"], "fb_edges": step["fb"], "preset_frequency": 800e6,
              "start_error": step["errors"][0]}
    figure, again = model.agreement(settle, typed, 2, 32, folder=tmp_path)
    assert figure < 0.5
    assert again["frequency_scale"] == pytest.approx(step["frequency_scale"], rel=1e-9)


def test_phase_step_from_lock_presets_the_filter_there(typed, tmp_path):
    from_lock = model.phase_step(typed, 2, 32, cycles=60, preset_frequency=800e6, folder=tmp_path,
                                 preset_control=0.95)
    assert from_lock["preset_control"] == pytest.approx(0.95, abs=1e-9)
    assert from_lock["preset_frequency"] == pytest.approx(800e6, rel=1e-5)
    assert from_lock["errors"][0] == pytest.approx(1.5e-9, abs=1 * PS)
    assert from_lock["control"][1] > 0.95
    with pytest.raises(ModelError):
        model.phase_step(typed, 2, 32, cycles=60, preset_frequency=800e6, folder=tmp_path / "out", preset_control=1.5)


def test_agreement_from_lock_with_own_response(typed, tmp_path):
    from_lock = model.phase_step(typed, 2, 32, cycles=200, preset_frequency=800e6, folder=tmp_path / "run",
                                 preset_control=0.95)
    settle = {"ref_edges": from_lock["ref"], "fb_edges": from_lock["fb"], "preset_frequency": 800e6,
              "start_error": from_lock["errors"][0], "start_control": 0.95}
    figure, again = model.agreement(settle, typed, 2, 32, folder=tmp_path / "again")
    assert figure < 0.5
    assert again["preset_control"] == pytest.approx(0.95, abs=1e-9)


def test_acquisition_agreement_with_own_response(typed, tmp_path):
    slow = model.phase_step(typed, 2, 32, cycles=200, preset_frequency=760e6, folder=tmp_path / "run")
    settle = {"ref_edges": slow["ref"], "fb_edges": slow["fb"], "preset_frequency": 760e6,
              "start_error": slow["errors"][0]}
    figure, again = model.acquisition_agreement(settle, typed, 2, 32, folder=tmp_path / "again")
    assert figure < 0.5
    excursion = again["sequential"] - np.mean(again["sequential"][-10:])
    assert np.max(np.abs(excursion)) > 5 * 1.5e-9


def test_agreement_refuses_missing_run(typed, tmp_path):
    with pytest.raises(ModelError):
        model.agreement({"errors": np.zeros(200)}, typed, 2, 32, folder=tmp_path)


def test_command_line(capsys):
    assert model.main(["parameters", str(CASES / "model_typed.json")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "end"
    assert model.main(["cold", str(CASES / "model_typed.json"), "--n", "25"]) == 1
    assert "even ratios" in capsys.readouterr().err


def test_pfd_skew_moves_the_static_error(typed, step, tmp_path):
    # a faster dn path must be met by a later feedback edge
    late, early = copy.deepcopy(typed), copy.deepcopy(typed)
    late["pfd_skew"], early["pfd_skew"] = -40 * PS, 40 * PS
    base = np.mean(step["errors"][-10:])
    finals = [np.mean(model.phase_step(p, 2, 32, cycles=200, preset_frequency=800e6,
                                       folder=tmp_path / name)["errors"][-10:])
              for name, p in (("late", late), ("early", early))]
    assert finals[0] - base == pytest.approx(40 * PS, abs=5 * PS)
    assert finals[1] - base == pytest.approx(-40 * PS, abs=5 * PS)


def test_pfd_skew_longer_than_the_delay_is_refused(typed):
    parameters = copy.deepcopy(typed)
    parameters["pfd_skew"] = 2 * parameters["pfd_delay"]
    with pytest.raises(ModelError):
        model.parameters_text(parameters)


def test_mismatch_table(typed, tmp_path):
    parameters = copy.deepcopy(typed)
    parameters["pump_mismatch"] = {"vctrl": [0.5, 0.85, 1.2], "mismatch": [0.05, 0.05, 0.05]}
    line = [x for x in model.parameters_text(parameters).splitlines() if x.startswith("pump_mismatch")][0]
    assert [float(x) for x in line.split()[1:]] == pytest.approx([0.05, 0, 0, 0, 0.5, 1.2], abs=1e-12)
    again = model.phase_step(parameters, 2, 32, cycles=60, preset_frequency=800e6, folder=tmp_path)
    assert np.all(np.isfinite(again["errors"]))


def test_static_error_from_mismatch(step):
    # in lock the up current over the reset overlap balances the down current over the overlap and the phase lead
    expected = -490e-12 * 0.05 / (1 - 0.05 / 2)
    assert np.mean(step["errors"][-10:]) == pytest.approx(expected, abs=1 * PS)


def test_slowest_both_orders():
    a, b = {"lock_time": 11e-6}, {"lock_time": 13e-6}
    assert model.slowest({16: a, 32: b}) == (32, 13e-6)
    assert model.slowest({16: b, 32: a}) == (16, 13e-6)
    assert model.slowest({32: b, 16: a}) == (32, 13e-6)


@pytest.mark.parametrize("bad", [{}, {16: {}}, {16: {"lock_time": float("nan")}}, {16: {"lock_time": -1}}, {16: None}])
def test_slowest_refuses_missing(bad):
    with pytest.raises(ModelError):
        model.slowest(bad)


# parameters already fitted by the model bench

@pytest.fixture(scope="module")
def fitted():
    return model.load(CASES / "model_fitted.json")


def test_fitted_parameters_text(fitted):
    lines = model.parameters_text(fitted).splitlines()
    band2 = 806402e3
    assert lines[-15] == "ring 2 %.9e %.9e %.9e %.9e %.9e %.9e" % (
        band2 * (1 - 0.71 * 0.85), 0.71 * band2, 0, 0, 0.5, 1.2)
    assert lines[6] == "pfd_skew 0.000000000e+00"
    assert "pump_unit -3.400000000e-08 2.040000000e-06 0.000000000e+00 0.000000000e+00" in lines[11]
    assert lines[12] == "pump_base" + " 0.000000000e+00" * 4
    assert lines[13].split()[1:] == ["5.000000000e-02"] + ["0.000000000e+00"] * 3 + ["5.000000000e-01",
                                                                                      "1.200000000e+00"]
    assert model.ring_frequency(fitted, 2, 0.85) == pytest.approx(band2, rel=1e-12)
    assert model.ring_frequency(fitted, 2, 1.3) == pytest.approx(band2 * (1 + 0.71 * 0.45), rel=1e-12)


def test_fitted_and_table_forms_agree(fitted, step, tmp_path):
    again = model.phase_step(fitted, 2, 32, cycles=200, preset_frequency=800e6, folder=tmp_path)
    assert model_error_pct(again["errors"], step["errors"]) < 1


@pytest.mark.parametrize("change", [
    lambda p: p["ring"].pop(),
    lambda p: p["ring"][3].update(band=4),
    lambda p: p["ring"][3].update(coefficients=[1, 2, 3, 4, 5]),
    lambda p: p["ring"][3].pop("low"),
    lambda p: p["ring"][3].update(low=1.3),
    lambda p: p["pump_unit"].update(coefficients=["a"]),
    lambda p: p["pump_mismatch"].update(coefficients=[]),
    lambda p: p.pop("bias_start"),
])
def test_fitted_parameters_refuse_garbled(fitted, change):
    parameters = copy.deepcopy(fitted)
    change(parameters)
    with pytest.raises(ModelError):
        model.parameters_text(parameters)
