import numbers

import numpy as np


def real_array(name, value, error):
    """Finite real numbers as a float array, 0-D for a single value.

    Strings, booleans, complex values and ragged or empty lists raise error, because numpy would
    otherwise turn '7.5' or True into a number.
    """
    if isinstance(value, (str, bytes)):
        raise error(f"{name} must be numbers, got {value!r}")
    try:
        array = np.asarray(value)
    except (TypeError, ValueError):
        raise error(f"{name} must be numbers of one shape, got {value!r}") from None
    if array.dtype.kind not in "iuf" or array.size == 0:
        raise error(f"{name} must be real numbers, got {value!r}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise error(f"{name} must be finite, got {value!r}")
    return array


def real(name, value, error):
    array = real_array(name, value, error)
    if array.ndim:
        raise error(f"{name} must be a single number, got shape {array.shape}")
    return float(array)


def count(name, value, error, least=0, most=None):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise error(f"{name} must be a whole number, got {value!r}")
    if value < least or (most is not None and value > most):
        bounds = f"between {least} and {most}" if most is not None else f"at least {least}"
        raise error(f"{name} must be {bounds}, got {value!r}")
    return int(value)


def printed(text, kind, line, error):
    """The finite number that a printed line holds in text; an unparsed or infinite one raises
    error and names the line."""
    try:
        value = float(text.strip())
    except ValueError:
        raise error(f"unparsed {kind} {line.strip()!r}") from None
    if not np.isfinite(value):
        raise error(f"{kind} is not finite: {line.strip()!r}")
    return value
