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
