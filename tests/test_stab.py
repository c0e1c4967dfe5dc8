"""The stab bench's post: Tian's double injection at the OTA outputs and at each gain booster's loop probe."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gelhold import benchpost, loopgain, rawfile

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(4, 10, 601)  # 10 kHz to 10 GHz, 100 points a decade
DRIVING_ADMITTANCE = 2e-6  # booster output to ground, S
LOOP_ADMITTANCE = 1e-7  # cascode gate to ground, S, with a capacitance added below


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_crossing(dc_gain, first, second):
    """Unity-gain frequency in Hz and phase margin in deg of the two-pole loop, in closed form."""
    # |T|^2 = 1: (1 + u/first^2)(1 + u/second^2) = dc_gain^2 with u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - dc_gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def probe_runs(loop_gain, frequency=FREQUENCY):
    """v(x) and v(y) of the voltage run, v(x), v(y) and ngspice's i(vprobe) of the current run.

    A transconductance g from the loop side y into the driving side x, with an admittance to ground
    on each side, has the return ratio g / (Yx + Yy); g is chosen to give loop_gain. The probe
    (+ at y, - at x) injects 1 V, then a 1 A source injects into x.
    """
    driving = DRIVING_ADMITTANCE + 2j * math.pi * frequency * 50e-15
    loop = LOOP_ADMITTANCE + 2j * math.pi * frequency * 20e-15
    transconductance = loop_gain * (driving + loop)
    total = driving + loop + transconductance
    voltage_x = -(transconductance + loop) / total
    voltage_y = driving / total
    joined = 1 / total  # x and y at one level in the current run
    probe_into_y = loop * joined
    voltage_probe = -(loop * voltage_y)  # the voltage run's probe current, for completeness
    return (voltage_x, voltage_y, voltage_probe), (joined, joined, -probe_into_y)


def write_ac(path, names, columns, frequency=FREQUENCY):
    table = np.column_stack([frequency.astype(complex)] + list(columns))
    pairs = np.stack([table.real, table.imag], axis=-1).astype("<f8")
    lines = ["Title: hand-built stab run", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + pairs.tobytes())


def write_booster_loop(folder, loop, loop_gain):
    gate = benchpost.BOOSTER_LOOPS[loop]
    names = ["frequency", f"v(xperi.xota.{loop})", f"v(xperi.xota.{gate})", f"i(v.xperi.xota.vpr{loop})"]
    voltage_run, current_run = probe_runs(loop_gain)
    write_ac(folder / f"stab_{loop}_v.raw", names, voltage_run)
    write_ac(folder / f"stab_{loop}_i.raw", names, current_run)


def write_output_loops(folder, differential, common):
    """The four runs at the OTA outputs, each side a copy of one probe, the n side antiphase for diff."""
    names = ["frequency", "v(outp)", "v(outn)", "v(otap)", "v(otan)", "i(vijp)", "i(vijn)"]
    for tag, loop_gain, sign in (("dm", differential, -1.0), ("cm", common, 1.0)):
        for run, (x, y, probe) in zip("vi", probe_runs(loop_gain)):
            write_ac(folder / f"stab_{tag}_{run}.raw", names, [y, sign * y, x, sign * x, probe, sign * probe])


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# KNOWN LOOPS

def test_probe_model_gives_its_loop_gain():
    gain = two_pole(25, 2e6, 150e6)
    (x, y, _), (_, _, probe) = probe_runs(gain)
    np.testing.assert_allclose(loopgain.tian_loop_gain(x, y, -probe), gain, rtol=1e-9)


@pytest.mark.parametrize("dc_gain, first, second", [(25, 2e6, 150e6), (200, 0.2e6, 60e6), (20, 3e6, 30e6)])
def test_booster_loop_two_pole_known_margin(tmp_path, dc_gain, first, second):
    write_booster_loop(tmp_path, "gbp", two_pole(dc_gain, first, second))
    crossing, margin, low_gain = benchpost.booster_loop(tmp_path, "gbp")
    expected_crossing, expected_margin = two_pole_crossing(dc_gain, first, second)
    assert crossing == pytest.approx(expected_crossing, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert low_gain == pytest.approx(abs(two_pole(dc_gain, first, second, np.array([10e3]))[0]), rel=1e-9)


def test_two_pole_closed_form():
    # 25 / ((1 + j f/2M)(1 + j f/150M)) crosses near 47.6 MHz with about 74.8 deg
    crossing, margin = two_pole_crossing(25, 2e6, 150e6)
    assert abs(two_pole(25, 2e6, 150e6, np.array([crossing]))[0]) == pytest.approx(1.0, rel=1e-12)
    assert 74 < margin < 78


def test_stab_prints_every_loop(tmp_path, monkeypatch, capsys):
    write_output_loops(tmp_path, two_pole(1000, 50e3, 200e6), two_pole(300, 40e3, 1e9))
    write_booster_loop(tmp_path, "gbp", two_pole(25, 2e6, 150e6))
    write_booster_loop(tmp_path, "gbn", two_pole(25, 2e6, 100e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benchpost.stab()
    printed = figures(capsys)
    for name, loop in (("diff", (1000, 50e3, 200e6)), ("cm", (300, 40e3, 1e9)), ("gbp", (25, 2e6, 150e6)),
                       ("gbn", (25, 2e6, 100e6))):
        crossing, margin = two_pole_crossing(*loop)
        assert printed[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.05)
        assert printed[f"ugf_{name}_mhz"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert printed["t10k_gbp"] == pytest.approx(abs(two_pole(25, 2e6, 150e6, np.array([10e3]))[0]), rel=1e-6)
    assert printed["pm_booster_deg"] == printed["pm_gbn_deg"]


# WORST OF THE TWO

@pytest.mark.parametrize("low, high", [("gbp", "gbn"), ("gbn", "gbp")])
def test_pm_booster_is_the_lower_margin_in_both_orders(tmp_path, monkeypatch, capsys, low, high):
    write_booster_loop(tmp_path, low, two_pole(25, 2e6, 60e6))
    write_booster_loop(tmp_path, high, two_pole(25, 2e6, 300e6))
    benchpost.booster_figures(tmp_path)
    printed = figures(capsys)
    assert printed[f"pm_{low}_deg"] < printed[f"pm_{high}_deg"] - 5
    assert printed["pm_booster_deg"] == printed[f"pm_{low}_deg"]
    assert printed["pm_booster_deg"] == pytest.approx(two_pole_crossing(25, 2e6, 60e6)[1], abs=0.05)


@pytest.mark.parametrize("results, worst", [
    ({"gbp": (50e6, 61.0), "gbn": (50e6, 72.0)}, "gbp"),
    ({"gbp": (50e6, 72.0), "gbn": (50e6, 61.0)}, "gbn"),
    ({"gbn": (50e6, 61.0), "gbp": (50e6, 72.0)}, "gbn"),
    ({"gbn": (50e6, 72.0), "gbp": (50e6, 61.0)}, "gbp"),
])
def test_worst_loop_picks_the_lower_margin(results, worst):
    assert benchpost.worst_loop(results) == worst


def test_worst_loop_needs_a_loop():
    with pytest.raises(ValueError):
        benchpost.worst_loop({})


# FAILURES

@pytest.mark.parametrize("missing", ["stab_gbn_v.raw", "stab_gbn_i.raw"])
def test_booster_figures_fail_without_a_run(tmp_path, capsys, missing):
    write_booster_loop(tmp_path, "gbp", two_pole(25, 2e6, 150e6))
    write_booster_loop(tmp_path, "gbn", two_pole(25, 2e6, 150e6))
    (tmp_path / missing).unlink()
    with pytest.raises(FileNotFoundError):
        benchpost.booster_figures(tmp_path)
    assert "pm_booster_deg" not in capsys.readouterr().out


@pytest.mark.parametrize("garbled", ["stab_gbp_v.raw", "stab_gbp_i.raw"])
def test_booster_figures_fail_on_a_garbled_run(tmp_path, capsys, garbled):
    write_booster_loop(tmp_path, "gbp", two_pole(25, 2e6, 150e6))
    write_booster_loop(tmp_path, "gbn", two_pole(25, 2e6, 150e6))
    data = (tmp_path / garbled).read_bytes()
    (tmp_path / garbled).write_bytes(data[:len(data) - 100])
    with pytest.raises(rawfile.RawFileError):
        benchpost.booster_figures(tmp_path)
    assert "pm_booster_deg" not in capsys.readouterr().out


def test_booster_loop_fails_without_the_probe_current(tmp_path):
    voltage_run, current_run = probe_runs(two_pole(25, 2e6, 150e6))
    names = ["frequency", "v(xperi.xota.gbp)", "v(xperi.xota.ngp)", "i(vprgbp)"]
    write_ac(tmp_path / "stab_gbp_v.raw", names, voltage_run)
    write_ac(tmp_path / "stab_gbp_i.raw", names, current_run)
    with pytest.raises(KeyError):
        benchpost.booster_loop(tmp_path, "gbp")


def test_booster_loop_refuses_a_sign_slip(tmp_path):
    # the probe current's sign slipped: T no longer starts positive
    gbp = two_pole(25, 2e6, 150e6)
    write_booster_loop(tmp_path, "gbp", gbp)
    voltage_run, current_run = probe_runs(gbp)
    names = ["frequency", "v(xperi.xota.gbp)", "v(xperi.xota.ngp)", "i(v.xperi.xota.vprgbp)"]
    write_ac(tmp_path / "stab_gbp_i.raw", names, current_run[:2] + (-current_run[2],))
    with pytest.raises(ValueError):
        benchpost.booster_loop(tmp_path, "gbp")


def test_booster_loop_refuses_runs_on_different_frequencies(tmp_path):
    write_booster_loop(tmp_path, "gbp", two_pole(25, 2e6, 150e6))
    names = ["frequency", "v(xperi.xota.gbp)", "v(xperi.xota.ngp)", "i(v.xperi.xota.vprgbp)"]
    shifted = FREQUENCY * 1.01
    _, current_run = probe_runs(two_pole(25, 2e6, 150e6, shifted), shifted)
    write_ac(tmp_path / "stab_gbp_i.raw", names, current_run, frequency=shifted)
    with pytest.raises(ValueError, match="different frequencies"):
        benchpost.booster_loop(tmp_path, "gbp")


# THE PROBES IN THE OTA AND THE DECK

def ota_elements():
    """Name -> node list of every element line of the OTA subcircuit."""
    elements = {}
    for line in (ROOT / "circuits" / "gelhold_ota.spice").read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0].upper().startswith("V"):
            elements[fields[0].upper()] = [field.upper() for field in fields[1:3]]
        elif fields[0].upper().startswith("C"):
            elements[fields[0].upper()] = [field.upper() for field in fields[1:3]]
        else:
            nodes = [field.upper() for field in fields[1:] if "=" not in field][:-1]
            elements[fields[0].upper()] = nodes
    return elements


@pytest.mark.parametrize("loop, cascode, booster", [("gbp", "XMNCP", "P"), ("gbn", "XMNCN", "N")])
def test_probe_breaks_each_booster_loop_completely(loop, cascode, booster):
    elements = ota_elements()
    probe = elements[f"VPR{loop.upper()}"]
    gate = benchpost.BOOSTER_LOOPS[loop].upper()
    # + at the cascode gate (loop side), - at the booster output (driving side)
    assert probe == [gate, loop.upper()]
    assert elements[cascode][1] == gate
    assert elements[f"XMB1{booster}"][0] == loop.upper() and elements[f"XMB3{booster}"][0] == loop.upper()
    assert loop.upper() in elements[f"XCG{booster}"]
    # the loop side reaches nothing but the cascode gate and the probe, and the booster output
    # no cascode terminal
    on_gate = sorted(name for name, nodes in elements.items() if gate in nodes)
    assert on_gate == sorted([cascode, f"VPR{loop.upper()}"])
    assert loop.upper() not in elements[cascode]


def test_stab_deck_writes_what_the_post_reads():
    text = (ROOT / "benches" / "stab.sp").read_text().lower()
    for loop, gate in benchpost.BOOSTER_LOOPS.items():
        assert re.search(rf"^ipr{loop} 0 xperi\.xota\.{loop} dc 0$", text, re.MULTILINE)
        vectors = f"frequency v(xperi.xota.{loop}) v(xperi.xota.{gate}) i(v.xperi.xota.vpr{loop})"
        for run in "vi":
            assert f"write stab_{loop}_{run}.raw {vectors}" in text
        assert f"alter @v.xperi.xota.vpr{loop}[acmag] = 1" in text
        assert f"alter ipr{loop} acmag = 1" in text
