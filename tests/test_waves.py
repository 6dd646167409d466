import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from opal.measure import MeasureError, average_power, crossings
from opal.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(a)            i(vdd)         \n"

RC_DECK = """rc step for the wrdata reader
vdd vdd 0 1.8
rload vdd 0 10k
vin a 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 a b 1k
c1 b 0 1p
.options method=trap
.control
set num_threads=1
tran 5p 6n
set wr_singlescale
set wr_vecnames
wrdata {out} v(a) v(b) i(vdd)
.endc
.end
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_small_case():
    waves = read_wrdata(CASES / "wrdata_small.txt")
    assert list(waves) == ["time", "v(ref)", "v(x1.fb)", "i(vdd)"]
    assert waves["time"] == pytest.approx([0, 0.5e-9, 1e-9, 1.5e-9, 2e-9])
    assert waves["v(x1.fb)"] == pytest.approx([1.8, 1.35, 0.9, 0.45, 0.0])
    assert crossings(waves["time"], waves["v(ref)"], 0.45) == pytest.approx([0.25e-9])
    assert crossings(waves["time"], waves["v(x1.fb)"], 0.45, "fall") == pytest.approx([1.5e-9])
    power = average_power(waves["time"], waves["i(vdd)"], 1.8, 0, 2e-9)
    assert power == pytest.approx(1.8 * 2e-3)


def test_garbled_case():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "wrdata_garbled.txt")


def test_wave_error_is_a_measure_error():
    assert issubclass(WaveError, MeasureError)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        HEADER,
        HEADER + " 0.0 0.0 -1e-3\n",
        " 0.0 0.0 -1e-3\n 1e-9 1.0 -1e-3\n",
        " time v(a) time i(vdd)\n 0 0 0 -1e-3\n 1e-9 1 1e-9 -1e-3\n",
        HEADER + " 0.0 0.0\n 1e-9 1.0\n",
        HEADER + " 0.0 0.0 -1e-3\n 1e-9 1.0\n",
        HEADER + " 0.0 0.0 -1e-3 5\n 1e-9 1.0 -1e-3 5\n",
        HEADER + " 0.0 0.0 -1e-3\n 1e-9 nan -1e-3\n",
        HEADER + " 0.0 0.0 -1e-3\n 1e-9 1.0 inf\n",
        HEADER + " 0.0 0.0 -1e-3\n 1e-9 1.0 x\n",
        HEADER + " 0.0 0.0 -1e-3\n 0.0 1.0 -1e-3\n",
        HEADER + " 1e-9 0.0 -1e-3\n 0.0 1.0 -1e-3\n",
    ],
)
def test_garbled_text(tmp_path, text):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(WaveError):
        read_wrdata(tmp_path)


def test_ngspice_wrdata(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    out = tmp_path / "rc.txt"
    deck = tmp_path / "rc.cir"
    deck.write_text(RC_DECK.format(out=out))
    run = subprocess.run(
        [ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert run.returncode == 0, run.stdout + run.stderr

    waves = read_wrdata(out)
    assert list(waves) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert waves["time"][-1] == pytest.approx(6e-9)

    # input ramp centre at 1.005 ns, then RC ln 2 to half swing
    edge = crossings(waves["time"], waves["v(b)"], 0.5)
    assert edge == pytest.approx([1.005e-9 + 1e-9 * np.log(2)], abs=5e-12)
    assert waves["i(vdd)"] == pytest.approx(np.full(waves["time"].size, -180e-6))
    assert average_power(waves["time"], waves["i(vdd)"], 1.8, 1e-9, 5e-9) == pytest.approx(1.8 * 180e-6)


def test_ngspice_failed_wrdata(tmp_path):
    # ngspice exits 0 when wrdata names an unknown vector, so the reader must catch the missing file
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    out = tmp_path / "rc.txt"
    deck = tmp_path / "rc.cir"
    deck.write_text(RC_DECK.format(out=out).replace("v(b)", "v(nowhere)"))
    run = subprocess.run(
        [ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert run.returncode == 0
    with pytest.raises(WaveError):
        read_wrdata(out)
