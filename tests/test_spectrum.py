import math

import numpy as np
import pytest

from gelhold import spectrum

NOISE_SEED = 4096
AMPLITUDE = 0.4


def tone(bin_number, amplitude=AMPLITUDE, length=64, phase=0.3):
    index = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_number * index / length + phase)


def test_spur_at_minus_70_dbc():
    record = tone(29) + tone(11, AMPLITUDE * 10 ** (-70 / 20), phase=1.1)
    result = spectrum.analyse(record)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert result.sndr_db == pytest.approx(70.0, abs=0.1)
    assert result.worst_spur_bin == 11


def test_spur_twice_as_large_is_caught():
    record = tone(29) + tone(11, 2 * AMPLITUDE * 10 ** (-70 / 20))
    assert spectrum.sfdr_db(record) == pytest.approx(70.0 - 6.02, abs=0.1)


def test_aliased_third_harmonic():
    # x + c x^3 gives a third harmonic of c A^3 / 4 at 87/64, which aliases to bin 23
    # and a fundamental of A + 3 c A^3 / 4
    c = 4 * 10 ** (-70 / 20) / AMPLITUDE**2
    fundamental = tone(29)
    record = fundamental + c * fundamental**3
    expected = 20 * math.log10((AMPLITUDE + 0.75 * c * AMPLITUDE**3) / (0.25 * c * AMPLITUDE**3))
    result = spectrum.analyse(record)
    assert spectrum.harmonic_bin(3, 29, 64) == 23
    assert spectrum.harmonic_bin(2, 29, 64) == 6
    assert result.worst_spur_bin == 23
    assert result.sfdr_db == pytest.approx(expected, abs=0.01)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)


# UNDERSAMPLED TONES
@pytest.mark.parametrize("tone_bin, folded", [(29, 29), (35, 29), (137, 9), (55, 9), (73, 9), (119, 9),
                                              (159, 31), (1, 1)])
def test_alias_bin_known_answers(tone_bin, folded):
    assert spectrum.alias_bin(tone_bin, 64) == folded


def test_harmonics_of_an_undersampled_tone_fold_like_its_alias():
    # 3 x 137 = 411 = 6 x 64 + 27, and 2 x 137 = 274 = 4 x 64 + 18
    assert spectrum.harmonic_bin(3, 137, 64) == 27 == spectrum.harmonic_bin(3, 9, 64)
    assert spectrum.harmonic_bin(2, 137, 64) == 18 == spectrum.harmonic_bin(2, 9, 64)
    assert spectrum.harmonic_bin(5, 137, 64) == 19


@pytest.mark.parametrize("tone_bin", [64, 128, 32, 96, 160, 0, -9, 9.0, True])
def test_alias_bin_refuses_dc_half_the_record_and_bad_bins(tone_bin):
    with pytest.raises(ValueError):
        spectrum.alias_bin(tone_bin, 64)


def test_undersampled_third_harmonic():
    # the tone at 137/64 of fs, sampled, with a -70 dBc third harmonic folded from 411/64 to bin 27
    c = 4 * 10 ** (-70 / 20) / AMPLITUDE**2
    fundamental = tone(137)
    result = spectrum.analyse(fundamental + c * fundamental**3, tone_bin=137)
    expected = 20 * math.log10((AMPLITUDE + 0.75 * c * AMPLITUDE**3) / (0.25 * c * AMPLITUDE**3))
    assert result.alias_bin == 9 and result.tone_bin == 137
    assert result.worst_spur_bin == 27
    assert result.sfdr_db == pytest.approx(expected, abs=0.01)


def test_undersampled_tone_from_the_upper_half_of_its_zone():
    # 119 = 2 x 64 - 9, so the tone folds to bin 9 with its phase mirrored
    record = tone(119) + tone(5, AMPLITUDE * 10 ** (-60 / 20))
    result = spectrum.analyse(record, tone_bin=119)
    assert result.alias_bin == 9 and result.worst_spur_bin == 5
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)


def test_undersampled_tone_in_the_wrong_zone_is_caught():
    # 139 folds to bin 11, where the record holds no tone
    with pytest.raises(ValueError, match="not the tone bin 11"):
        spectrum.analyse(tone(137), tone_bin=139)


def test_difference_floor_of_undersampled_records():
    reference = tone(137)
    spur = AMPLITUDE * 10 ** (-90 / 20)
    floor = spectrum.difference_floor_dbc(reference + tone(27, spur) + tone(9, 1e-3), reference, tone_bin=137)
    assert floor == pytest.approx(-90.0, abs=0.01)


def test_worst_spur_picked_in_both_orders():
    small, large = AMPLITUDE * 1e-4, AMPLITUDE * 1e-3
    first = spectrum.analyse(tone(29) + tone(5, large) + tone(17, small))
    second = spectrum.analyse(tone(29) + tone(5, small) + tone(17, large))
    assert first.worst_spur_bin == 5 and second.worst_spur_bin == 17
    assert first.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert second.sfdr_db == pytest.approx(60.0, abs=0.1)
    # both spurs count in SNDR: 1e-6 + 1e-8 of the tone power
    assert first.sndr_db == pytest.approx(-10 * math.log10(1.01e-6), abs=0.01)


def test_swapping_tone_and_spur_changes_the_answer():
    spur = AMPLITUDE * 10 ** (-70 / 20)
    assert spectrum.sfdr_db(tone(29) + tone(11, spur)) == pytest.approx(70.0, abs=0.1)
    with pytest.raises(ValueError, match="not the tone bin"):
        spectrum.sfdr_db(tone(29, spur) + tone(11))
    record = tone(29) + tone(11, 0.5 * AMPLITUDE)
    assert spectrum.sfdr_db(record) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ValueError):
        spectrum.sfdr_db(tone(29, 0.5 * AMPLITUDE) + tone(11))


def test_non_coherent_record_raises():
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.sfdr_db(tone(29.05))
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.sfdr_db(tone(28.97))


@pytest.mark.parametrize("record", [tone(29)[:63], tone(29, length=65), np.concatenate([tone(29), tone(29)])])
def test_wrong_length_raises(record):
    with pytest.raises(ValueError, match="samples"):
        spectrum.sfdr_db(record)


@pytest.mark.parametrize("record", [None, "0.4", [np.nan] * 64, np.zeros(64), np.zeros((8, 8)), ["a"] * 64])
def test_garbled_record_raises(record):
    with pytest.raises(ValueError):
        spectrum.sfdr_db(record)


def test_bad_tone_bin_raises():
    with pytest.raises(ValueError):
        spectrum.sfdr_db(tone(32), tone_bin=32)
    with pytest.raises(ValueError, match="share a factor"):
        spectrum.sfdr_db(tone(28), tone_bin=28)


def test_long_record_snr():
    length = 4096
    generator = np.random.default_rng(NOISE_SEED)
    sigma = AMPLITUDE / math.sqrt(2) * 10 ** (-62 / 20)
    fundamental = tone(1857, length=length)
    third = tone(spectrum.harmonic_bin(3, 1857, length), AMPLITUDE * 1e-3, length=length)
    record = fundamental + third + generator.normal(0, sigma, length)
    result = spectrum.analyse(record, tone_bin=1857, length=length)
    assert spectrum.snr_db(record, 1857) == pytest.approx(62.0, abs=0.3)
    assert result.snr_db == pytest.approx(62.0, abs=0.3)
    # the -60 dBc third harmonic costs SNDR about 2.1 dB but leaves SNR alone
    assert result.sndr_db == pytest.approx(-10 * math.log10(10 ** -6.2 + 10 ** -6), abs=0.3)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.5)


# DIFFERENCE OF TWO RECORDS

def test_difference_floor_known_spur():
    reference = tone(29)
    record = reference + tone(11, AMPLITUDE * 10 ** (-110 / 20), phase=0.7)
    assert spectrum.difference_floor_dbc(record, reference) == pytest.approx(-110.0, abs=0.01)


def test_difference_floor_leaves_out_dc_and_the_tone():
    reference = tone(29)
    record = 1.001 * reference + 1e-3
    assert spectrum.difference_floor_dbc(record, reference) < -250.0  # rounding alone
    assert spectrum.difference_floor_dbc(reference, reference) == -math.inf


def test_difference_floor_takes_the_largest_bin():
    reference = tone(29)
    record = (reference + tone(5, AMPLITUDE * 10 ** (-120 / 20)) + tone(23, AMPLITUDE * 10 ** (-105 / 20))
              + tone(32, 0.0))
    assert spectrum.difference_floor_dbc(record, reference) == pytest.approx(-105.0, abs=0.01)


def test_difference_floor_in_both_orders():
    first = tone(29) + tone(23, AMPLITUDE * 10 ** (-100 / 20))
    second = tone(29) + tone(23, AMPLITUDE * 10 ** (-106 / 20))
    expected = 20 * math.log10(10 ** (-100 / 20) - 10 ** (-106 / 20))
    assert spectrum.difference_floor_dbc(first, second) == pytest.approx(expected, abs=0.01)
    assert spectrum.difference_floor_dbc(second, first) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("record, reference", [
    (None, tone(29)),
    (tone(29), None),
    ("0.1 0.2", tone(29)),
    (np.where(np.arange(64) == 5, np.nan, tone(29)), tone(29)),
    (tone(29)[:63], tone(29)),
    (tone(29, length=128), tone(29, length=128)),
    (tone(29), tone(11)),
])
def test_difference_floor_refuses_missing_or_garbled_records(record, reference):
    with pytest.raises(ValueError):
        spectrum.difference_floor_dbc(record, reference)
