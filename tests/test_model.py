import math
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


def parameters(**changes):
    """Near-ideal switch, huge flat gain and fast settling, noise off."""
    values = dict(sample_rate_hz=10e6, record_length=64, tone_bin=29, amplitude_v=0.4, common_mode_v=0.6,
                  track_time_s=48e-9, track_steps=256, cs_f=CS, source_ohm=0.0, reset_ohm=0.0,
                  reset_cubic_v_per_a3=0.0, ron_level_v=[0.6], ron_ohm=[1e-3], beta=BETA,
                  gain_level_v=[0.0], gain=[1e12], slew_v_per_s=1e15, tau_s=1e-15, hold_time_s=46e-9,
                  sampled_noise_vrms=64e-6, hold_noise_vrms=122e-6, noise=0, frozen=0, seed=1)
    values.update(changes)
    return values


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


def settling_error(delta, slew, tau, hold):
    linear_range = slew * tau
    if abs(delta) <= linear_range:
        return delta * math.exp(-hold / tau)
    slewing = (abs(delta) - linear_range) / slew
    if slewing >= hold:
        return math.copysign(abs(delta) - slew * hold, delta)
    return math.copysign(linear_range * math.exp(-(hold - slewing) / tau), delta)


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
    values = parameters(slew_v_per_s=slew, tau_s=tau, hold_time_s=hold)
    held, sampled = model.run(values, binary, include_sampled=True)
    expected = np.array([delta - settling_error(delta, slew, tau, hold) for delta in sampled])
    assert np.max(np.abs(held - expected)) < 1e-10
    slewing = np.abs(sampled) > slew * tau
    assert np.count_nonzero(slewing) == {1: 2, 2: 42, 8: 58}[slew_divider]


def test_halving_the_slew_rate_moves_the_peak_error(binary):
    tau, hold, slew = 4e-9, 20e-9, 0.399 / 4e-9
    errors = []
    for rate in (slew, slew / 2):
        values = parameters(slew_v_per_s=rate, tau_s=tau, hold_time_s=hold)
        held, sampled = model.run(values, binary, include_sampled=True)
        peak = int(np.argmax(sampled))
        errors.append(sampled[peak] - held[peak])
    # peak of 0.4 V: 0.399 exp(-(20 ns - 10.03 ps) / 4 ns), then 0.1995 exp(-(20 ns - 4.0201 ns) / 4 ns)
    first_slewing = (0.4 - 0.399) / slew
    second_slewing = (0.4 - 0.1995) / (slew / 2)
    assert errors[0] == pytest.approx(0.399 * math.exp(-(hold - first_slewing) / tau), rel=1e-6)
    assert errors[1] == pytest.approx(0.1995 * math.exp(-(hold - second_slewing) / tau), rel=1e-6)
    assert errors[1] / errors[0] == pytest.approx(1.3626, abs=1e-3)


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
}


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
    (dict(tone_bin=32), "folds onto DC or half the record length"),
    (dict(tone_bin=64), "folds onto DC or half the record length"),
    (dict(tone_bin=160), "folds onto DC or half the record length"),
    (dict(tone_bin=0), "tone_bin must be a whole number from 1"),
    (dict(noise=2), "noise must be a whole number from 0 to 1"),
    (dict(frozen=2), "frozen must be a whole number from 0 to 1"),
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


def test_coherent_bin_keeps_an_undersampled_tone_in_its_zone():
    # 137/64 of fs is 8768/4096, and the nearest odd bins are 8767 and 8769
    assert model.coherent_bin(137, 64, 4096) == 8769
    assert model.coherent_bin(137, 64, 64) == 137
    assert model.coherent_bin(33, 64, 4096) == 2113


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


# FROZEN INPUT
def test_frozen_track_samples_the_level_itself(binary):
    # a slow source and switch lag the moving tone by about R Cs of slope, and X keeps (1/beta - 1) of
    # the reset switch's drop; the still level lags not at all
    values = parameters(source_ohm=500.0, reset_ohm=100.0)
    moving = model.run(dict(values, frozen=0), binary, include_sampled=True)[1]
    still = model.run(dict(values, frozen=1), binary, include_sampled=True)[1]
    expected = differential_input(values)
    assert np.max(np.abs(still - expected)) < 1e-9
    omega = 2 * np.pi * 29 / 64 * 10e6
    tau = (500.0 + 1e-3 + 100.0) * CS
    tracked = values["amplitude_v"] / np.hypot(1, omega * tau) * np.sin(phase(values) - np.arctan(omega * tau))
    current = CS * omega * values["amplitude_v"] / np.hypot(1, omega * tau) * np.cos(phase(values) - np.arctan(omega * tau))
    kept = (1 / BETA - 1) * 100.0 * current
    lag = expected - (tracked - kept)
    assert np.max(np.abs(lag)) > 0.015
    assert np.max(np.abs(moving - (tracked - kept))) < 0.02 * np.max(np.abs(lag))


def test_testbench_refuses_a_frozen_flag_of_two(binary, tmp_path):
    path = tmp_path / "bad.params"
    path.write_text(model.parameter_text(parameters(frozen=2), check=False))
    result = subprocess.run([str(binary), f"+params={path}", f"+out={tmp_path / 'held.txt'}"], capture_output=True,
                            text=True)
    assert result.returncode != 0 and "frozen must be 0 or 1" in result.stdout + result.stderr


# UNDERSAMPLED TONE
IF_TONE_BIN = 137  # 21.40625 MHz at 10 MS/s, alias bin 9


def test_ideal_model_samples_an_undersampled_tone(binary):
    # at the sampling instants 137/64 of fs and 9/64 of fs take the same values
    held = model.run(parameters(tone_bin=IF_TONE_BIN), binary)
    expected = differential_input(parameters(tone_bin=9))
    assert np.max(np.abs(held - expected)) < 1e-6
    assert model.figures(held, parameters(tone_bin=IF_TONE_BIN)).alias_bin == 9


def track_transfer(values):
    """Gain of the linear track at the tone: Cs through Rs + Ron + R0, less the charge X keeps."""
    omega = 2 * np.pi * values["tone_bin"] * values["sample_rate_hz"] / values["record_length"]
    tau = (values["source_ohm"] + values["ron_ohm"][0] + values["reset_ohm"]) * values["cs_f"]
    kept = (1 / values["beta"] - 1) * values["reset_ohm"] * values["cs_f"]
    return abs((1 - 1j * omega * kept) / (1 + 1j * omega * tau))


def test_track_attenuation_of_an_undersampled_tone_is_no_distortion(binary):
    # With a linear track the only harmonic is the hold's, which goes with the cube of the sampled
    # amplitude. The track's bandwidth takes 0.87 dB off the tone at 137/64 of fs, so SFDR there
    # must read 40 log10 of the attenuation above the alias bin's, and the spur stays at bin 27.
    levels, gains = falling_gain_table()
    base = parameters(source_ohm=1000.0, reset_ohm=300.0, gain_level_v=list(levels), gain=list(gains))
    results, tones = {}, {}
    for tone_bin in (9, IF_TONE_BIN):
        values = dict(base, tone_bin=tone_bin)
        held = model.run(values, binary)
        results[tone_bin] = model.figures(held, values)
        tones[tone_bin] = math.hypot(*list(harmonics(held, values).values())[:2])
        assert results[tone_bin].worst_spur_bin == 27
    attenuation = track_transfer(dict(base, tone_bin=IF_TONE_BIN)) / track_transfer(dict(base, tone_bin=9))
    assert 20 * math.log10(attenuation) == pytest.approx(-0.87, abs=0.01)
    assert tones[IF_TONE_BIN] / tones[9] == pytest.approx(attenuation, rel=1e-4)
    assert results[IF_TONE_BIN].sfdr_db - results[9].sfdr_db == pytest.approx(-40 * math.log10(attenuation),
                                                                               abs=0.02)


def test_track_steps_resolve_the_highest_plotted_tone(binary):
    # 159/64 of fs (24.84 MHz), the last odd bin below 5/2 of fs: each sub-step is exact for a
    # ramp, so the error falls with the square of the step, and 256 steps keep it 80 dB below the peak
    levels = np.linspace(0.34, 0.91, 7)
    values = parameters(tone_bin=159, source_ohm=50.0, reset_ohm=300.0, reset_cubic_v_per_a3=-1e9,
                        ron_level_v=list(levels), ron_ohm=list(level_dependent_ron(levels)))
    reference = model.run(dict(values, track_steps=4096), binary, include_sampled=True)[1]
    errors = {}
    for steps in (128, 256):
        sampled = model.run(dict(values, track_steps=steps), binary, include_sampled=True)[1]
        errors[steps] = np.max(np.abs(sampled - reference))
    assert errors[256] < values["amplitude_v"] * 1e-4
    assert errors[128] / errors[256] == pytest.approx(4.0, rel=0.1)


def test_binary_refuses_a_tone_folding_onto_half_the_record(binary, tmp_path):
    for tone_bin in (160, 64):
        path = tmp_path / "bad.params"
        path.write_text(model.parameter_text(parameters(tone_bin=tone_bin), check=False))
        result = subprocess.run([str(binary), f"+params={path}", f"+out={tmp_path / 'held.txt'}"],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "folds onto DC or half the record length" in result.stdout + result.stderr
