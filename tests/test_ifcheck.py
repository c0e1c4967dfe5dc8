import numpy as np
import pytest

from gelhold import ifcheck, spectrum

LENGTH = spectrum.RECORD_LENGTH
TONE = spectrum.IF_ALIAS_BIN


def angle(phase=0.3):
    return 2 * np.pi * spectrum.IF_TONE_BIN * np.arange(LENGTH) / LENGTH + phase


def test_fundamental_known_tone():
    amplitude, phase = ifcheck.fundamental(0.4 * np.sin(angle(0.3)), TONE)
    assert amplitude == pytest.approx(0.4, rel=1e-12)
    assert phase == pytest.approx(0.3, abs=1e-12)


def test_cubic_term_reads_in_phase_with_its_sign():
    tone = 0.4 * np.sin(angle())
    for coefficient in (0.5, -0.5):
        terms = ifcheck.harmonic_terms(tone + coefficient * tone**3, tone, TONE)
        # a v^3 puts a A^3 / 4 into the third harmonic
        assert terms[3][0] == pytest.approx(coefficient * 0.4**2 / 4, rel=1e-9)
        assert terms[3][1] == pytest.approx(0.0, abs=1e-12)
        assert terms[2][0] == pytest.approx(0.0, abs=1e-12)


def test_square_term_reads_in_phase():
    tone = 0.4 * np.sin(angle())
    terms = ifcheck.harmonic_terms(tone + 0.1 * tone**2, tone, TONE)
    assert terms[2][0] == pytest.approx(0.1 * 0.4 / 2, rel=1e-9)
    assert terms[3] == pytest.approx((0.0, 0.0), abs=1e-12)


def test_leading_term_reads_in_quadrature():
    # a lead proportional to the slope of the tone, and to the slope of its cube
    tone = 0.4 * np.sin(angle())
    slope = 0.4 * np.cos(angle())
    terms = ifcheck.harmonic_terms(1e-3 * slope + 2e-3 * 0.4 * np.cos(3 * angle()), tone, TONE)
    assert terms[1] == pytest.approx((0.0, 1e-3), abs=1e-12)
    assert terms[3] == pytest.approx((0.0, -2e-3), abs=1e-12)


def test_level_times_slope_squared_is_in_phase_against_the_cube():
    tone = 0.4 * np.sin(angle())
    slope = 0.4 * np.cos(angle())
    terms = ifcheck.harmonic_terms(tone * slope**2, tone, TONE)
    # v (A^2 - v^2) has the third harmonic of -v^3
    assert terms[3][0] == pytest.approx(-0.4**2 / 4, rel=1e-9)


@pytest.mark.parametrize("bad", ["short", "nan", "text"])
def test_garbled_record_fails(bad):
    tone = 0.4 * np.sin(angle())
    samples = {"short": tone[:-1], "nan": np.where(np.arange(LENGTH) == 5, np.nan, tone), "text": "0.4"}[bad]
    with pytest.raises(ValueError):
        ifcheck.harmonic_terms(samples, tone, TONE)


def test_record_without_tone_fails():
    with pytest.raises(ValueError):
        ifcheck.fundamental(np.zeros(LENGTH), TONE)


def test_harmonic_on_nyquist_has_no_phase():
    tone = 0.4 * np.sin(2 * np.pi * 16 * np.arange(LENGTH) / LENGTH + 0.2)
    with pytest.raises(ValueError):
        ifcheck.harmonic_terms(tone, tone, 16, orders=(2,))


def test_probe_deck_saves_the_probes_once():
    deck = "VINP vinp 0 SIN(0.6 0.2 1e6)\n.control\nsave v(outp) v(outn)\n.endc\n"
    changed = ifcheck.probe_deck(deck, None)
    assert "save v(outp) v(outn) v(xsamp.ap)" in changed
    with pytest.raises(ValueError):
        ifcheck.probe_deck(deck + "save v(outp)\n", None)


# TRACK

def reset_track(ohm_at_zero=500.0, per_volt=2000.0, sign=1.0):
    """X - VX following a sine, with A - X integrating the current through a level-dependent Ron."""
    time = np.arange(0.0, 200e-9, 0.01e-9)
    rise = 0.045 * np.sin(2 * np.pi * 21.4e6 * time)
    current = rise / (ohm_at_zero + per_volt * rise)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    x = 0.25 + rise
    a = x + sign * charge / ifcheck.SIDE_CS
    return time, a, x, np.full_like(time, 0.25)


def test_reset_resistance_follows_the_level():
    time, a, x, vx = reset_track()
    results = ifcheck.reset_resistance(time, a, x, vx, [(10e-9, 190e-9)])
    for low, high, ohm, points in results:
        middle = 0.5 * (low + high)
        assert points >= ifcheck.FEWEST_POINTS
        # the median of each bin sits near its middle, within the bin's spread of 2000 ohm/V x 10 mV
        assert ohm == pytest.approx(500.0 + 2000.0 * middle, abs=25.0)
    assert results[-1][2] > results[0][2] + 100.0


def test_reset_resistance_with_the_current_reversed_reads_negative():
    time, a, x, vx = reset_track(sign=-1.0)
    results = ifcheck.reset_resistance(time, a, x, vx, [(10e-9, 190e-9)])
    assert all(ohm < 0 for _, _, ohm, _ in results)


def test_reset_resistance_leaves_out_a_level_never_reached():
    time, a, x, vx = reset_track()
    results = ifcheck.reset_resistance(time, a, x, vx, [(10e-9, 190e-9)], bins=(0.05, 0.07))
    assert np.isnan(results[0][2]) and results[0][3] == 0


def test_reset_resistance_refuses_a_garbled_wave():
    time, a, x, vx = reset_track()
    with pytest.raises(ValueError):
        ifcheck.reset_resistance(time, np.where(time > 50e-9, np.nan, a), x, vx, [(10e-9, 190e-9)])


def test_track_windows_start_after_the_flip_and_end_at_the_sampling_instant():
    time = np.arange(0.0, 300e-9, 0.05e-9)
    ph1 = np.where((time % 100e-9) >= 50e-9, 1.2, 0.0)
    ph1e = np.where(((time - 0.4e-9) % 100e-9) >= 50e-9, 1.2, 0.0)
    windows = ifcheck.track_windows(time, ph1, ph1e, 0.6)
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(50e-9 + ifcheck.TRACK_SETTLE, abs=0.1e-9)
    assert windows[0][1] == pytest.approx(100.4e-9, abs=0.1e-9)


def test_boost_droop_reads_both_ends():
    time = np.arange(0.0, 100e-9, 0.1e-9)
    gate = 1.6 - 2e-3 * time / 100e-9
    early, late = ifcheck.boost_droop(time, gate, np.full_like(time, 0.6), [(10e-9, 60e-9)])
    assert early[0] - late[0] == pytest.approx(1e-3, rel=1e-6)
