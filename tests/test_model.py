import math
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy import integrate, optimize

from gelhold import model, spectrum

LONG_TONE_BIN = 1857  # 4096 points, nearest coherent bin to 29/64
CS = 2.7e-12
BETA = 0.885


@pytest.fixture(scope="session")
def binary():
    return model.build()


NEW_NAMES = ("tau_fast_s", "tau_slow_s", "slow_share", "start_x_gain", "start_level_gain",
             "track_slope_term_s2_per_v2", "frozen")


def parameters(**changes):
    """Near-ideal switch, huge flat gain, fast settling from a zero start, no track term, noise off."""
    values = dict(sample_rate_hz=10e6, record_length=64, tone_bin=29, amplitude_v=0.4, common_mode_v=0.6,
                  track_time_s=48e-9, track_steps=256, cs_f=CS, source_ohm=0.0, reset_ohm=0.0,
                  reset_cubic_v_per_a3=0.0, ron_level_v=[0.6], ron_ohm=[1e-3], beta=BETA,
                  gain_level_v=[0.0], gain=[1e12], slew_v_per_s=1e15, tau_fast_s=1e-15, tau_slow_s=1e-15,
                  slow_share=0.0, start_x_gain=0.0, start_level_gain=0.0, track_slope_term_s2_per_v2=0.0,
                  hold_time_s=46e-9, sampled_noise_vrms=64e-6, hold_noise_vrms=122e-6, noise=0, frozen=0, seed=1)
    values.update(changes)
    return values


def omega(values):
    return 2 * np.pi * values["tone_bin"] * values["sample_rate_hz"] / values["record_length"]


def phase(values):
    index = np.arange(values["record_length"])
    return 2 * np.pi * ((values["tone_bin"] * index) % values["record_length"]) / values["record_length"]


def differential_input(values):
    return values["amplitude_v"] * np.sin(phase(values))


def harmonics(record, values):
    """Least-squares sine and cosine amplitudes of the fundamental and the third harmonic."""
    theta = phase(values)
    basis = np.column_stack([np.sin(theta), np.cos(theta), np.sin(3 * theta), np.cos(3 * theta),
                             np.ones_like(theta)])
    coefficients, *_ = np.linalg.lstsq(basis, record, rcond=None)
    return dict(zip(("sin1", "cos1", "sin3", "cos3", "dc"), coefficients))


def hold_error(step, slew, fast, slow, share, hold):
    def linear(size, elapsed):
        return size * ((1 - share) * math.exp(-elapsed / fast) + share * math.exp(-elapsed / slow))

    linear_range = slew * fast
    if abs(step) <= linear_range:
        return linear(step, hold)
    slewing = (abs(step) - linear_range) / slew
    if slewing >= hold:
        return math.copysign(abs(step) - slew * hold, step)
    return linear(math.copysign(linear_range, step), hold - slewing)


def track_start_slope(values):
    if values["frozen"]:
        return np.zeros(values["record_length"])
    return values["amplitude_v"] * omega(values) * np.cos(phase(values) - omega(values) * values["track_time_s"])


def expected_held(values, sampled, start):
    """Python copy of the hold for a flat gain table with noise off."""
    target = sampled / (1 + 1 / (values["gain"][0] * values["beta"]))
    errors = np.array([hold_error(level - begin, values["slew_v_per_s"], values["tau_fast_s"], values["tau_slow_s"],
                                  values["slow_share"], values["hold_time_s"]) for level, begin in zip(target, start)])
    return target - errors + values["track_slope_term_s2_per_v2"] * target * track_start_slope(values) ** 2


# IDEAL BLOCKS
def test_ideal_model_returns_its_input(binary):
    values = parameters()
    held, sampled = model.run(values, binary, include_sampled=True)
    expected = differential_input(values)
    assert np.max(np.abs(sampled - expected)) < 1e-6
    assert np.max(np.abs(held - expected)) < 1e-6


def test_ideal_model_snr_is_its_noise(binary):
    values = parameters(record_length=4096, tone_bin=LONG_TONE_BIN, noise=1)
    held = model.run(values, binary)
    noise = math.hypot(values["sampled_noise_vrms"], values["hold_noise_vrms"])
    expected = 20 * math.log10(values["amplitude_v"] / math.sqrt(2) / noise)
    result = model.figures(held, values)
    assert result.snr_db == pytest.approx(expected, abs=0.3)
    assert result.tone_bin == LONG_TONE_BIN and result.length == 4096


def test_noise_terms_both_count(binary):
    # sampled noise alone must read 20 log10(0.2828 / 64 uV), not the sum of both terms
    values = parameters(record_length=4096, tone_bin=LONG_TONE_BIN, noise=1, hold_noise_vrms=0.0)
    result = model.figures(model.run(values, binary), values)
    assert result.snr_db == pytest.approx(20 * math.log10(0.4 / math.sqrt(2) / 64e-6), abs=0.3)


# HOLD
@pytest.mark.parametrize("slew_divider", [1, 2, 8])
def test_slewing_follows_the_closed_form(binary, slew_divider):
    # Only the two peak samples slew at the full rate (v_lin = 0.399 V), and they just slew.
    # Half the rate makes every sample above 0.1995 V slew, and an eighth slews the peaks
    # for the whole hold.
    tau, hold = 4e-9, 20e-9
    slew = 0.399 / tau / slew_divider
    values = parameters(slew_v_per_s=slew, tau_fast_s=tau, tau_slow_s=3 * tau, hold_time_s=hold)
    held, sampled = model.run(values, binary, include_sampled=True)
    expected = np.array([delta - hold_error(delta, slew, tau, 3 * tau, 0.0, hold) for delta in sampled])
    assert np.max(np.abs(held - expected)) < 1e-10
    slewing = np.abs(sampled) > slew * tau
    assert np.count_nonzero(slewing) == {1: 2, 2: 42, 8: 58}[slew_divider]


def test_halving_the_slew_rate_moves_the_peak_error(binary):
    tau, hold, slew = 4e-9, 20e-9, 0.399 / 4e-9
    errors = []
    for rate in (slew, slew / 2):
        values = parameters(slew_v_per_s=rate, tau_fast_s=tau, tau_slow_s=3 * tau, hold_time_s=hold)
        held, sampled = model.run(values, binary, include_sampled=True)
        peak = int(np.argmax(sampled))
        errors.append(sampled[peak] - held[peak])
    # peak of 0.4 V: 0.399 exp(-(20 ns - 10.03 ps) / 4 ns), then 0.1995 exp(-(20 ns - 4.0201 ns) / 4 ns)
    first_slewing = (0.4 - 0.399) / slew
    second_slewing = (0.4 - 0.1995) / (slew / 2)
    assert errors[0] == pytest.approx(0.399 * math.exp(-(hold - first_slewing) / tau), rel=1e-6)
    assert errors[1] == pytest.approx(0.1995 * math.exp(-(hold - second_slewing) / tau), rel=1e-6)
    assert errors[1] / errors[0] == pytest.approx(1.3626, abs=1e-3)


# The peak sample is 0.4 V. Each case has tau_slow_s 8 ns, slow_share 0.25 and a 20 ns hold.
# linear: v_lin = 2 V, E = 0.4 (0.75 exp(-10) + 0.25 exp(-2.5)) = 8.2221 mV
# slews first: v_lin = 0.2 V for 2 ns, E = 0.2 (0.75 exp(-9) + 0.25 exp(-2.25)) = 5.2885 mV
# slews the whole hold: v_lin = 20 mV, 38 ns of slewing, so the output ends at SR T = 0.2 V
HOLD_CASES = {
    "linear": (1e9, 0.39177788, 0),
    "slews first": (1e8, 0.39471153, 42),
    "slews the whole hold": (1e7, 0.2, 62),
}


@pytest.mark.parametrize("case", sorted(HOLD_CASES))
def test_hold_error_regimes_follow_the_hand_worked_peak(binary, case):
    slew, peak_held, slewing_count = HOLD_CASES[case]
    values = parameters(slew_v_per_s=slew, tau_fast_s=2e-9, tau_slow_s=8e-9, slow_share=0.25, hold_time_s=20e-9)
    held, sampled, start = model.run(values, binary, include_sampled=True, include_start=True)
    peak = int(np.argmax(sampled))
    assert sampled[peak] == pytest.approx(0.4, abs=1e-9)
    assert held[peak] == pytest.approx(peak_held, abs=1e-8)
    assert np.count_nonzero(np.abs(sampled) > slew * 2e-9) == slewing_count
    assert np.max(np.abs(held - expected_held(values, sampled, start))) < 1e-12


def test_slew_for_the_whole_hold_ends_at_slew_times_hold(binary):
    values = parameters(slew_v_per_s=1e7, tau_fast_s=2e-9, tau_slow_s=8e-9, slow_share=0.25, hold_time_s=20e-9)
    held, sampled = model.run(values, binary, include_sampled=True)
    whole = np.abs(sampled) - 0.02 >= 0.2
    assert np.count_nonzero(whole) == 42
    np.testing.assert_allclose(held[whole], 0.2 * np.sign(sampled[whole]), rtol=0, atol=1e-15)


@pytest.mark.parametrize("share", [-0.3, 0.25, 1.4])
def test_slow_share_outside_the_unit_range_follows_the_equation(binary, share):
    # a fitted split below 0 or above 1 describes a tail that undershoots
    values = parameters(slew_v_per_s=1e8, tau_fast_s=2e-9, tau_slow_s=8e-9, slow_share=share, hold_time_s=20e-9)
    held, sampled, start = model.run(values, binary, include_sampled=True, include_start=True)
    assert np.max(np.abs(held - expected_held(values, sampled, start))) < 1e-12
    peak = int(np.argmax(sampled))
    tail = 0.2 * ((1 - share) * math.exp(-9) + share * math.exp(-2.25))
    assert sampled[peak] - held[peak] == pytest.approx(tail, rel=1e-6)


def realistic_hold(**changes):
    """A track through 385 ohm and a hold that leaves percent-level errors, so every term shows."""
    values = parameters(source_ohm=50.0, reset_ohm=300.0, ron_ohm=[35.0], gain=[3000.0], slew_v_per_s=200e6,
                        tau_fast_s=4e-9, tau_slow_s=8e-9, slow_share=0.25, hold_time_s=20e-9)
    values.update(changes)
    return values


@pytest.mark.parametrize("name, value", [("slow_share", 0.25), ("start_x_gain", 1.5), ("start_level_gain", 0.05),
                                         ("track_slope_term_s2_per_v2", 1e-18)])
def test_wrong_sign_or_factor_two_changes_the_record(binary, name, value):
    records = {}
    for factor in (1.0, -1.0, 2.0):
        values = realistic_hold(**{name: factor * value})
        held, sampled, start = model.run(values, binary, include_sampled=True, include_start=True)
        assert np.max(np.abs(held - expected_held(values, sampled, start))) < 1e-12
        records[factor] = held
    assert np.max(np.abs(records[-1.0] - records[1.0])) > 1e-5
    assert np.max(np.abs(records[2.0] - records[1.0])) > 5e-6


# START STATE
def test_start_state_follows_the_x_difference(binary):
    # Each side's capacitor current is Cs times the slope of its tracked voltage, which lags the input
    # by atan(w tau), read over the last sub-step h. X's difference is 2 R0 i.
    values = realistic_hold(start_x_gain=1.0)
    _, start = model.run(values, binary, include_start=True)
    w = omega(values)
    tau = (50.0 + 35.0 + 300.0) * CS
    sub_step = values["track_time_s"] / values["track_steps"]
    size = 300.0 * CS * 0.4 * math.sin(w * sub_step / 2) / (sub_step / 2) / math.hypot(1, w * tau)
    lag = math.atan(w * tau) + w * sub_step / 2
    assert size == pytest.approx(9.2205e-3, rel=1e-4)
    fit = harmonics(start, values)
    assert fit["cos1"] == pytest.approx(size * math.cos(lag), rel=1e-4)
    assert fit["sin1"] == pytest.approx(size * math.sin(lag), rel=1e-3)
    assert abs(fit["dc"]) < 1e-12


def test_start_state_adds_both_gains(binary):
    _, x_only = model.run(realistic_hold(start_x_gain=1.0), binary, include_start=True)
    _, sampled, level_only = model.run(realistic_hold(start_level_gain=0.05), binary, include_sampled=True,
                                       include_start=True)
    _, both = model.run(realistic_hold(start_x_gain=-2.0, start_level_gain=0.05), binary, include_start=True)
    np.testing.assert_allclose(level_only, 0.05 * sampled, rtol=0, atol=1e-15)
    np.testing.assert_allclose(both, -2.0 * x_only + 0.05 * sampled, rtol=0, atol=1e-15)


def test_no_start_gain_starts_the_hold_from_zero(binary):
    _, start = model.run(realistic_hold(), binary, include_start=True)
    assert np.array_equal(start, np.zeros(64))


# TRACK TERM
def test_track_term_gives_the_predicted_third_harmonic(binary):
    # vt S^2 with vt = a sin x and S = a w cos(x - psi), psi = w track_time_s, holds
    # (a^3 w^2 / 4) sin(3x - 2 psi) on the third harmonic
    coefficient = 1e-18
    values = parameters(track_slope_term_s2_per_v2=coefficient)
    difference = model.run(values, binary) - model.run(parameters(), binary)
    w = omega(values)
    size = coefficient * 0.4**3 * w**2 / 4
    twice_psi = 2 * w * values["track_time_s"]
    assert size == pytest.approx(1.2969e-5, rel=1e-3)
    fit = harmonics(difference, values)
    assert fit["sin3"] == pytest.approx(size * math.cos(twice_psi), rel=1e-4)
    assert fit["cos3"] == pytest.approx(-size * math.sin(twice_psi), rel=1e-4)


def test_halving_the_gain_doubles_the_static_error(binary):
    errors = {}
    for gain in (3000.0, 1500.0):
        values = parameters(gain=[gain])
        held, sampled = model.run(values, binary, include_sampled=True)
        np.testing.assert_allclose(held, sampled / (1 + 1 / (gain * BETA)), rtol=0, atol=1e-12)
        errors[gain] = sampled - held
    peak = int(np.argmax(np.abs(errors[3000.0])))
    first_order = 0.4 / (3000.0 * BETA)
    assert abs(errors[3000.0][peak]) == pytest.approx(first_order, rel=1e-3)
    assert errors[1500.0][peak] / errors[3000.0][peak] == pytest.approx(2.0, rel=1e-3)


def falling_gain_table(points=81):
    # A = A0 / (1 + c v^2): 3000 at 0 and 1200 at +-0.4 V
    levels = np.linspace(-0.4, 0.4, points)
    return levels, 3000.0 / (1 + 9.375 * levels**2)


def test_falling_gain_gives_a_compressive_third_harmonic(binary):
    # G(v) = (v + c v^3 / 3) / A0, so vt = vs - G(vs) / beta holds -c/(3 A0 beta) vs^3, and
    # a^3 sin^3 = a^3 (3 sin - sin 3x) / 4 puts +c a^3 / (12 A0 beta) on sin 3x
    levels, gains = falling_gain_table()
    values = parameters(gain_level_v=list(levels), gain=list(gains))
    held = model.run(values, binary)
    expected = 9.375 * 0.4**3 / (12 * 3000.0 * BETA)
    fit = harmonics(held, values)
    assert expected == pytest.approx(1.883e-5, rel=1e-3)
    assert fit["sin3"] == pytest.approx(expected, rel=0.01)
    assert abs(fit["cos3"]) < 0.01 * expected


def test_static_target_matches_an_independent_solution(binary):
    levels, gains = falling_gain_table(9)
    values = parameters(gain_level_v=list(levels), gain=list(gains))
    held, sampled = model.run(values, binary, include_sampled=True)

    def residual(v, vs):
        low, high = sorted((0.0, v))
        kinks = [level for level in levels if low < level < high]
        integral, _ = integrate.quad(lambda u: 1 / np.interp(u, levels, gains), low, high, points=kinks or None,
                                     epsabs=1e-16, epsrel=1e-13, limit=200)
        return v + math.copysign(integral, v) / BETA - vs

    for index in (3, 16, 40, 48):
        vs = sampled[index]
        target = optimize.brentq(residual, vs - 1e-3, vs + 1e-3, args=(vs,), xtol=1e-15)
        assert held[index] == pytest.approx(target, abs=1e-10)


# TRACK
def level_dependent_ron(levels, curvature=250.0, tilt=0.0):
    return 40.0 + curvature * (levels - 0.6) ** 2 + tilt * (levels - 0.6)


def test_ron_third_harmonic_grows_with_cs(binary):
    # Per side v = x - Ron(x) Cs dx/dt. With Ron = R0 + R2 (x - vcm)^2 the difference holds
    # -(2/3) Cs R2 d(u^3)/dt for u = a sin(wt), which is +Cs R2 w a^3 / 2 on cos 3wt.
    levels = np.linspace(0.34, 0.91, 58)
    omega = 2 * np.pi * 29 / 64 * 10e6
    fits = {}
    for cs in (CS, 2 * CS):
        values = parameters(cs_f=cs, ron_level_v=list(levels), ron_ohm=list(level_dependent_ron(levels)))
        fit = harmonics(model.run(values, binary), values)
        expected = 0.5 * cs * 250.0 * omega * 0.2**3
        assert fit["cos3"] == pytest.approx(expected, rel=0.01)
        assert abs(fit["sin3"]) < 0.05 * expected
        fits[cs] = fit["cos3"]
    assert fits[2 * CS] / fits[CS] == pytest.approx(2.0, rel=0.01)


def test_ron_tilt_cancels_between_the_sides(binary):
    levels = np.linspace(0.34, 0.91, 58)
    curved = parameters(ron_level_v=list(levels), ron_ohm=list(level_dependent_ron(levels)))
    tilted = parameters(ron_level_v=list(levels), ron_ohm=list(level_dependent_ron(levels, tilt=20.0)))
    third = [harmonics(model.run(values, binary), values)["cos3"] for values in (curved, tilted)]
    assert third[1] == pytest.approx(third[0], rel=0.02)


# X RESET SWITCH
def tone_current(values):
    """Peak current of each side's sampling capacitor for the record's tone."""
    frequency = values["tone_bin"] * values["sample_rate_hz"] / values["record_length"]
    return values["cs_f"] * 2 * np.pi * frequency * values["amplitude_v"] / 2


def test_linear_track_path_delays_the_record_and_adds_no_harmonic(binary):
    values = parameters(source_ohm=50.0, reset_ohm=300.0)
    fit = harmonics(model.run(values, binary), values)
    frequency = values["tone_bin"] * values["sample_rate_hz"] / values["record_length"]
    # X keeps the charge of its own capacitance too, so the reset drop counts 1/beta times
    delay = (50.0 + 300.0 / BETA) * CS
    assert math.atan2(-fit["cos1"], fit["sin1"]) == pytest.approx(2 * np.pi * frequency * delay, rel=0.01)
    assert abs(fit["sin3"]) < 1e-9 and abs(fit["cos3"]) < 1e-9


@pytest.mark.parametrize("cubic", [1e9, 2e9, -1e9])
def test_reset_cubic_term_gives_the_predicted_third_harmonic(binary, cubic):
    values = parameters(reset_cubic_v_per_a3=cubic)
    fit = harmonics(model.run(values, binary), values)
    # each side samples vin - r3 i^3 / beta, and i^3 = I^3 (3 cos + cos 3) / 4 with opposite signs
    expected = -cubic * tone_current(values) ** 3 / (2 * BETA)
    assert fit["cos3"] == pytest.approx(expected, rel=0.02)
    assert abs(fit["sin3"]) < 0.05 * abs(expected)


def constant_input_parameters(track_time):
    # at 1 S/s the input moves by 27 nV in a 48 ns track, so each track sees a constant level
    levels = np.linspace(0.34, 0.91, 20)
    return parameters(sample_rate_hz=1.0, track_time_s=track_time, ron_level_v=list(levels),
                      ron_ohm=list(35.0 + 17.0 * (levels - 0.34) / 0.57 + 30.0 * (levels - 0.6) ** 2))


def test_tracking_a_constant_input_follows_the_closed_form(binary):
    values = constant_input_parameters(0.5e-9)
    held, sampled = model.run(values, binary, include_sampled=True)
    half = 0.5 * differential_input(values)
    start = np.concatenate([[0.0], held[:-1]])
    expected = []
    for side in (1.0, -1.0):
        level = values["common_mode_v"] + side * half
        tau = np.interp(level, values["ron_level_v"], values["ron_ohm"]) * values["cs_f"]
        begin = values["common_mode_v"] + side * 0.5 * start
        expected.append(level + (begin - level) * np.exp(-values["track_time_s"] / tau))
    np.testing.assert_allclose(sampled, expected[0] - expected[1], rtol=0, atol=1e-9)


def test_tracking_a_constant_input_converges_to_it(binary):
    worst = []
    for track_time in (0.25e-9, 0.5e-9, 1e-9, 2e-9, 48e-9):
        values = constant_input_parameters(track_time)
        _, sampled = model.run(values, binary, include_sampled=True)
        worst.append(np.max(np.abs(sampled - differential_input(values))))
    assert all(later < earlier for earlier, later in zip(worst, worst[1:]))
    assert worst[0] > 1e-3
    assert worst[-1] < 1e-9


# FROZEN INPUT
def frozen_parameters(**changes):
    levels = np.linspace(0.34, 0.91, 20)
    values = parameters(frozen=1, source_ohm=50.0, reset_ohm=300.0, reset_cubic_v_per_a3=1e9,
                        ron_level_v=list(levels), ron_ohm=list(level_dependent_ron(levels)), start_x_gain=1.0,
                        track_slope_term_s2_per_v2=1e-18)
    values.update(changes)
    return values


def test_frozen_input_samples_the_input_at_each_instant(binary):
    values = frozen_parameters()
    held, sampled, start = model.run(values, binary, include_sampled=True, include_start=True)
    np.testing.assert_allclose(sampled, differential_input(values), rtol=0, atol=1e-12)
    # the settled track draws no current, so X holds no difference
    assert np.max(np.abs(start)) < 1e-12
    _, moving = model.run(frozen_parameters(frozen=0), binary, include_sampled=True)
    assert np.max(np.abs(moving - differential_input(values))) > 1e-3


def test_frozen_input_has_no_track_term(binary):
    held = model.run(frozen_parameters(), binary)
    assert np.array_equal(held, model.run(frozen_parameters(track_slope_term_s2_per_v2=0.0), binary))
    moving = [model.run(frozen_parameters(frozen=0, track_slope_term_s2_per_v2=term), binary)
              for term in (1e-18, 0.0)]
    assert np.max(np.abs(moving[0] - moving[1])) > 1e-5


# NOISE DRAWS
def test_same_seed_repeats_and_another_differs(binary):
    first = model.run(parameters(noise=1, seed=7), binary)
    again = model.run(parameters(noise=1, seed=7), binary)
    other = model.run(parameters(noise=1, seed=8), binary)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, rtol=0, atol=1e-6)
    assert np.std(first - other) == pytest.approx(math.sqrt(2) * math.hypot(64e-6, 122e-6), rel=0.3)


def test_noise_off_ignores_the_seed(binary):
    assert np.array_equal(model.run(parameters(seed=7), binary), model.run(parameters(seed=8), binary))


# PARAMETER FILES
def test_parameter_file_round_trip(tmp_path):
    values = parameters(cs_f=2.7123456789012345e-12, ron_level_v=[0.34, 0.6, 0.91], ron_ohm=[35.0, 41.5, 52.0])
    path = model.write_parameters(values, tmp_path / "round.params")
    back = model.read_parameters(path)
    assert back == model.check_parameters(values)
    assert back["cs_f"] == 2.7123456789012345e-12
    assert isinstance(back["record_length"], int)


def test_typical_parameter_file_reads():
    values = model.read_parameters(model.ROOT / "model" / "typical.params")
    assert values["beta"] == 0.885 and len(values["gain"]) == len(values["gain_level_v"])


def good_text():
    return model.parameter_text(parameters())


BAD_FILES = {
    "garbled number": (lambda text: text.replace("cs_f 2.7e-12", "cs_f 2.7e-12x"), "not a number"),
    "missing name": (lambda text: text.replace("beta 0.885\n", ""), "beta"),
    "short table": (lambda text: text.replace("ron_level_v 0.6", "ron_level_v 0.5 0.6"), "has 2 points"),
    "unknown name": (lambda text: text + "gian 3000\n", "unknown parameter"),
    "name twice": (lambda text: text + "beta 0.9\n", "given twice"),
    "two numbers for a scalar": (lambda text: text.replace("beta 0.885", "beta 0.885 0.9"), "takes one number"),
    "negative capacitance": (lambda text: text.replace("cs_f 2.7e-12", "cs_f -2.7e-12"), "cs_f must be positive"),
    "zero slew": (lambda text: text.replace("slew_v_per_s 1000000000000000.0", "slew_v_per_s 0"),
                  "slew_v_per_s must be positive"),
    "unsorted levels": (lambda text: text.replace("gain_level_v 0.0\ngain 1000000000000.0",
                                                  "gain_level_v 0.1 0.0\ngain 3000 3000"), "must rise strictly"),
    "fractional length": (lambda text: text.replace("record_length 64", "record_length 64.5"), "whole number"),
    "frozen two": (lambda text: text.replace("frozen 0", "frozen 2"), "frozen must be"),
    "zero slow time constant": (lambda text: text.replace("tau_slow_s 1e-15", "tau_slow_s 0"),
                                "tau_slow_s must be positive"),
    "negative fast time constant": (lambda text: text.replace("tau_fast_s 1e-15", "tau_fast_s -1e-15"),
                                    "tau_fast_s must be positive"),
    "single time constant": (lambda text: text.replace("tau_fast_s 1e-15", "tau_s 1e-15"),
                             "unknown parameter 'tau_s'"),
}
for new_name in NEW_NAMES:
    BAD_FILES[f"missing {new_name}"] = (lambda text, name=new_name: re.sub(rf"^{name} .*\n", "", text, flags=re.M),
                                        f"parameter {new_name}")


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_python_refuses_a_bad_file(tmp_path, case):
    change, message = BAD_FILES[case]
    text = change(good_text())
    assert text != good_text()
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        model.read_parameters(path)


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_binary_refuses_a_bad_file(binary, tmp_path, case):
    change, message = BAD_FILES[case]
    path = tmp_path / "bad.params"
    path.write_text(change(good_text()))
    result = subprocess.run([str(binary), f"+params={path}", f"+out={tmp_path / 'held.txt'}"], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "held.txt").exists()


def test_missing_file_fails_in_python_and_in_the_binary(binary, tmp_path):
    with pytest.raises(ValueError, match="cannot read parameter file"):
        model.read_parameters(tmp_path / "absent.params")
    result = subprocess.run([str(binary), f"+params={tmp_path / 'absent.params'}", f"+out={tmp_path / 'held.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


def test_good_file_runs_in_the_binary(binary, tmp_path):
    path = tmp_path / "good.params"
    path.write_text("# a comment line\n\n" + good_text().replace("beta 0.885", "beta 0.885  # after a value"))
    result = subprocess.run([str(binary), f"+params={path}", f"+out={tmp_path / 'held.txt'}"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len((tmp_path / "held.txt").read_text().split()) == 64


@pytest.mark.parametrize("change, message", [
    (dict(beta=None), "must be a number"),
    (dict(cs_f=-1e-12), "cs_f must be positive"),
    (dict(slew_v_per_s=0.0), "slew_v_per_s must be positive"),
    (dict(ron_ohm=[40.0, 41.0]), "has 1 points and ron_ohm 2"),
    (dict(gain_level_v=[0.1, 0.0], gain=[3000.0, 3000.0]), "must rise strictly"),
    (dict(gain=[-3000.0]), "gain must be positive"),
    (dict(tone_bin=32), "below half the record length"),
    (dict(noise=2), "noise must be a whole number from 0 to 1"),
    (dict(frozen=2), "frozen must be a whole number from 0 to 1"),
    (dict(frozen=0.5), "frozen must be a whole number, got 0.5"),
    (dict(tau_fast_s=0.0), "tau_fast_s must be positive"),
    (dict(tau_slow_s=0.0), "tau_slow_s must be positive"),
    (dict(slow_share="0.2x"), "not a number"),
    (dict(track_slope_term_s2_per_v2=float("inf")), "must be finite"),
    (dict(track_time_s=80e-9), "fit in one sample period"),
    (dict(cs_f="2.7e-12x"), "not a number"),
    (dict(cs_f=float("nan")), "must be finite"),
    (dict(gain=[True]), "must be a number"),
])
def test_python_check_refuses(change, message):
    with pytest.raises(ValueError, match=message):
        model.check_parameters(parameters(**change))


def test_python_check_refuses_missing_and_unknown_names():
    values = parameters()
    del values["beta"]
    with pytest.raises(ValueError, match="beta missing"):
        model.check_parameters(values)
    with pytest.raises(ValueError, match="unknown parameter gian"):
        model.check_parameters(parameters(gian=3000.0))
    for name in NEW_NAMES:
        values = parameters()
        del values[name]
        with pytest.raises(ValueError, match=f"parameter {name} missing"):
            model.check_parameters(values)
    with pytest.raises(ValueError, match="unknown parameter tau_s"):
        model.check_parameters(parameters(tau_s=4e-9))


def test_any_real_is_allowed_for_the_split_gains_and_track_term():
    values = parameters(slow_share=-0.4, start_x_gain=-3.0, start_level_gain=1.5, track_slope_term_s2_per_v2=-2e-19)
    checked = model.check_parameters(values)
    assert checked["slow_share"] == -0.4 and checked["track_slope_term_s2_per_v2"] == -2e-19
    assert model.check_parameters(parameters(slow_share=1.6))["slow_share"] == 1.6


# RUNNER
def fake_binary(tmp_path, body):
    script = tmp_path / "fake_model"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return script


def test_runner_raises_on_a_failed_run(tmp_path):
    with pytest.raises(model.ModelError, match="exit 3"):
        model.run(parameters(), fake_binary(tmp_path, "echo broken; exit 3"))


def test_runner_raises_on_a_short_record(tmp_path):
    body = 'for argument in "$@"; do case "$argument" in +out=*) printf "0.1\\n0.2\\n" > "${argument#+out=}";; esac; done'
    with pytest.raises(model.ModelError, match="has 2 samples, 64 expected"):
        model.run(parameters(), fake_binary(tmp_path, body))


WRITE_EACH_RECORD = """for argument in "$@"; do
  case "$argument" in
    +out=*) seq 64 | sed 's/.*/1.0/' > "${argument#+out=}";;
    +sampled=*) seq 64 | sed 's/.*/2.0/' > "${argument#+sampled=}";;
    +start=*) seq 64 | sed 's/.*/3.0/' > "${argument#+start=}";;
  esac
done"""


def test_runner_returns_the_records_in_order(tmp_path):
    script = fake_binary(tmp_path, WRITE_EACH_RECORD)
    held = model.run(parameters(), script)
    assert isinstance(held, np.ndarray) and np.all(held == 1.0)
    records = model.run(parameters(), script, include_sampled=True, include_start=True)
    assert [float(record[0]) for record in records] == [1.0, 2.0, 3.0]
    records = model.run(parameters(), script, include_start=True)
    assert [float(record[0]) for record in records] == [1.0, 3.0]


def test_runner_raises_on_a_missing_start_record(tmp_path):
    body = 'for argument in "$@"; do case "$argument" in +out=*) seq 64 > "${argument#+out=}";; esac; done'
    with pytest.raises(model.ModelError, match="left no record start.txt"):
        model.run(parameters(), fake_binary(tmp_path, body), include_start=True)


def test_binary_writes_the_start_state_only_when_asked(binary, tmp_path):
    path = model.write_parameters(realistic_hold(start_level_gain=0.05), tmp_path / "good.params")
    command = [str(binary), f"+params={path}", f"+out={tmp_path / 'held.txt'}"]
    assert subprocess.run(command, capture_output=True).returncode == 0
    assert not (tmp_path / "start.txt").exists()
    assert subprocess.run(command + [f"+start={tmp_path / 'start.txt'}"], capture_output=True).returncode == 0
    assert len((tmp_path / "start.txt").read_text().split()) == 64


def test_runner_raises_on_a_missing_record(tmp_path):
    with pytest.raises(model.ModelError, match="left no record"):
        model.run(parameters(), fake_binary(tmp_path, "exit 0"))


def test_runner_refuses_bad_parameters_before_running(tmp_path):
    with pytest.raises(ValueError, match="cs_f must be positive"):
        model.run(parameters(cs_f=0.0), fake_binary(tmp_path, "exit 0"))


def test_coherent_bin_keeps_the_tone_frequency():
    assert model.coherent_bin(29, 64, 4096) == LONG_TONE_BIN
    assert model.coherent_bin(29, 64, 64) == 29
    assert math.gcd(model.coherent_bin(29, 64, 1000), 1000) == 1


def test_command_line_prints_both_figures(binary):
    command = [sys.executable, "-m", "gelhold.model", str(model.ROOT / "model" / "typical.params"), "--length",
               "4096", "--noise", "--binary", str(binary)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=model.ROOT)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert set(lines) == {"sfdr_db", "snr_db"}
    # 64 uV and 122 uV against 0.2828 Vrms
    assert float(lines["snr_db"]) == pytest.approx(66.25, abs=0.3)
    assert float(lines["sfdr_db"]) > 70.0


def test_command_line_fails_on_a_bad_file(binary, tmp_path):
    path = tmp_path / "bad.params"
    path.write_text(good_text().replace("beta 0.885\n", ""))
    result = subprocess.run([sys.executable, "-m", "gelhold.model", str(path), "--binary", str(binary)],
                            capture_output=True, text=True, cwd=model.ROOT)
    assert result.returncode != 0
    assert "beta missing" in result.stderr


def test_build_passes_no_march_flag(binary):
    # a build with nothing left to do logs no compile line, so the generated makefiles are read too
    log = (binary.parent / "build.log").read_text()
    compiles = [line for line in log.splitlines() if " -c " in line or line.startswith(("c++", "g++"))]
    makefiles = sorted(binary.parent.glob("*.mk"))
    assert makefiles
    assert not any("-march" in line for line in compiles)
    assert not any("-march" in path.read_text() for path in makefiles)


def test_figures_use_the_project_spectrum():
    values = parameters()
    record = differential_input(values) + 1e-5 * np.sin(3 * phase(values))
    assert model.figures(record, values).sfdr_db == pytest.approx(spectrum.sfdr_db(record), abs=1e-12)
