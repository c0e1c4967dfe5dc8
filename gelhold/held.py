import numpy as np

from gelhold import checked_array, checked_number, checked_positive


def value_at(time, wave, instants):
    """Linearly interpolated wave at each instant, which must lie inside the record."""
    time = _checked_time(time)
    wave = _checked_wave("waveform", wave, time)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be finite and at least one")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"instants {instants.min():.6g} to {instants.max():.6g} s fall outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(instants, time, wave)


def hold_end_instants(time, period, first_hold_start, guard, hold_length=None, count=None):
    """Instants in s at which each hold is read: hold start + hold length - guard."""
    time = _checked_time(time)
    clock = checked_positive("period", period)
    start = checked_number("first hold start", first_hold_start)
    length = clock / 2 if hold_length is None else checked_positive("hold length", hold_length)
    margin = checked_number("guard", guard, minimum=0.0, allow_minimum=True)
    if margin >= length:
        raise ValueError(f"guard {margin:g} s must be shorter than the hold {length:g} s")
    if start < time[0]:
        raise ValueError(f"first hold start {start:g} s lies before the record starts at {time[0]:g} s")
    return _instants(time, start + length - margin, clock, count, "hold")


def sampling_instants(time, period, first_sample, count=None):
    """Sampling instants in s: first_sample plus whole periods, inside the record."""
    time = _checked_time(time)
    clock = checked_positive("period", period)
    first = checked_number("first sampling instant", first_sample)
    return _instants(time, first, clock, count, "sampling instant")


def held_values(time, output, period, first_hold_start, guard, output_negative=None, hold_length=None, count=None):
    """Held output at the end of every hold, in V (times in s).

    Hold starts at the falling CLK edge and lasts half a period unless
    hold_length is given. Waveforms may have nonuniform steps and are read by
    linear interpolation.

    output is the differential output, or the positive side when
    output_negative is given. Every hold that ends inside the record is
    read unless count is given, in which case exactly count holds must fit.
    """
    wave = _differential(time, output, output_negative, "output")
    instants = hold_end_instants(time, period, first_hold_start, guard, hold_length, count)
    return value_at(time, wave, instants)


def sampled_inputs(time, input_wave, period, first_sample, input_negative=None, count=None):
    """Input at every sampling instant (the falling edge of the early phase), in V."""
    wave = _differential(time, input_wave, input_negative, "input")
    instants = sampling_instants(time, period, first_sample, count)
    return value_at(time, wave, instants)


def held_common_mode(time, output_positive, output_negative, period, first_hold_start, guard, hold_length=None,
                     count=None):
    """Output common mode (OUTP + OUTN)/2 at the end of every hold, in V."""
    positive = _checked_wave("positive output", output_positive, _checked_time(time))
    negative = _checked_wave("negative output", output_negative, _checked_time(time))
    instants = hold_end_instants(time, period, first_hold_start, guard, hold_length, count)
    return value_at(time, 0.5 * (positive + negative), instants)


def common_mode_drift(time, output_positive, output_negative, period, first_hold_start, guard, hold_length=None,
                      count=None):
    """Magnitude in V of the held output common mode's change across the record.

    The change is the slope of a least-squares straight line through the held
    common mode, times the time from the first to the last held sample. A
    ripple that repeats over the record barely tilts the line, so the figure
    follows the drift and not the ripple.
    """
    instants = hold_end_instants(time, period, first_hold_start, guard, hold_length, count)
    if instants.size < 3:
        raise ValueError(f"common-mode drift needs at least 3 holds, the record has {instants.size}")
    levels = held_common_mode(time, output_positive, output_negative, period, first_hold_start, guard, hold_length,
                              count)
    slope = np.polyfit(instants - instants[0], levels, 1)[0]
    return float(abs(slope * (instants[-1] - instants[0])))


def _instants(time, first, period, count, what):
    if count is None:
        available = int(np.floor((time[-1] - first) / period * (1 + 1e-12))) + 1
        if available < 1 or first > time[-1]:
            raise ValueError(f"the record ends at {time[-1]:g} s before the first {what} at {first:g} s")
        number = available
    else:
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise ValueError(f"count must be a positive whole number, got {count!r}")
        number = int(count)
    instants = first + period * np.arange(number)
    if instants[-1] > time[-1] * (1 + 1e-12) + 1e-18:
        raise ValueError(f"the record ends at {time[-1]:g} s, too short for {number} {what}s "
                         f"(the last at {instants[-1]:g} s)")
    return np.minimum(instants, time[-1])


def _checked_time(time):
    time = checked_array("time", time, minimum_length=2)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time


def _checked_wave(name, wave, time):
    wave = checked_array(name, wave, minimum_length=2)
    if wave.size != time.size:
        raise ValueError(f"{name} has {wave.size} points, time has {time.size}")
    return wave


def _differential(time, positive, negative, name):
    time = _checked_time(time)
    if negative is None:
        return _checked_wave(name, positive, time)
    return _checked_wave(f"positive {name}", positive, time) - _checked_wave(f"negative {name}", negative, time)
