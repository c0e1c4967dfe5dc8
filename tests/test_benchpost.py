import shutil
from pathlib import Path

import numpy as np
import pytest

from gelhold import benchpost, stress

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
