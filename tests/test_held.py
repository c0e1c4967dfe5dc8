import numpy as np
import pytest

from gelhold import held

PERIOD = 100e-9
FIRST_HOLD = 50e-9  # falling CLK edge
EARLY = 0.5e-9  # early phase falls this long before the hold starts
GUARD = 1e-9
CYCLES = 16
TIME_SEED = 7


def grid(end, points=6000):
    # Nonuniform steps, dense at every clock edge as a simulator would place them
    generator = np.random.default_rng(TIME_SEED)
    edges = np.concatenate([np.arange(0, end, PERIOD / 2) + offset for offset in (-0.05e-9, 0, 0.1e-9, 0.3e-9, 1e-9)])
    steps = np.sort(generator.uniform(0, end, points))
    return np.unique(np.concatenate([[0.0, end], steps, edges[edges < end]]))


def input_wave(time):
    return 0.4 * np.sin(2 * np.pi * 0.37e6 * time + 0.3)


def sha_output(time):
    # Tracks VCM (zero differential) while CLK is high, settles to the sampled input in hold.
    # The step back to zero at each rising edge is left sharp, so the grid holds a point just before it.
    output = np.zeros_like(time)
    for cycle in range(CYCLES + 1):
        start = FIRST_HOLD + cycle * PERIOD
        inside = (time >= start) & (time < start + PERIOD / 2)
        target = input_wave(start - EARLY)
        output[inside] = target * (1 - np.exp(-(time[inside] - start) / 3e-9))
    return output


def test_held_values_match_sampled_input():
    time = grid((CYCLES + 1) * PERIOD)
    output = sha_output(time)
    values = held.held_values(time, output, PERIOD, FIRST_HOLD, GUARD, count=CYCLES)
    inputs = held.sampled_inputs(time, input_wave(time), PERIOD, FIRST_HOLD - EARLY, count=CYCLES)
    expected = input_wave(FIRST_HOLD - EARLY + PERIOD * np.arange(CYCLES))
    np.testing.assert_allclose(values, expected, atol=1e-6)
    np.testing.assert_allclose(inputs, expected, atol=2e-5)
    assert np.max(np.abs(values - inputs)) < 2e-5
    halves = held.sampled_inputs(time, 0.6 + input_wave(time) / 2, PERIOD, FIRST_HOLD - EARLY,
                                 input_negative=0.6 - input_wave(time) / 2, count=CYCLES)
    np.testing.assert_allclose(halves, inputs, atol=1e-12)


def test_swapped_edge_is_detected():
    time = grid((CYCLES + 1) * PERIOD)
    output = sha_output(time)
    expected = input_wave(FIRST_HOLD - EARLY + PERIOD * np.arange(CYCLES))
    # The rising edge taken as hold start reads the equalised track phase
    wrong = held.held_values(time, output, PERIOD, FIRST_HOLD - PERIOD / 2, GUARD, count=CYCLES)
    assert np.max(np.abs(wrong - expected)) > 0.1


def test_ramp_on_two_single_ended_outputs():
    time = grid(10 * PERIOD)
    positive = 0.6 + 2e6 * time
    negative = 0.6 - 1e6 * time
    values = held.held_values(time, positive, PERIOD, FIRST_HOLD, GUARD, output_negative=negative)
    instants = FIRST_HOLD + PERIOD / 2 - GUARD + PERIOD * np.arange(values.size)
    assert values.size == 10
    np.testing.assert_allclose(values, 3e6 * instants, rtol=1e-12)
    swapped = held.held_values(time, negative, PERIOD, FIRST_HOLD, GUARD, output_negative=positive)
    np.testing.assert_allclose(swapped, -values)


def test_hold_length_and_guard_place_the_reading():
    time = np.linspace(0, 1e-6, 1001)
    ramp = 1e6 * time
    values = held.held_values(time, ramp, PERIOD, FIRST_HOLD, 2e-9, hold_length=40e-9, count=3)
    np.testing.assert_allclose(values, 1e6 * (88e-9 + PERIOD * np.arange(3)), rtol=1e-9)


def test_common_mode_drift_ignores_ripple():
    cycles = 64
    time = grid((cycles + 1) * PERIOD, points=20000)
    drift = -0.5e-3
    span = (cycles - 1) * PERIOD
    ripple = 2e-3 * np.sin(2 * np.pi * time * 29 / (64 * PERIOD) + 0.4)
    common = 0.6 + drift * time / span + ripple
    difference = 0.1 * np.sin(2 * np.pi * 1e6 * time)
    result = held.common_mode_drift(time, common + difference, common - difference, PERIOD, FIRST_HOLD, GUARD,
                                    count=cycles)
    assert result == pytest.approx(0.5e-3, abs=0.05e-3)
    flat = held.common_mode_drift(time, 0.6 + ripple, 0.6 + ripple, PERIOD, FIRST_HOLD, GUARD, count=cycles)
    assert flat < 0.05e-3


def test_too_short_record_raises():
    time = grid(5 * PERIOD)
    with pytest.raises(ValueError, match="too short"):
        held.held_values(time, np.zeros_like(time), PERIOD, FIRST_HOLD, GUARD, count=10)
    with pytest.raises(ValueError):
        held.held_values(time, np.zeros_like(time), PERIOD, 6 * PERIOD, GUARD)
    with pytest.raises(ValueError, match="at least 3"):
        held.common_mode_drift(time, time * 0, time * 0, PERIOD, FIRST_HOLD, GUARD, count=2)


@pytest.mark.parametrize("change", ["nan", "length", "order", "guard", "period", "text"])
def test_garbled_input_raises(change):
    time = grid(5 * PERIOD)
    output = np.zeros_like(time)
    period, guard = PERIOD, GUARD
    if change == "nan":
        output[10] = np.nan
    elif change == "length":
        output = output[:-1]
    elif change == "order":
        time = time[::-1].copy()
    elif change == "guard":
        guard = PERIOD
    elif change == "period":
        period = -PERIOD
    elif change == "text":
        output = ["0.6"] * time.size
    with pytest.raises(ValueError):
        held.held_values(time, output, period, FIRST_HOLD, guard)
