import re

import pytest


@pytest.fixture
def bank(load_bench):
    return load_bench("bank")


def test_every_code_runs_once_in_order(bank):
    text = bank.control()
    assert re.findall(r"^wrdata b(\d+)\.txt", text, re.M) == ["%02d" % b for b in bank.BANDS]
    assert len(re.findall(r"^tran ", text, re.M)) == len(bank.BANDS)


def test_runs_reach_the_last_counted_edge(bank):
    stops = re.findall(r"^let stop = (.+)$", bank.control(), re.M)
    assert float(stops[0]) == pytest.approx(bank.LENGTH * bank.FIRST_LENGTH * bank.SLACK)
    assert set(stops[1:]) == {"%g * $period * $ratio" % (bank.LENGTH * bank.SLACK)}
    # the first rising edge comes 0.45 of a period after the start, so the last counted one
    # about 6.45 periods after it at tt
    last = bank.SETTLE + bank.CYCLES + 0.45
    assert last * 1.03 < bank.LENGTH * bank.SLACK < last * 1.15


def test_operating_point_goes_straight_to_gmin_stepping(bank):
    assert re.search(r"(?m)^\.options method=trap klu noopiter$", bank.deck("cells.spice", "kit.spice"))


def test_bands_switch_by_their_bits(bank):
    blocks = bank.control().split("\n\n")[1:]
    for band, block in zip(bank.BANDS, blocks):
        levels = [float(x) for x in re.findall(r"^alter vband\d dc=(\S+)", block, re.M)]
        assert sum(2 ** bit for bit, level in enumerate(levels) if level > 0) == band


def schematic_stage(sequence):
    lines = [".subckt ring_stage vdd vss ring_supply vmid inp inn outp outn row3 row2 row1 row0 col3 col2 col1 col0"]
    for code, position in enumerate(sequence):
        if code == 15:
            nets = "vss vss vss"
        else:
            row, column = divmod(code, 4)
            nets = "row%d col%d %s" % (row, column, "row%d" % (row + 1) if row < 3 else "vss")
        for side in "pn":
            lines.append("xsel%s%d %s vss vss vdd vdd selb%s%d sky130_fd_sc_hd__a21oi_1" % (side, position, nets, side, position))
            lines.append("XXC%s%d out%s bot%s%d sky130_fd_pr__cap_mim_m3_1 W=4.35 L=4.35 MF=1 m=1"
                         % (side.upper(), position, side, side, position))
    return "\n".join(lines + [".ends"])


def extracted_stage(sequence):
    lines = [".subckt ring_stage vdd vss ring_supply vmid inp inn outp outn row3 row2 row1 row0 col3 col2 col1 col0"]
    device = 0
    for code, position in enumerate(sequence):
        if code == 15:
            gates = ["vss", "vss", "vss"]
        else:
            row, column = divmod(code, 4)
            gates = ["row%d" % row, "col%d" % column] + (["row%d" % (row + 1)] if row < 3 else ["vss"])
        for side in "pn":
            inner = "xsel%s%d_a_199_47" % (side, position)
            output = "selb%s%d" % (side, position)
            for drain, gate, source in ((output, gates[0], inner), (inner, gates[1], "vss"), (output, gates[2], "vss")):
                lines.append("X%d %s %s %s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" % (device, drain, gate, source))
                device += 1
            lines.append("X%d sel%s%d %s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" % (device, side, position, output))
            lines.append("X%d out%s bot%s%d sky130_fd_pr__cap_mim_m3_1 l=4.35 w=4.35" % (device + 1, side, side, position))
            device += 2
    return "\n".join(lines + [".ends"])


@pytest.mark.parametrize("stage", [schematic_stage, extracted_stage])
def test_switching_order_read_from_either_netlist(bank, stage):
    bank.check_order(stage(bank.SEQUENCE))


@pytest.mark.parametrize("stage", [schematic_stage, extracted_stage])
def test_two_units_swapped_are_refused(bank, stage):
    swapped = list(bank.SEQUENCE)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(bank.SimulationError):
        bank.check_order(stage(swapped))


@pytest.mark.parametrize("stage", [schematic_stage, extracted_stage])
def test_gradient_scales_each_unit_by_its_position(bank, stage):
    graded = bank.graded_stage(stage(bank.SEQUENCE))
    for side, position in (("p", 0), ("n", 15)):
        line = re.search(r"(?im)^x\S+\s+out%s\s+bot%s%d\s+sky130_fd_pr__cap_mim_m3_1.*$" % (side, side, position), graded)
        width = float(re.search(r"(?i)\bw=(\S+)", line.group(0)).group(1))
        length = float(re.search(r"(?i)\bl=(\S+)", line.group(0)).group(1))
        area = (width + bank.MIM_DW) * (length + bank.MIM_DW)
        assert area == pytest.approx((4.35 + bank.MIM_DW) ** 2 * bank.gradient(position), rel=1e-6)
    # 2 % from end to end, the first position smallest
    assert bank.gradient(0) == pytest.approx(0.99) and bank.gradient(15) == pytest.approx(1.01)


def test_missing_unit_is_refused(bank):
    text = "\n".join(line for line in extracted_stage(bank.SEQUENCE).splitlines() if " botn9 " not in line)
    with pytest.raises(bank.SimulationError):
        bank.graded_stage(text)
