import math
import numbers

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K


def checked_number(name, value, minimum=None, allow_minimum=False):
    """Return value as a float, or raise ValueError naming the input.

    Booleans, strings, None, NaN and infinities are refused. With minimum,
    the value must lie above it (or at it when allow_minimum is true).
    """
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if minimum is not None:
        if number < minimum or (number == minimum and not allow_minimum):
            relation = "at least" if allow_minimum else "above"
            raise ValueError(f"{name} must be {relation} {minimum:g}, got {number:g}")
    return number


def checked_positive(name, value):
    return checked_number(name, value, minimum=0.0)


def checked_array(name, values, minimum_length=1, complex_allowed=False):
    """Return values as a finite one-dimensional numpy array, or raise ValueError."""
    if values is None:
        raise ValueError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be an array of numbers, got a string")
    try:
        array = np.asarray(values)
    except Exception as error:
        raise ValueError(f"{name} is not an array of numbers: {error}") from None
    if array.dtype == object or array.dtype.kind not in "iufc":
        raise ValueError(f"{name} must hold numbers, got dtype {array.dtype}")
    if array.dtype.kind == "c" and not complex_allowed:
        raise ValueError(f"{name} must be real")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise ValueError(f"{name} needs at least {minimum_length} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array.astype(complex if array.dtype.kind == "c" else float)
