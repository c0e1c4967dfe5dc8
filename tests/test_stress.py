import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gelhold import stress
from gelhold.rawfile import read_raw

CASES = Path(__file__).resolve().parent / "cases" / "stress"
POINTS = 50


def devices_of_case():
    return stress.expand(stress.read_netlist(CASES / "deck.sp"))


def flat_waveforms(level=0.6):
    names = ["ck", "inn", "inp", "outn", "outp", "vdd", "xdut.x1.bulk", "xdut.x1.gate", "xdut.xbs2.bulk",
             "xdut.xbs2.gate"]
    return {name: np.full(POINTS, level) for name in names}


def test_two_level_expansion():
    devices = {device.name: device for device in devices_of_case()}
    assert sorted(devices) == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.xbs2.xm1", "xdut.xbs2.xm2"]
    assert devices["xdut.x1.xm1"].terminals == {"d": "inp", "g": "xdut.x1.gate", "s": "outp", "b": "xdut.x1.bulk"}
    assert devices["xdut.xbs2.xm1"].terminals == {"d": "inn", "g": "xdut.xbs2.gate", "s": "outn",
                                                  "b": "xdut.xbs2.bulk"}
    assert devices["xdut.x1.xm2"].terminals == {"d": "xdut.x1.gate", "g": "ck", "s": "vdd", "b": "vdd"}
    assert devices["xdut.x1.xm2"].cell == "sg13_lv_pmos"


def test_known_worst_pair():
    waveforms = flat_waveforms()
    waveforms["xdut.xbs2.gate"] = np.linspace(0.6, 2.23, POINTS)
    waveforms["xdut.xbs2.bulk"] = np.full(POINTS, 0.1)
    time = np.linspace(0, 1e-6, POINTS)
    result = stress.terminal_stress(devices_of_case(), waveforms, time)
    assert result.worst.device == "xdut.xbs2.xm1"
    assert result.worst.pair == ("g", "b")
    assert result.worst.value == pytest.approx(2.13)
    assert result.worst.time == pytest.approx(1e-6)
    rows = {row.device: row for row in result.table}
    assert len(rows) == 4
    # xm2 of the same switch sees its drain (the boosted gate) against vdd at 0.6 V
    assert rows["xdut.xbs2.xm2"].value == pytest.approx(1.63)
    assert rows["xdut.x1.xm1"].value == pytest.approx(0.0)


@pytest.mark.parametrize("high,low", [("xdut.x1", "xdut.xbs2"), ("xdut.xbs2", "xdut.x1")])
def test_worst_device_in_both_orders(high, low):
    waveforms = flat_waveforms()
    waveforms[f"{high}.gate"] = np.full(POINTS, 1.9)
    waveforms[f"{low}.gate"] = np.full(POINTS, 1.4)
    waveforms = {f"v({name})": values for name, values in waveforms.items()}  # names as in a raw file
    result = stress.terminal_stress(devices_of_case(), waveforms)
    assert result.worst.device.startswith(high)
    assert result.worst.value == pytest.approx(1.3)
    assert result.table[-1].value < result.worst.value


def test_ground_needs_no_waveform():
    devices = [stress.Device(name="xm1", cell="sg13_lv_nmos", terminals={"d": "a", "g": "0", "s": "0", "b": "0"})]
    result = stress.terminal_stress(devices, {"a": np.array([0.0, -1.5, 1.0])})
    assert result.worst.value == pytest.approx(1.5)
    assert result.worst.pair == ("d", "g")


def test_missing_node_raises():
    waveforms = flat_waveforms()
    del waveforms["xdut.x1.bulk"]
    with pytest.raises(KeyError, match="xdut.x1.bulk"):
        stress.terminal_stress(devices_of_case(), waveforms)


def test_garbled_waveforms_raise():
    waveforms = flat_waveforms()
    waveforms["vdd"] = np.full(POINTS - 1, 1.2)
    with pytest.raises(ValueError, match="points"):
        stress.terminal_stress(devices_of_case(), waveforms)
    waveforms = flat_waveforms()
    waveforms["ck"][3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        stress.terminal_stress(devices_of_case(), waveforms)


def write_case(folder, cells_text):
    (folder / "cells.spice").write_text(cells_text)
    deck = folder / "deck.sp"
    deck.write_text("Garbled netlist case\n.include cells.spice\nXDUT a b vdd 0 top\n.end\n")
    return deck


GOOD_TOP = ".subckt top p q vdd vss\nXM1 p q vss vss sg13_lv_nmos w=1u l=1u\n.ends top\n"


def test_fingers_counted(tmp_path):
    deck = write_case(tmp_path, GOOD_TOP.replace("l=1u\n", "l=1u ng=10\nXM2 q p vss vss sg13_lv_nmos w=1u l=1u\n"))
    fingers = {device.name: device.fingers for device in stress.expand(stress.read_netlist(deck))}
    assert fingers == {"xdut.xm1": 10, "xdut.xm2": 1}


@pytest.mark.parametrize("count", ["0", "2.5", "x"])
def test_garbled_finger_count_raises(tmp_path, count):
    deck = write_case(tmp_path, GOOD_TOP.replace("l=1u\n", f"l=1u ng={count}\n"))
    with pytest.raises(stress.NetlistError, match="finger count"):
        stress.expand(stress.read_netlist(deck))


@pytest.mark.parametrize("cells,message", [
    (GOOD_TOP.replace("sg13_lv_nmos", "sg13_lv_nmoz"), "unknown subcircuit"),
    (GOOD_TOP.replace("XM1 p q vss vss", "XM1 p q vss"), "3 nodes"),
    (GOOD_TOP.replace(".subckt top p q vdd vss", ".subckt top p q vdd"), "ports"),
    (GOOD_TOP.replace(".ends top", ""), "no .ends"),
    (GOOD_TOP.replace(".ends top", ".ends other"), "closes"),
    (GOOD_TOP + GOOD_TOP, "already defined"),
    (".include missing.spice\n" + GOOD_TOP, "not found"),
    ("+ w=1u\n" + GOOD_TOP, "continuation"),
    (GOOD_TOP.replace("XM1", "+ XM1"), "10 ports"),
])
def test_garbled_netlist_raises(tmp_path, cells, message):
    deck = write_case(tmp_path, cells)
    with pytest.raises(stress.NetlistError, match=message):
        stress.expand(stress.read_netlist(deck))


def test_good_case_of_the_garbled_set(tmp_path):
    deck = write_case(tmp_path, GOOD_TOP)
    devices = stress.expand(stress.read_netlist(deck))
    assert devices[0].terminals == {"d": "a", "g": "b", "s": "0", "b": "0"}


def test_self_instantiation_raises(tmp_path):
    deck = write_case(tmp_path, ".subckt top p q vdd vss\nX1 p q vdd vss top\n.ends\n")
    with pytest.raises(stress.NetlistError, match="deeper"):
        stress.expand(stress.read_netlist(deck))


def test_names_match_ngspice(tmp_path):
    # The case deck runs on resistive stand-ins of the kit cells
    assert shutil.which("ngspice"), "ngspice must be on the PATH"
    subprocess.run(["ngspice", "-b", str(CASES / "deck.sp")], cwd=tmp_path, capture_output=True, timeout=120,
                   check=True)
    plot = read_raw(tmp_path / "stress_naming.raw")
    result = stress.terminal_stress(devices_of_case(), plot.node_voltages(), plot.scale_values())
    assert len(result.table) == 4
    assert 0.5 < result.worst.value < 1.5

    command = ["python3", "-m", "gelhold.stress", str(tmp_path / "stress_naming.raw"), str(CASES / "deck.sp")]
    printed = subprocess.run(command, cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True,
                             timeout=60)
    assert printed.returncode == 0, printed.stderr
    assert printed.stdout.strip() == f"vmax_lv_v = {result.worst.value:.4f}"
