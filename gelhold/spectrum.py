import math
from dataclasses import dataclass

import numpy as np

from gelhold import checked_array

RECORD_LENGTH = 64
TONE_BIN = 29  # 29/64 of fs, 4.53125 MHz at 10 MS/s
# 137/64 of fs (21.40625 MHz, fifth Nyquist zone) falls in bin 9, and each harmonic folds as its alias's
IF_TONE_BIN = 137
LONG_RECORD_LENGTH = 4096
HIGHEST_HARMONIC = 9  # harmonics 2 to 9 are left out of SNR
COHERENCE_TOLERANCE = 0.01  # bins


@dataclass
class Spectrum:
    sfdr_db: float
    sndr_db: float
    snr_db: float
    worst_spur_bin: int
    tone_bin: int
    length: int
    alias_bin: int


def harmonic_bin(order, tone_bin, length):
    """Bin into which harmonic order of the tone aliases."""
    position = (order * tone_bin) % length
    return min(position, length - position)


def alias_bin(tone_bin, length):
    """Bin between 1 and length/2 into which tone_bin folds, for a tone in any Nyquist zone.

    Raises ValueError for a tone that folds onto DC or onto length/2, where a real record
    cannot tell its amplitude from its phase.
    """
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, (int, np.integer)) or tone_bin < 1:
        raise ValueError(f"tone bin must be a whole number of at least 1, got {tone_bin!r}")
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < 4:
        raise ValueError(f"record length must be a whole number of at least 4, got {length!r}")
    folded = harmonic_bin(1, int(tone_bin), int(length))
    if folded == 0 or 2 * folded == length:
        raise ValueError(f"tone bin {tone_bin} folds onto bin {folded} of a {length}-point record, "
                         "which holds no tone")
    return folded


IF_ALIAS_BIN = alias_bin(IF_TONE_BIN, RECORD_LENGTH)


def analyse(samples, tone_bin=TONE_BIN, length=RECORD_LENGTH, highest_harmonic=HIGHEST_HARMONIC):
    """SFDR, SNDR and SNR in dB and the worst spur's bin of a coherent record.

    No window is applied. Bin powers are one-sided and DC is left out. A
    tone above half the record (undersampled) is read at its alias bin, and
    its harmonics fold the same way. SFDR is the tone's bin power over the
    largest other bin. SNDR counts every other bin, and SNR every other bin
    but the aliased harmonics 2 to highest_harmonic. Raises ValueError when
    the record has the wrong length, the tone folds onto DC or half the
    record, the tone is not the largest bin, or the tone sits off its bin
    (leakage that a coherent record cannot have).
    """
    samples = checked_array("record", samples, minimum_length=4)
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < 4:
        raise ValueError(f"record length must be a whole number of at least 4, got {length!r}")
    if samples.size != length:
        raise ValueError(f"record has {samples.size} samples, {length} expected")
    folded = alias_bin(tone_bin, length)
    if math.gcd(int(tone_bin), int(length)) != 1:
        raise ValueError(f"tone bin {tone_bin} and length {length} share a factor, so the record repeats itself")

    # BIN POWERS
    transform = np.fft.rfft(samples)
    power = _bin_powers(samples)
    power[0] = 0.0
    tone = power[folded]
    if tone <= 0.0:
        raise ValueError("record holds no tone")
    if int(np.argmax(power)) != folded:
        raise ValueError(f"largest bin is {int(np.argmax(power))}, not the tone bin {folded}: "
                         "the record is not coherent at the expected tone")
    offset = _tone_offset(transform, folded)
    if abs(offset) > COHERENCE_TOLERANCE:
        raise ValueError(f"tone sits {offset:+.3f} bins off bin {folded}: the record is not coherent")

    # FIGURES
    others = power.copy()
    others[folded] = 0.0
    worst = int(np.argmax(others))
    if others[worst] <= 0.0:
        raise ValueError("record holds no spur or noise at all, so SFDR is unbounded")
    harmonics = {harmonic_bin(order, tone_bin, length) for order in range(2, highest_harmonic + 1)}
    harmonics.discard(0)
    noise = others.copy()
    noise[sorted(harmonics)] = 0.0
    noise_power = float(noise.sum())
    snr = 10 * math.log10(tone / noise_power) if noise_power > 0 else math.inf
    return Spectrum(sfdr_db=10 * math.log10(tone / others[worst]), sndr_db=10 * math.log10(tone / others.sum()),
                    snr_db=snr, worst_spur_bin=worst, tone_bin=int(tone_bin), length=int(length),
                    alias_bin=folded)


def difference_floor_dbc(samples, reference, tone_bin=TONE_BIN, length=RECORD_LENGTH):
    """Largest bin of the spectrum of samples - reference outside DC and the tone's bin, in dBc.

    The two records are subtracted sample by sample. The bin power is one-sided, as in analyse,
    and is taken against the tone's bin power of the reference, which must be a coherent record
    (analyse checks it). Returns -inf when the difference holds nothing outside DC and the tone.
    Raises ValueError when either record is missing, garbled or of another length.
    """
    samples = checked_array("record", samples, minimum_length=4)
    reference = checked_array("reference record", reference, minimum_length=4)
    if samples.size != reference.size:
        raise ValueError(f"records have {samples.size} and {reference.size} samples: they cannot be subtracted")
    folded = analyse(reference, tone_bin, length).alias_bin  # a coherent record of this length and tone
    tone = _bin_powers(reference)[folded]
    power = _bin_powers(samples - reference)
    power[0] = 0.0
    power[folded] = 0.0
    largest = float(power.max())
    return 10 * math.log10(largest / tone) if largest > 0.0 else -math.inf


def _bin_powers(samples):
    # one-sided bin powers, Nyquist and DC counted once
    length = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(length + 1) // 2] *= 2.0
    return power


def sfdr_db(samples, tone_bin=TONE_BIN, length=RECORD_LENGTH):
    """SFDR in dB of the default 64-point record."""
    return analyse(samples, tone_bin, length).sfdr_db


def snr_db(samples, tone_bin, length=LONG_RECORD_LENGTH):
    """SNR in dB of a long record (4096 points by default)."""
    return analyse(samples, tone_bin, length).snr_db


def _tone_offset(transform, tone_bin):
    # Quinn's first estimator for an unwindowed tone; a coherent tone gives nearly zero
    centre = transform[tone_bin]
    below = (transform[tone_bin - 1] / centre).real
    above = (transform[tone_bin + 1] / centre).real if tone_bin + 1 < transform.size else 0.0
    delta_below = below / (1.0 - below)
    delta_above = -above / (1.0 - above)
    return delta_above if delta_below > 0 and delta_above > 0 else delta_below
