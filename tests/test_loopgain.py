import math

import numpy as np
import pytest
from scipy.optimize import brentq

from gelhold import loopgain

FREQUENCY = np.logspace(2, 11, 901)

# Inverting transconductor (gm from node in to node out) loaded by Ro || Co, fed back
# through Rf || Cf to node in, which has Rin || Cin to ground. The probe sits between
# out (x) and the feedback network (y), with finite impedance on both sides.
CIRCUIT = dict(gm=1e-3, ro=50e3, co=1e-12, rf=10e3, cf=0.1e-12, rin=20e3, cin=0.3e-12)


def admittances(frequency, circuit):
    s = 2j * math.pi * frequency
    return (1 / circuit["ro"] + s * circuit["co"], 1 / circuit["rf"] + s * circuit["cf"],
            1 / circuit["rin"] + s * circuit["cin"])


def probe_runs(frequency, circuit, injected_current=1.0):
    # Modified nodal analysis, unknowns v(x), v(y), v(in) and the probe current from x to y
    vx, vy, iy = [], [], []
    for point in frequency:
        output, feedback, ground = admittances(point, circuit)
        solutions = []
        for voltage, current in ((1.0, 0.0), (0.0, injected_current)):
            matrix = np.array([
                [output, 0, circuit["gm"], 1],
                [0, feedback, -feedback, -1],
                [0, -feedback, feedback + ground, 0],
                [-1, 1, 0, 0],
            ], dtype=complex)
            solutions.append(np.linalg.solve(matrix, np.array([current, 0, 0, voltage], dtype=complex)))
        vx.append(solutions[0][0])
        vy.append(solutions[0][1])
        iy.append(solutions[1][3])
    return np.array(vx), np.array(vy), np.array(iy)


def return_ratio(frequency, circuit):
    # gm replaced by a unit test current out of node out, x and y joined into one node
    ratios = []
    for point in frequency:
        output, feedback, ground = admittances(point, circuit)
        matrix = np.array([[output + feedback, -feedback], [-feedback, feedback + ground]], dtype=complex)
        voltages = np.linalg.solve(matrix, np.array([-1.0, 0.0], dtype=complex))
        ratios.append(-circuit["gm"] * voltages[1])
    return np.array(ratios)


def test_tian_matches_return_ratio_of_bilateral_loop():
    vx, vy, iy = probe_runs(FREQUENCY, CIRCUIT)
    expected = return_ratio(FREQUENCY, CIRCUIT)
    measured = loopgain.tian_loop_gain(vx, vy, iy)
    np.testing.assert_allclose(measured, expected, rtol=1e-9)
    # DC: gm H / (Yo + Yf) = 1e-3 * (2/3) / (2e-5 + 3.333e-5) = 12.5
    assert measured[0].real == pytest.approx(12.5, rel=1e-4)
    # voltage injection alone reads the loaded point wrongly
    assert abs(-vx[0] / vy[0] - expected[0]) > 1.0


def test_tian_scales_with_injected_current():
    vx, vy, iy = probe_runs(FREQUENCY[:50], CIRCUIT, injected_current=1e-3)
    np.testing.assert_allclose(loopgain.tian_loop_gain(vx, vy, iy, injected_current=1e-3),
                               return_ratio(FREQUENCY[:50], CIRCUIT), rtol=1e-9)


def test_probe_current_sign_matters():
    vx, vy, iy = probe_runs(FREQUENCY[:50], CIRCUIT)
    wrong = loopgain.tian_loop_gain(vx, vy, -iy)
    assert np.max(np.abs(wrong - return_ratio(FREQUENCY[:50], CIRCUIT))) > 1.0


def test_tian_loop_phase_margin_against_return_ratio():
    vx, vy, iy = probe_runs(FREQUENCY, CIRCUIT)
    crossing, margin = loopgain.unity_gain_crossing(FREQUENCY, loopgain.tian_loop_gain(vx, vy, iy))
    reference_crossing, reference_margin = loopgain.unity_gain_crossing(FREQUENCY, return_ratio(FREQUENCY, CIRCUIT))
    assert crossing == pytest.approx(reference_crossing, rel=1e-6)
    assert margin == pytest.approx(reference_margin, abs=1e-6)


def test_one_pole_loop():
    gain, pole = 1000.0, 1e5
    loop = gain / (1 + 1j * FREQUENCY / pole)
    crossing, margin = loopgain.unity_gain_crossing(FREQUENCY, loop)
    assert crossing == pytest.approx(pole * math.sqrt(gain**2 - 1), rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.5)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain**2 - 1))), abs=0.02)


def test_two_pole_loop_at_45_degrees():
    # With a large gain the crossing lands on the second pole when it sits at gain * p1 / sqrt(2)
    gain, first = 1e4, 1e3
    second = gain * first / math.sqrt(2)

    def loop_at(frequency):
        return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))

    exact_crossing = brentq(lambda frequency: abs(loop_at(frequency)) - 1, 1e5, 1e9)
    exact_margin = 180 - math.degrees(math.atan(exact_crossing / first) + math.atan(exact_crossing / second))
    crossing, margin = loopgain.unity_gain_crossing(FREQUENCY, loop_at(FREQUENCY))
    assert margin == pytest.approx(45.0, abs=0.5)
    assert margin == pytest.approx(exact_margin, abs=0.1)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)
    # a third pole at the old crossing moves the crossing down and leaves about 10 degrees
    def three_poles(frequency):
        return loop_at(frequency) / (1 + 1j * frequency / exact_crossing)

    lower_crossing = brentq(lambda frequency: abs(three_poles(frequency)) - 1, 1e5, 1e9)
    lower_margin = 180 + math.degrees(np.unwrap(np.angle(three_poles(np.array([1e2, lower_crossing]))))[1])
    assert loopgain.phase_margin(FREQUENCY, three_poles(FREQUENCY)) == pytest.approx(lower_margin, abs=0.1)
    assert lower_margin < 15.0


def test_no_crossing_raises():
    with pytest.raises(ValueError, match="stays above 1"):
        loopgain.unity_gain_crossing(FREQUENCY, 1e6 / (1 + 1j * FREQUENCY / 1e6))
    with pytest.raises(ValueError, match="below 1"):
        loopgain.unity_gain_crossing(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))


def test_positive_feedback_sign_raises():
    with pytest.raises(ValueError, match="negative-feedback"):
        loopgain.unity_gain_crossing(FREQUENCY, -1000 / (1 + 1j * FREQUENCY / 1e5))


@pytest.mark.parametrize("change", ["length", "nan", "order", "negative", "text", "zero"])
def test_garbled_input_raises(change):
    frequency = FREQUENCY.copy()
    loop = 1000 / (1 + 1j * frequency / 1e5)
    if change == "length":
        loop = loop[:-1]
    elif change == "nan":
        loop[4] = np.nan
    elif change == "order":
        frequency = frequency[::-1].copy()
    elif change == "negative":
        frequency = frequency - 1e3
    elif change == "text":
        loop = ["1000"] * frequency.size
    elif change == "zero":
        loop[10] = 0
    with pytest.raises(ValueError):
        loopgain.unity_gain_crossing(frequency, loop)


def test_garbled_runs_raise():
    vx, vy, iy = probe_runs(FREQUENCY[:5], CIRCUIT)
    with pytest.raises(ValueError):
        loopgain.tian_loop_gain(vx, vy[:-1], iy)
    with pytest.raises(ValueError):
        loopgain.tian_loop_gain(vx, vy, iy, injected_current=0)
    with pytest.raises(ValueError):
        loopgain.tian_loop_gain(vx, None, iy)
