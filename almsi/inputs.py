import math
import numbers


# Every garbled input raises ValueError (or the caller's subclass of it), a None or a string included, so
# a caller seeding a search catches one exception type. Strings are never converted because a unit suffix
# would be lost silently.
def number(name, value, error=ValueError):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{name} must be finite, got {value!r}")
    return value


def positive(name, value, error=ValueError):
    value = number(name, value, error)
    if value <= 0:
        raise error(f"{name} must be positive, got {value!r}")
    return value


def non_negative(name, value, error=ValueError):
    value = number(name, value, error)
    if value < 0:
        raise error(f"{name} must not be negative, got {value!r}")
    return value


def between_0_and_1(name, value):
    value = number(name, value)
    if not 0.0 < value < 1.0:
        raise ValueError(f"{name} must lie strictly between 0 and 1, got {value!r}")
    return value
