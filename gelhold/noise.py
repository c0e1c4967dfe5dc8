"""Noise arithmetic of the flip-around sample-and-hold.

Terms follow "A Low-Power Design Methodology for High-Resolution Pipelined
Analog-to-Digital Converters", section 3.1, for a flip-around stage of gain 1.
Every figure is differential and input-referred, in V^2 or Vrms as named.
"""

import bisect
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


def sampling_capacitance(frequency, first, second):
    """Cs and the X node's own capacitance to ground from two AC excitations (F, F).

    Each excitation is (v_a, v_x, i_out, i_in), complex phasors at frequency Hz: the
    voltages of a sampling capacitor's plates, the current leaving X toward the OTA and
    the current entering X through its DC path. X is joined to nothing else, so
    Cs (v_a - v_x) - Cx v_x = (i_out - i_in) / (j w) holds for each, and the two
    excitations must move A and X in different ratios.
    """
    omega = 2.0 * math.pi * checked_positive("frequency", frequency)
    rows, charges = [], []
    for name, excitation in (("first", first), ("second", second)):
        if excitation is None or len(excitation) != 4:
            raise ValueError(f"the {name} excitation needs v_a, v_x, i_out and i_in")
        v_a, v_x, i_out, i_in = (_checked_phasor(f"{name} excitation", value) for value in excitation)
        rows.append([v_a - v_x, -v_x])
        charges.append((i_out - i_in) / (1j * omega))
    matrix = np.array(rows)
    scale = np.linalg.norm(matrix, axis=1).prod()
    if scale == 0 or abs(np.linalg.det(matrix)) < 1e-3 * scale:
        raise ValueError("the two excitations move A and X in the same ratio")
    cs, cx = np.linalg.solve(matrix, np.array(charges))
    for name, value in (("Cs", cs), ("X capacitance", cx)):
        if abs(value.imag) > 0.05 * abs(value.real):
            raise ValueError(f"{name} is not a capacitance at {frequency:g} Hz: {value:g}")
    if cs.real <= 0:
        raise ValueError(f"Cs must be positive, got {cs.real:g}")
    return float(cs.real), float(cx.real)


def _checked_phasor(name, value):
    if value is None or isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name} holds {value!r}, not a number")
    number = complex(value)
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ValueError(f"{name} holds a value that is not finite")
    return number


# HOLD NOISE BY DEVICE GROUP
# Ordered: the first prefix that a device's instance path starts with names its group.
DEVICE_GROUPS = (
    ("input_pair", ("xperi.xota.xmip", "xperi.xota.xmim")),
    ("sinks", ("xperi.xota.xms", "xperi.xota.xmf")),
    ("sources", ("xperi.xota.xmt",)),
    ("cascodes_boosters", ("xperi.xota.xmnc", "xperi.xota.xmpc", "xperi.xota.xmb", "xperi.xota.xcg")),
    ("cmfb", ("xperi.xcmfb.",)),
    ("switches", ("xsamp.",)),
    ("bias", ("xperi.xbias.", "xperi.xota.xmr", "xperi.xclk.")),
)
BENCH_GROUP = "bench"
TOTAL_NAME = "onoise_total"


def device_group(instance):
    """Group of a noise generator's instance path (xperi.xota.xmip); top-level elements are the bench's."""
    path = instance.lower()
    if "." not in path:
        return BENCH_GROUP
    for group, prefixes in DEVICE_GROUPS:
        if path.startswith(prefixes):
            return group
    raise ValueError(f"no noise group for {instance!r}")


def read_noise_summary(text):
    """(total, [(name, value), ...]) of ngspice's integrated noise print, values in Vrms.

    Each line reads 'onoise_total_NAME = VALUE'; the input-referred lines are skipped.
    """
    total, entries = None, []
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.rpartition("=")
        name = name.strip()
        if not equals or not name:
            raise ValueError(f"unparsed noise line {line!r}")
        number = float(value)
        if not math.isfinite(number) or number < 0:
            raise ValueError(f"noise line {line!r} holds no rms value")
        if name.startswith("inoise"):
            continue
        if name == TOTAL_NAME:
            total = number
        elif name.startswith(TOTAL_NAME + "_"):
            entries.append((name[len(TOTAL_NAME) + 1:], number))
        else:
            raise ValueError(f"unexpected noise line {line!r}")
    if total is None or not entries:
        raise ValueError("the noise summary has no total or no device lines")
    return total, entries


def group_noise(total, entries, tolerance=0.01):
    """Hold noise power of each device group in V^2, from the generators' rms values.

    ngspice prints every generator (NAME_idid, NAME_thermal, ...) and a device line NAME
    that is not their sum, so a name that starts another name's '_' suffix is skipped.
    The generators must add up to the total within tolerance in power.
    """
    names = sorted(name for name, _ in entries)
    powers = {}
    for name, value in entries:
        index = bisect.bisect_left(names, name + "_")
        if index < len(names) and names[index].startswith(name + "_"):
            continue
        kind, _, path = name.partition(".")
        instance = path.rsplit(".", 1)[0] if "." in path else kind
        group = device_group(instance)
        powers[group] = powers.get(group, 0.0) + value**2
    added = sum(powers.values())
    if abs(added - total**2) > tolerance * total**2:
        raise ValueError(f"the generators add up to {math.sqrt(added):.4g} Vrms against a total of {total:.4g}")
    return powers
