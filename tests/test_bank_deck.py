import importlib.util
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def bank(tmp_path, monkeypatch):
    for key, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(key, value)
    spec = importlib.util.spec_from_file_location("bank_bench", os.path.join(ROOT, "benches", "bank.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
