import math

import numpy as np

from gelhold import checked_array, checked_number


def tian_loop_gain(voltage_run_x, voltage_run_y, current_run_probe_current, injected_current=1.0):
    """Complex loop gain T(f) from a voltage-injection and a current-injection AC run (Tian's method).

    T is defined so that the closed loop goes as 1/(1 + T), so a
    negative-feedback loop has T real and positive at low frequency.

    The probe is placed at one point of the loop, which it must break
    completely. Node x is its driving side (the output that feeds the rest of
    the loop), node y its loop side. In ngspice:

        Vprobe y x dc 0 ac {vinj}     (voltage injection, v(y) - v(x) = vinj)
        Iprobe 0 x dc 0 ac {iinj}     (current injection into x)

    Run 1, voltage injection (vinj = 1, iinj = 0): measure v(x) and v(y).
    Run 2, current injection (vinj = 0, iinj = 1): measure the current that
    flows through the probe from x to y. ngspice's i(vprobe) flows from its
    + node y to x, so pass -i(vprobe). injected_current is iinj in A.

    With Tv = -v(x)/v(y) from run 1 and Ti = i_x/i_y from run 2 (i_y the
    probe current into y, i_x = iinj - i_y the rest, into x), the loop gain
    is T = (Tv Ti - 1)/(Tv + Ti + 2). This is exact for finite impedances on
    both sides of the probe, and equals the return ratio of the loop's gain
    element when the probe breaks every loop.
    """
    vx = checked_array("voltage-run v(x)", voltage_run_x, complex_allowed=True)
    vy = checked_array("voltage-run v(y)", voltage_run_y, complex_allowed=True)
    iy = checked_array("current-run probe current", current_run_probe_current, complex_allowed=True)
    if not (vx.size == vy.size == iy.size):
        raise ValueError(f"runs have {vx.size}, {vy.size} and {iy.size} points")
    current = checked_number("injected current", injected_current)
    if current == 0.0:
        raise ValueError("injected current must not be zero")
    if np.any(vy == 0) or np.any(iy == 0):
        raise ValueError("v(y) or the probe current is zero at some frequency, so T is undefined there")

    voltage_ratio = -vx / vy
    ix = current - iy
    # (Tv Ti - 1)/(Tv + Ti + 2) multiplied through by i_y, to stay finite for a unilateral loop
    denominator = (voltage_ratio + 2.0) * iy + ix
    if np.any(denominator == 0):
        raise ValueError("loop gain is infinite at some frequency")
    return (voltage_ratio * ix - iy) / denominator


def unity_gain_crossing(frequency, loop_gain):
    """Unity-gain frequency in Hz and phase margin in degrees of T(f).

    The crossing is the first point where |T| falls through 1, interpolated
    on log frequency and log |T|. The phase margin is 180 degrees less the
    phase lag of T there, with the phase unwrapped from the lowest frequency.
    Raises ValueError when |T| never falls through 1 or when T at the lowest
    frequency is not positive (a positive-feedback loop, or a sign slip in the
    measured quantities).
    """
    frequency = checked_array("frequency", frequency, minimum_length=2)
    gain = checked_array("loop gain", loop_gain, minimum_length=2, complex_allowed=True).astype(complex)
    if frequency.size != gain.size:
        raise ValueError(f"frequency has {frequency.size} points, loop gain {gain.size}")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90.0:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz has phase {phase[0]:.1f} deg, not near 0: "
                         "not a negative-feedback loop with closed loop 1/(1 + T)")
    if magnitude[0] < 1.0:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, below 1: no crossing to find")

    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise ValueError(f"|T| stays above 1 up to {frequency[-1]:g} Hz: no unity-gain crossing")
    after = int(below[0])
    before = after - 1

    log_frequency = np.log(frequency[[before, after]])
    log_magnitude = np.log(magnitude[[before, after]])
    fraction = (0.0 - log_magnitude[0]) / (log_magnitude[1] - log_magnitude[0])
    crossing = math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    crossing_phase = phase[before] + fraction * (phase[after] - phase[before])
    return crossing, 180.0 + crossing_phase


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of T(f)."""
    return unity_gain_crossing(frequency, loop_gain)[1]
