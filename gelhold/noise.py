"""Noise arithmetic of the flip-around sample-and-hold.

Terms follow "A Low-Power Design Methodology for High-Resolution Pipelined
Analog-to-Digital Converters", section 3.1, for a flip-around stage of gain 1.
Every figure is differential and input-referred, in V^2 or Vrms as named.
"""

import math

import numpy as np

from gelhold import BOLTZMANN, checked_array, checked_number, checked_positive


def integrate_density(frequency, density, unit="V2/Hz"):
    """Integrate an output noise density over frequency and return Vrms.

    frequency in Hz, strictly increasing (log spacing is fine). density is in
    V^2/Hz with unit "V2/Hz", or in V/sqrt(Hz) with unit "V/rtHz", the form
    that ngspice's onoise_spectrum vector holds. The trapezoid rule runs on
    the given points, so the caller chooses the band by the points it passes.
    """
    frequency = checked_array("frequency", frequency, minimum_length=2)
    density = checked_array("density", density, minimum_length=2)
    if frequency.size != density.size:
        raise ValueError(f"frequency has {frequency.size} points, density {density.size}")
    if np.any(frequency < 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be non-negative and strictly increasing")
    if np.any(density < 0):
        raise ValueError("noise density must not be negative")

    if unit == "V2/Hz":
        power_density = density
    elif unit == "V/rtHz":
        power_density = density**2
    else:
        raise ValueError(f"unit must be 'V2/Hz' or 'V/rtHz', got {unit!r}")

    power = float(np.sum(0.5 * (power_density[1:] + power_density[:-1]) * np.diff(frequency)))
    return math.sqrt(power)


def sampled_noise_power(sampling_capacitance, feedback_factor, temperature):
    """Sampled noise of both sides, 2kT/(beta Cs), in V^2 (F, 1, K)."""
    cs = checked_positive("sampling capacitance", sampling_capacitance)
    beta = _checked_feedback_factor(feedback_factor)
    kelvin = checked_positive("temperature", temperature)
    return 2.0 * BOLTZMANN * kelvin / (beta * cs)


def ota_noise_power(excess_noise_factor, load_capacitance, feedback_factor, temperature):
    """Hold-phase OTA noise, (4/3) kT F / (beta CL), in V^2 (1, F, 1, K).

    This is equation 21 of the section with m = 0 and no parasitic term.
    """
    factor = checked_number("excess noise factor", excess_noise_factor, minimum=1.0, allow_minimum=True)
    cl = checked_positive("load capacitance", load_capacitance)
    beta = _checked_feedback_factor(feedback_factor)
    kelvin = checked_positive("temperature", temperature)
    return 4.0 / 3.0 * BOLTZMANN * kelvin * factor / (beta * cl)


def excess_noise_factor(ota_power, feedback_factor, load_capacitance, temperature):
    """Excess noise factor F implied by an OTA term in V^2: v2 3 beta CL / (4 kT)."""
    power = checked_positive("OTA noise power", ota_power)
    beta = _checked_feedback_factor(feedback_factor)
    cl = checked_positive("load capacitance", load_capacitance)
    kelvin = checked_positive("temperature", temperature)
    return power * 3.0 * beta * cl / (4.0 * BOLTZMANN * kelvin)


def input_referred_noise(sampling_capacitance, feedback_factor, temperature, output_noise_rms, gain=1.0):
    """Total input-referred noise in Vrms of the sampled term and the hold-phase term.

    output_noise_rms is the integrated differential output noise of the hold
    configuration in Vrms, referred to the input through the stage gain.
    """
    sampled = sampled_noise_power(sampling_capacitance, feedback_factor, temperature)
    output = checked_number("output noise", output_noise_rms, minimum=0.0, allow_minimum=True)
    stage_gain = checked_positive("gain", gain)
    return math.sqrt(sampled + (output / stage_gain) ** 2)


def _checked_feedback_factor(value):
    beta = checked_positive("feedback factor", value)
    if beta > 1.0:
        raise ValueError(f"feedback factor must not exceed 1, got {beta:g}")
    return beta
