import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gelhold import benchpost, rawfile, spectrum, stress

PERIOD = benchpost.PERIOD


def square_clock(cycles, step=0.05e-9, long_from=None):
    """Track-high clock of 100 ns cycles; from cycle long_from on, holds last four normal holds."""
    edges = []
    start = 0.0
    for cycle in range(cycles):
        hold = 4 * benchpost.HOLD if long_from is not None and cycle >= long_from else benchpost.HOLD
        edges.append((start + benchpost.HOLD, start + benchpost.HOLD + hold))
        start += benchpost.HOLD + hold
    time = np.arange(0.0, start, step)
    clock = np.ones_like(time)
    for fall, rise in edges:
        clock[(time >= fall) & (time < rise)] = 0.0
    return time, clock, edges


def test_falling_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([1.0, 1.0, 0.0, 0.0])
    assert benchpost.falling_crossings(time, wave, 0.25) == pytest.approx([1.75])
    assert benchpost.rising_crossings(time, wave[::-1], 0.25) == pytest.approx([1.25])


def test_falling_crossing_ignores_rising_edge():
    time = np.linspace(0.0, 1.0, 11)
    wave = np.where(time < 0.5, 0.0, 1.0)
    assert benchpost.falling_crossings(time, wave, 0.5).size == 0


def test_long_hold_error_reads_normal_and_long_end():
    time, clock, edges = square_clock(4, long_from=2)
    # output settles exponentially in each hold toward 0.4 V with a 10 ns constant
    difference = np.zeros_like(time)
    for fall, rise in edges:
        inside = (time >= fall) & (time < rise)
        difference[inside] = 0.4 * (1 - np.exp(-(time[inside] - fall) / 10e-9))
    errors = benchpost.long_hold_errors(time, clock, difference)
    assert errors.size == 2
    expected = 0.4 * (np.exp(-(benchpost.HOLD - benchpost.GUARD) / 10e-9)
                      - np.exp(-(4 * benchpost.HOLD - benchpost.GUARD) / 10e-9))
    assert errors == pytest.approx([expected, expected], rel=1e-2)


def test_long_hold_error_zero_for_settled_output():
    time, clock, _ = square_clock(3, long_from=1)
    errors = benchpost.long_hold_errors(time, clock, np.full_like(time, 0.3))
    assert errors == pytest.approx([0.0, 0.0])


def test_startup_counts_until_output_stays_right():
    inputs = np.full(12, 0.3)
    outputs = np.array([0.0, 0.1, 0.2, 0.29, 0.31, 0.2995, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3])
    common = np.full(12, 0.6)
    assert benchpost.first_right_cycle(outputs, inputs, common, common) == 6


def test_startup_dead_part_never_starts():
    # equalised outputs hold about 0 V against a 0.3 V input, common mode at a rail
    outputs = np.zeros(40)
    inputs = np.full(40, 0.3)
    common = np.full(40, 1.2)
    reference = np.full(40, 0.6)
    assert benchpost.first_right_cycle(outputs, inputs, common, reference) == 41


def test_startup_right_output_with_stuck_common_mode_fails():
    inputs = np.full(10, 0.3)
    common = np.full(10, 0.9)
    assert benchpost.first_right_cycle(inputs, inputs, common, np.full(10, 0.6)) == 11


def test_startup_needs_confirming_cycles():
    outputs = np.array([0.0] * 8 + [0.3, 0.3])
    inputs = np.full(10, 0.3)
    common = np.full(10, 0.6)
    assert benchpost.first_right_cycle(outputs, inputs, common, common) == 11


def startup_held(cycles, first_right):
    """Held outputs of a part that is right from cycle first_right (1-based) on, and its input and common mode."""
    inputs = np.full(cycles, 0.3)
    outputs = np.where(np.arange(cycles) < first_right - 1, 0.0, 0.3)
    common = np.full(cycles, 0.6)
    return outputs, inputs, common, common


def test_startup_record_resolves_the_limit():
    root = Path(__file__).resolve().parent.parent
    stop = re.search(r"^tran\s+\S+\s+([0-9.]+)u\b", (root / "benches" / "startup.sp").read_text(), re.MULTILINE)
    cycles = int(round(float(stop.group(1)) * 1e-6 / PERIOD)) - 1
    with open(root / "signoff" / "gelhold.limits.toml", "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    limit = int(next(row["max"] for row in rows if row["name"] == "startup"))
    assert benchpost.first_right_cycle(*startup_held(cycles, limit)) == limit
    assert benchpost.first_right_cycle(*startup_held(cycles, limit + 1)) > limit


def test_startup_rejects_unequal_records():
    with pytest.raises(ValueError):
        benchpost.first_right_cycle([0.3], [0.3, 0.3], [0.6], [0.6])


def test_terms_file_garbled_line_fails(tmp_path):
    path = tmp_path / "terms.txt"
    path.write_text("cs = 2.5e-12\nbeta\n")
    with pytest.raises(ValueError):
        benchpost.terms(path)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        benchpost.run_folder()


# STRESS CASES

def stress_result(value):
    row = stress.DeviceStress(device="x1.xm1", cell="sg13_lv_nmos", pair=("d", "s"), nodes=("a", "0"), value=value,
                              index=0)
    return stress.StressResult(worst=row, table=[row])


@pytest.mark.parametrize("values, number", [((1.30, 1.42, 1.38), 2), ((1.42, 1.30, 1.38), 1), ((1.30, 1.38, 1.42), 3)])
def test_worst_case_in_every_order(values, number):
    found, result = benchpost.worst_case([stress_result(value) for value in values])
    assert found == number
    assert result.worst.value == pytest.approx(1.42)


def test_worst_case_needs_a_case():
    with pytest.raises(ValueError):
        benchpost.worst_case([])


def test_schematic_devices_of_the_naming_case():
    cases = Path(__file__).resolve().parent / "cases" / "stress"
    devices = benchpost.schematic_devices(cases / "deck.sp", [])
    assert len(devices) == 4


def test_stress_figure_fails_without_every_case(tmp_path, monkeypatch):
    cases = Path(__file__).resolve().parent / "cases" / "stress"
    for name in ("cells.spice", "devices.spice"):
        shutil.copy(cases / name, tmp_path / name)
    shutil.copy(cases / "deck.sp", tmp_path / "run.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        benchpost.stress_figure()


# COMMON-MODE OFFSET

def held_record(cycles, common, difference, reference, step=0.1e-9):
    """Outputs that hold common[k] +- difference[k]/2 about the reference through hold k, and track VCM."""
    time = np.arange(0.0, cycles * PERIOD + step / 2, step)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    in_hold = (time % PERIOD) >= benchpost.HOLD
    base = np.where(in_hold, np.asarray(common)[cycle], 0.0) + reference
    half = np.where(in_hold, np.asarray(difference)[cycle] / 2, 0.0)
    clock = np.where(in_hold, 0.0, 1.2)
    return time, base + half, base - half, clock


def test_common_mode_offset_known_level():
    common = np.full(6, 3e-3)
    time, positive, negative, _ = held_record(6, common, np.full(6, 0.1), 0.6)
    reference = np.full_like(time, 0.6)
    offset = benchpost.common_mode_offset(time, positive, negative, reference, benchpost.HOLD + PERIOD, 4)
    assert offset == pytest.approx(3e-3, abs=1e-12)


def test_common_mode_offset_is_a_magnitude_of_the_mean():
    common = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    time, positive, negative, _ = held_record(6, common, np.zeros(6), 0.6)
    reference = np.full_like(time, 0.6)
    above = benchpost.common_mode_offset(time, positive, negative, reference, benchpost.HOLD + PERIOD, 4)
    time, positive, negative, _ = held_record(6, -common, np.zeros(6), 0.6)
    below = benchpost.common_mode_offset(time, positive, negative, reference, benchpost.HOLD + PERIOD, 4)
    assert above == pytest.approx(2.5e-3, abs=1e-12)
    assert below == pytest.approx(above, abs=1e-12)


def test_common_mode_offset_follows_the_reference():
    time, positive, negative, _ = held_record(5, np.zeros(5), np.full(5, 0.2), 0.6)
    reference = 0.6 + 1e-3 * np.sin(2 * np.pi * time / (7 * PERIOD))
    offset = benchpost.common_mode_offset(time, positive, negative, reference, benchpost.HOLD, 5)
    instants = benchpost.HOLD + PERIOD * np.arange(5) + benchpost.PERIOD / 2 - benchpost.GUARD
    expected = abs(np.mean(0.6 - np.interp(instants, time, reference)))
    assert offset == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("bad", ["none", "nan", "short", "string"])
def test_common_mode_offset_refuses_bad_input(bad):
    time, positive, negative, _ = held_record(4, np.zeros(4), np.zeros(4), 0.6)
    reference = np.full_like(time, 0.6)
    if bad == "none":
        reference = None
    elif bad == "nan":
        positive = positive.copy()
        positive[10] = np.nan
    elif bad == "short":
        negative = negative[:-5]
    else:
        reference = "0.6"
    with pytest.raises(ValueError):
        benchpost.common_mode_offset(time, positive, negative, reference, benchpost.HOLD, 4)


def test_common_mode_offset_needs_the_holds():
    time, positive, negative, _ = held_record(4, np.zeros(4), np.zeros(4), 0.6)
    with pytest.raises(ValueError):
        benchpost.common_mode_offset(time, positive, negative, np.full_like(time, 0.6), benchpost.HOLD, 6)


def offset_raw(path, names, columns):
    table = np.column_stack(columns).astype("<f8")
    lines = ["Title: hand-built offset record", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())


def offset_record(cycles):
    common = np.full(cycles, -2e-3)
    time, positive, negative, clock = held_record(cycles, common, np.full(cycles, 0.5e-3), 0.6)
    # the early phase falls with CLK, so the sampling instants are the hold starts
    return time, [time, positive, negative, np.full_like(time, 0.6), np.full_like(time, 0.6), clock, clock,
                  np.full_like(time, 0.6)]


OFFSET_NAMES = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(clk)", "v(ph1e)", "v(vcm)"]


def test_offset_bench_prints_both_offsets(tmp_path, monkeypatch, capsys):
    _, columns = offset_record(benchpost.OFFSET_LEAD_IN + benchpost.OFFSET_HOLDS)
    offset_raw(tmp_path / "offset.raw", OFFSET_NAMES, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benchpost.offset()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["offset_mv"]) == pytest.approx(0.5, rel=1e-6)
    assert float(figures["cm_offset_mv"]) == pytest.approx(2.0, rel=1e-6)
    assert float(figures["cm_drift_mv"]) == pytest.approx(0.0, abs=1e-9)


def test_offset_bench_without_vcm_fails(tmp_path, monkeypatch):
    _, columns = offset_record(benchpost.OFFSET_LEAD_IN + benchpost.OFFSET_HOLDS)
    offset_raw(tmp_path / "offset.raw", OFFSET_NAMES[:-1], columns[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(KeyError):
        benchpost.offset()


def test_offset_bench_short_record_fails(tmp_path, monkeypatch):
    _, columns = offset_record(benchpost.OFFSET_LEAD_IN + benchpost.OFFSET_HOLDS - 2)
    offset_raw(tmp_path / "offset.raw", OFFSET_NAMES, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        benchpost.offset()


def test_offset_bench_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "offset.raw").write_bytes(b"Title: cut short\nNo. Variables: 8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        benchpost.offset()


def test_stress_figure_refuses_an_extra_case(tmp_path, monkeypatch):
    cases = Path(__file__).resolve().parent / "cases" / "stress"
    for name in ("cells.spice", "devices.spice"):
        shutil.copy(cases / name, tmp_path / name)
    shutil.copy(cases / "deck.sp", tmp_path / "run.sp")
    (tmp_path / f"stress_{benchpost.STRESS_CASES + 1}.raw").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="more than"):
        benchpost.stress_figure()


# BOOTSWITCH STRESS

ROOT = Path(__file__).resolve().parent.parent
NAMING_NODES = ["ck", "inn", "inp", "outn", "outp", "vdd", "xdut.x1.bulk", "xdut.x1.gate", "xdut.xbs2.bulk",
                "xdut.xbs2.gate"]


def write_raw(path, waveforms, points=50):
    names = ["time"] + list(waveforms)
    lines = ["Title: hand-built stress record", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" if index else f"\t0\ttime\ttime" for index, name in enumerate(names)]
    lines.append("Binary:")
    table = np.column_stack([np.linspace(0.0, 1e-6, points)] + [waveforms[name] for name in names[1:]])
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())


def bootswitch_folder(tmp_path, monkeypatch):
    cases = ROOT / "tests" / "cases" / "stress"
    for name in ("cells.spice", "devices.spice"):
        shutil.copy(cases / name, tmp_path / name)
    shutil.copy(cases / "deck.sp", tmp_path / "run.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    return {name: np.full(50, 0.6) for name in NAMING_NODES}


def printed(output):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in output.splitlines() if "=" in line))


def test_bootswitch_stress_known_pair(tmp_path, monkeypatch, capsys):
    waveforms = bootswitch_folder(tmp_path, monkeypatch)
    waveforms["xdut.xbs2.gate"] = np.linspace(0.6, 2.23, 50)
    waveforms["xdut.xbs2.bulk"] = np.full(50, 0.1)
    write_raw(tmp_path / "bootswitch.raw", waveforms)
    benchpost.bootswitch()
    figures = printed(capsys.readouterr().out)
    assert figures["vmax_lv_v"] == pytest.approx(2.13, abs=1e-5)
    assert figures["devices_checked"] == 4


@pytest.mark.parametrize("high, low", [("xdut.x1", "xdut.xbs2"), ("xdut.xbs2", "xdut.x1")])
def test_bootswitch_stress_in_both_orders(tmp_path, monkeypatch, capsys, high, low):
    waveforms = bootswitch_folder(tmp_path, monkeypatch)
    waveforms[f"{high}.gate"] = np.full(50, 1.9)
    waveforms[f"{low}.gate"] = np.full(50, 1.4)
    write_raw(tmp_path / "bootswitch.raw", waveforms)
    benchpost.bootswitch()
    output = capsys.readouterr()
    assert printed(output.out)["vmax_lv_v"] == pytest.approx(1.3, abs=1e-5)
    assert output.err.splitlines()[1].startswith(f"{high}.")


def test_bootswitch_stress_fails_without_its_record(tmp_path, monkeypatch):
    bootswitch_folder(tmp_path, monkeypatch)
    with pytest.raises(FileNotFoundError):
        benchpost.bootswitch()


def test_bootswitch_stress_fails_on_a_missing_node(tmp_path, monkeypatch):
    waveforms = bootswitch_folder(tmp_path, monkeypatch)
    del waveforms["xdut.x1.gate"]
    write_raw(tmp_path / "bootswitch.raw", waveforms)
    with pytest.raises(KeyError):
        benchpost.bootswitch()


def test_bootswitch_stress_fails_on_a_garbled_record(tmp_path, monkeypatch):
    bootswitch_folder(tmp_path, monkeypatch)
    (tmp_path / "bootswitch.raw").write_text("Title: cut short\nNo. Variables: two\n")
    with pytest.raises(ValueError):
        benchpost.bootswitch()


# RECORD LENGTHS

def deck_stop(name):
    """Stop times in s of every tran line of a bench deck."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return [float(value) * 1e-6 for value in re.findall(r"^tran\s+\S+\s+([0-9.]+)u\b", text, re.MULTILINE)]


@pytest.mark.parametrize("name, cycles", [
    ("sfdr", benchpost.SFDR_LEAD_IN + spectrum.RECORD_LENGTH),
    ("sfdr_if", benchpost.SFDR_LEAD_IN + spectrum.RECORD_LENGTH),
    ("function", benchpost.LEAD_IN + benchpost.FUNCTION_HOLDS),
    ("power", benchpost.LEAD_IN + 16),
    ("offset", benchpost.OFFSET_LEAD_IN + benchpost.OFFSET_HOLDS),
])
def test_record_ends_with_its_last_hold(name, cycles):
    stops = deck_stop(name)
    assert stops and all(stop == pytest.approx(cycles * PERIOD) for stop in stops)


def test_settle_long_holds_follow_the_lead_in():
    text = (ROOT / "benches" / "settle.sp").read_text()
    normal = int(re.search(r"^\.param tlong=\{(\d+)\*tclk\}", text, re.MULTILINE).group(1))
    assert normal == benchpost.SETTLE_LEAD_IN + benchpost.SETTLE_DRIFT_HOLDS
    assert normal % 2 == 0
    stops = deck_stop("settle")
    assert len(stops) == 3
    assert all(stop == pytest.approx(normal * PERIOD + 10 * benchpost.HOLD) for stop in stops)


def test_power_averages_after_the_lead_in():
    text = (ROOT / "benches" / "power.sp").read_text()
    start, stop = re.search(r"avg supply_power from=([0-9.]+)u to=([0-9.]+)u", text).groups()
    assert float(start) * 1e-6 == pytest.approx(benchpost.LEAD_IN * PERIOD)
    assert float(stop) * 1e-6 == pytest.approx(deck_stop("power")[0])


def test_sfdr_samples_fail_without_their_record(tmp_path):
    with pytest.raises(OSError):
        benchpost.sfdr_samples(tmp_path)


def test_sfdr_samples_fail_on_a_garbled_record(tmp_path):
    (tmp_path / "sfdr.raw").write_bytes(b"Title: cut short\nNo. Variables: 9\n")
    with pytest.raises(ValueError):
        benchpost.sfdr_samples(tmp_path)


# POWER-DOWN

def power_down_plot(release_cycle, right_after, current=1e-6, step=0.5e-9, cycles=40, entry_cycle=8):
    """A record with one PD pulse, whose held output is right from right_after cycles after PD falls."""
    time = np.arange(0.0, cycles * PERIOD + step / 2, step)
    entry = (entry_cycle + 0.25) * PERIOD
    release = (release_cycle + 0.75) * PERIOD
    clock = np.where((time % PERIOD) < benchpost.HOLD, 1.2, 0.0)
    power_down = np.where((time > entry) & (time < release), 1.2, 0.0)
    first_hold = benchpost.FIRST_HOLD_START + (release_cycle + 1) * PERIOD
    right_from = first_hold + (right_after - 1) * PERIOD
    difference = np.where(time >= right_from, 0.3, 0.0)
    supply = np.where((time > entry) & (time < release), -current, -1e-3)
    vectors = {"time": time, "v(clk)": clock, "v(pd)": power_down, "v(outp)": 0.6 + difference / 2,
               "v(outn)": 0.6 - difference / 2, "v(inp)": np.full_like(time, 0.75),
               "v(inn)": np.full_like(time, 0.45), "v(vcm)": np.full_like(time, 0.6), "i(vdd)": supply}
    shares = (0.1, 0.2, 0.3, 0.25, 0.15)
    for (name, vector), share in zip(benchpost.POWERDOWN_BLOCKS, shares):
        vectors[vector] = -supply * share
    return rawfile.RawPlot("powerdown", "Transient Analysis", "real", "time", vectors), shares


def test_powerdown_average_of_known_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert benchpost.average(time, time, 1.0, 3.0) == pytest.approx(2.0)
    assert benchpost.average(time, 2 * time, 0.5, 4.0) == pytest.approx(4.5)


def test_powerdown_average_outside_record_fails():
    with pytest.raises(ValueError):
        benchpost.average(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 1.5)


def test_powerdown_wakeup_counts_from_release():
    for right_after in (3, 7):
        plot, _ = power_down_plot(release_cycle=20, right_after=right_after)
        assert benchpost.wakeup_cycles(plot) == right_after


def test_powerdown_wakeup_dead_part_counts_past_record():
    plot, _ = power_down_plot(release_cycle=20, right_after=100)
    assert benchpost.wakeup_cycles(plot) > 16


def test_powerdown_current_and_shares():
    plot, shares = power_down_plot(release_cycle=30, right_after=3, current=1.5e-6)
    total, found = benchpost.power_down_currents(plot)
    assert total == pytest.approx(1.5e-6)
    assert list(found.values()) == pytest.approx([1.5e-6 * share for share in shares])


def test_powerdown_current_needs_two_microseconds_of_power_down():
    for release_cycle, cycles in ((12, 14), (20, 40)):
        plot, _ = power_down_plot(release_cycle=release_cycle, right_after=3, cycles=cycles)
        with pytest.raises(ValueError):
            benchpost.power_down_currents(plot)


def test_powerdown_without_pulse_fails():
    plot, _ = power_down_plot(release_cycle=20, right_after=3)
    plot.vectors["v(pd)"] = np.zeros_like(plot.vectors["time"])
    with pytest.raises(ValueError):
        benchpost.wakeup_cycles(plot)


def test_powerdown_missing_case_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        benchpost.powerdown()


# IF RECORD

RECORD_NAMES = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(clk)", "v(ph1e)", "v(xp)", "v(xn)"]


def if_record(path, third, drift=0.0, x_dip=0.0):
    """An IF record of held samples at 137/64 of the sample rate with a third harmonic of relative size third.

    The common mode ramps by drift over the measured holds, and XP dips to x_dip below VSS in one track.
    """
    cycles = benchpost.SFDR_LEAD_IN + spectrum.RECORD_LENGTH
    angle = 2 * np.pi * spectrum.IF_TONE_BIN / spectrum.RECORD_LENGTH * (np.arange(cycles) - benchpost.SFDR_LEAD_IN)
    difference = 0.4 * (np.sin(angle) + third * np.sin(3 * angle))
    common = drift * np.clip(np.arange(cycles) - benchpost.SFDR_LEAD_IN, 0, None) / (spectrum.RECORD_LENGTH - 1)
    time, positive, negative, clock = held_record(cycles, common, difference, 0.6)
    xp = np.full_like(time, 0.25)
    xp[(time > 30 * PERIOD) & (time < 30 * PERIOD + 10e-9)] = -x_dip
    offset_raw(path, RECORD_NAMES, [time, positive, negative, np.full_like(time, 0.6), np.full_like(time, 0.6),
                                    clock, clock, xp, np.full_like(time, 0.25)])


def test_if_record_reads_its_alias(tmp_path, monkeypatch, capsys):
    if_record(tmp_path / "sfdr_if.raw", 1e-3, drift=0.5e-3, x_dip=5e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benchpost.sfdr_if()
    figures = printed(capsys.readouterr().out)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["spur_bin"] == 27  # 3 x 137 = 411, which is 27 modulo 64
    assert figures["cm_drift_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["x_min_mv"] == pytest.approx(-5.0, rel=1e-6)


def test_if_record_smaller_spur_reads_higher(tmp_path, monkeypatch, capsys):
    if_record(tmp_path / "sfdr_if.raw", 0.5e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benchpost.sfdr_if()
    assert printed(capsys.readouterr().out)["sfdr_db"] == pytest.approx(66.02, abs=0.01)


def test_if_record_is_not_read_at_the_first_zone_bin(tmp_path):
    if_record(tmp_path / "sfdr_if.raw", 1e-3)
    with pytest.raises(ValueError):
        benchpost.sfdr_record(tmp_path, spectrum.TONE_BIN, "sfdr_if.raw")


def test_if_record_fails_without_its_own_record(tmp_path, monkeypatch):
    if_record(tmp_path / "sfdr.raw", 1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        benchpost.sfdr_if()


def test_if_record_fails_on_a_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "sfdr_if.raw").write_bytes(b"Title: cut short\nNo. Variables: 9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        benchpost.sfdr_if()


def test_if_deck_runs_the_record_at_137_of_64():
    text = (ROOT / "benches" / "sfdr_if.sp").read_text()
    assert re.search(rf"^\.param ffreq=\{{{spectrum.IF_TONE_BIN}/\(64\*tclk\)\}}$", text, re.MULTILINE)
    assert re.search(r"^write sfdr_if\.raw$", text, re.MULTILINE)
    assert spectrum.IF_ALIAS_BIN == 9
