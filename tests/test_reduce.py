import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("reduce", os.path.join(ROOT, "layout", "reduce.py"))
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

STAGE = """* ring_stage, extracted by Magic
.subckt ring_stage vdd vss ring_supply vmid inp inn outp outn row3 row2 row1 row0 col3 col2 col1 col0
X0 outp inp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
Cw0 outp vss 2e-15
Cw1 botp3 row1 1e-16
Cw2 selp3 selbp3 3e-16
Cw3 row1 col2 4e-17
Cw4 selbp3 vss 5e-17
Cw5 vmid row1 6e-17
.ends ring_stage
"""


def capacitors(text):
    return {(fields[1], fields[2]): float(fields[3]) for fields in
            (line.split() for line in text.splitlines() if line[:1] in "Cc")}


def test_couplings_that_touch_a_moving_net_are_kept():
    kept = capacitors(reduce.reduce(STAGE))
    assert kept[("outp", "vss")] == 2e-15
    assert kept[("botp3", "row1")] == 1e-16


def test_quiet_couplings_load_both_ends():
    grounded = {net: value for (net, ground), value in capacitors(reduce.reduce(STAGE)).items()
                if ground == "vss" and net not in ("outp",)}
    assert grounded["selp3"] == pytest.approx(3e-16)
    assert grounded["selbp3"] == pytest.approx(3e-16 + 5e-17)
    assert grounded["row1"] == pytest.approx(4e-17 + 6e-17)
    assert grounded["col2"] == pytest.approx(4e-17)
    assert grounded["vmid"] == pytest.approx(6e-17)
    assert "vss" not in grounded


def test_devices_and_ports_are_unchanged():
    text = reduce.reduce(STAGE)
    assert "X0 outp inp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15" in text
    assert text.splitlines()[1] == STAGE.splitlines()[1]
    assert text.rstrip().endswith(".ends ring_stage")


@pytest.mark.parametrize("broken", [
    STAGE.replace("Cw3 row1 col2 4e-17", "Cw3 row1 col2"),
    STAGE.replace("4e-17", "four"),
    STAGE.replace(".ends ring_stage", ""),
    STAGE.replace(".subckt ring_stage", ".subckt other"),
])
def test_garbled_extraction_is_refused(broken):
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(broken)
