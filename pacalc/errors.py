# ---------------------------------------------------------------------------
# errors.py  input error raised by every calculator module
# ---------------------------------------------------------------------------
import math


class InputError(ValueError):
    """A missing, garbled or out-of-range input."""


def _number(name, value):
    if isinstance(value, bool):
        raise InputError(f"{name}: not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise InputError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise InputError(f"{name}: not a finite number: {value!r}")
    return number


def require_positive(name, value):
    """value as a float, or InputError unless finite and above zero."""
    number = _number(name, value)
    if number <= 0.0:
        raise InputError(f"{name}: must be positive, got {value!r}")
    return number


def require_non_negative(name, value):
    """value as a float, or InputError unless finite and not negative."""
    number = _number(name, value)
    if number < 0.0:
        raise InputError(f"{name}: must not be negative, got {value!r}")
    return number
