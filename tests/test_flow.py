import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def flow():
    spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(tmp_path, data):
    path = tmp_path / "metrics.json"
    path.write_text(json.dumps(data))
    return str(path)


def test_metrics_read_both_signs(flow, tmp_path):
    path = write(tmp_path, {"finish__timing__setup__ws": 31.25, "finish__timing__hold__ws": -0.125, "other": "x"})
    values = flow.metrics(path, ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    assert values == {"finish__timing__setup__ws": 31.25, "finish__timing__hold__ws": -0.125}


@pytest.mark.parametrize("data", [{"finish__timing__setup__ws": 1.0}, {"finish__timing__setup__ws": 1.0,
                                  "finish__timing__hold__ws": "N/A"}, {"finish__timing__setup__ws": 1.0,
                                  "finish__timing__hold__ws": None}])
def test_metrics_missing_or_not_a_number_fail(flow, tmp_path, data):
    with pytest.raises(flow.FlowError):
        flow.metrics(write(tmp_path, data), ["finish__timing__setup__ws", "finish__timing__hold__ws"])


def test_metrics_garbled_or_absent_file_fails(flow, tmp_path):
    path = tmp_path / "metrics.json"
    path.write_text('{"finish__timing__setup__ws": 1.0,')
    with pytest.raises(flow.FlowError):
        flow.metrics(str(path), ["finish__timing__setup__ws"])
    with pytest.raises(flow.FlowError):
        flow.metrics(str(tmp_path / "none.json"), ["finish__timing__setup__ws"])


def test_window_cells_by_type(flow):
    # three delay cells of the window, a hold buffer of another type, one of the same type and a
    # buffer of another type under a window cell's name
    cells = flow.window_cells(os.path.join(CASES, "flow_netlist.v"))
    assert cells == ["\\phase.feedback_line.stage[0].delay", "\\phase.reference_line.stage[0].delay",
                     "\\phase.reference_line.stage[1].delay"]


def test_window_cells_need_the_top_module(flow, tmp_path):
    path = tmp_path / "other.v"
    path.write_text(open(os.path.join(CASES, "flow_netlist.v")).read().replace("module pll_ctrl", "module other"))
    with pytest.raises(flow.FlowError):
        flow.window_cells(str(path))
    with pytest.raises(flow.FlowError):
        flow.window_cells(str(tmp_path / "none.v"))
