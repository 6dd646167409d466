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
