import os

import pytest

from opal import ngspice


def test_subcircuits_and_instances():
    text = ".subckt inv a y vdd vss\nxm1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n" \
           "x1 in out vdd 0 inv\nxb a vss vss vdd vdd y sky130_fd_sc_hd__buf_1\n"
    assert ngspice.subcircuits(text) == {"inv"}
    assert ngspice.instantiated(text) == {"sky130_fd_pr__pfet_01v8", "inv", "sky130_fd_sc_hd__buf_1"}


def test_kit_cells_adds_only_missing():
    text = ngspice.kit_cells({"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_2", "inv"},
                             {"sky130_fd_sc_hd__inv_2"})
    assert ".subckt sky130_fd_sc_hd__buf_1 " in text
    assert "sky130_fd_sc_hd__inv_2 " not in text
    assert text.strip().lower().endswith(".ends")


def test_kit_cells_unknown_cell_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_cells({"sky130_fd_sc_hd__nokit_1"}, set())


def test_kit_cells_missing_library_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_cells({"sky130_fd_sc_hd__buf_1"}, set(), library=str(tmp_path / "none.spice"))


DECK = """* rc
v1 a 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 10p 10n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(b)
quit
.endc
.end
"""


def test_run_returns_waves(tmp_path):
    wave = ngspice.run(DECK, str(tmp_path), "rc")
    assert set(wave) == {"time", "v(b)"}
    assert wave["v(b)"].max() > 0.9


def test_run_fails_on_bad_deck(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK.replace("c1 b 0 1p", "x1 b 0 nosuchcell"), str(tmp_path), "bad")


def test_run_fails_without_waves(tmp_path):
    with pytest.raises(Exception):
        ngspice.run(DECK.replace("wrdata wave.txt v(b)", "wrdata wave.txt v(nosuch)"), str(tmp_path), "novector")


def test_environment_reads_signoff_values(monkeypatch):
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "n.spice"), ("DIR", "/tmp/run"), ("VDD", "1.71")):
        monkeypatch.setenv("SIGNOFF_" + name, value)
    assert ngspice.environment("loop") == ("h.spice", "n.spice", "/tmp/run", 1.71)


def test_environment_missing_value_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR"):
        monkeypatch.setenv("SIGNOFF_" + name, "x")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        ngspice.environment("loop")


def test_environment_garbled_supply_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR"):
        monkeypatch.setenv("SIGNOFF_" + name, "x")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(ValueError):
        ngspice.environment("loop")


def test_slots_hold_and_free(tmp_path):
    first = ngspice.take_slot(wait=False, slots=2, folder=str(tmp_path))
    second = ngspice.take_slot(wait=False, slots=2, folder=str(tmp_path))
    assert first is not None and second is not None
    assert ngspice.take_slot(wait=False, slots=2, folder=str(tmp_path)) is None
    second.close()
    third = ngspice.take_slot(wait=False, slots=2, folder=str(tmp_path))
    assert third is not None
    assert ngspice.take_slot(wait=False, slots=2, folder=str(tmp_path)) is None
    first.close()
    third.close()


def test_slots_need_one(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.take_slot(wait=False, slots=0, folder=str(tmp_path))


SESSION_DECK = """* rc session
v1 a 0 dc 1
r1 a b 1k
c1 b 0 1p
.options method=trap
.control
set num_threads=1
.endc
.end
"""


def test_session_gives_its_slot_back_while_idle(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOTS", 1)
    monkeypatch.setattr(ngspice, "SLOT_DIR", str(tmp_path / "slots"))
    session = ngspice.Session(SESSION_DECK, str(tmp_path), "rc")
    try:
        assert ngspice.take_slot(wait=False) is None
        session.idle()
        other = ngspice.take_slot(wait=False)
        assert other is not None
        other.close()
        session.command("op")
        assert ngspice.take_slot(wait=False) is None
    finally:
        session.close()
    freed = ngspice.take_slot(wait=False)
    assert freed is not None
    freed.close()


# bias levels

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_read_nodes_known_levels():
    nodes = ngspice.read_nodes(os.path.join(CASES, "bias_levels_tt.txt"))
    assert nodes["vmid"] == pytest.approx(0.844955)
    assert nodes["xv2i.pmir"] == pytest.approx(0.700642)
    assert nodes["vctrl"] == pytest.approx(0.85)
    assert len(nodes) == 42


@pytest.mark.parametrize("name", ["bias_levels_garbled.txt", "none.txt"])
def test_read_nodes_garbled_or_missing_fails(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_nodes(os.path.join(CASES, name))


def test_read_nodes_empty_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("* Intermediate Transient Solution\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_nodes(str(tmp_path / "empty.txt"))


def test_bias_nodesets_hold_vmid_and_the_mirror_gate_alone():
    nodes = ngspice.read_nodes(os.path.join(CASES, "bias_levels_tt.txt"))
    assert ngspice.bias_nodesets(nodes).splitlines() == [".nodeset v(vmid)=0.844955",
                                                         ".nodeset v(xv2i.pmir)=0.700642"]


def test_bias_nodesets_under_a_prefix():
    nodes = {"vmid": 0.8, "xv2i.pmir": 0.7, "xv2i.src": 0.3}
    assert ngspice.bias_nodesets(nodes, "xcore.").splitlines() == [".nodeset v(xcore.vmid)=0.8",
                                                                   ".nodeset v(xcore.xv2i.pmir)=0.7"]


@pytest.mark.parametrize("drop", ["vmid", "xv2i.pmir"])
def test_bias_nodesets_missing_level_fails(drop):
    nodes = {"vmid": 0.8, "xv2i.pmir": 0.7}
    del nodes[drop]
    with pytest.raises(ngspice.SimulationError):
        ngspice.bias_nodesets(nodes)


def test_bias_levels_keep_the_order_of_the_controls(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name, wave="wave.txt"):
        decks.append(deck)
        for k, vmid in enumerate((0.9, 0.7)):
            (tmp_path / ("%s_%d.txt" % (name, k))).write_text(".ic v(vmid) = %g\n" % vmid)

    monkeypatch.setattr(ngspice, "run", fake_run)
    first, second = ngspice.bias_levels("h.spice", "c.spice", str(tmp_path), 1.8, [1.2, 0.5])
    assert (first["vmid"], second["vmid"]) == (0.9, 0.7)
    assert decks[0].index("alter vctrl dc=1.2") < decks[0].index("alter vctrl dc=0.5")
    assert "xbias vdd vss pd nbias pbias ifloor vmid bias_beta" in decks[0]
