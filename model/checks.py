"""Argument checks shared by the model's modules, each raising the module's own error."""

import math

import numpy as np


def series(values, name, least, error):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise error(f"{name} must be numbers") from None
    if values.ndim != 1 or len(values) < least:
        raise error(f"{name} needs at least {least} values in one row")
    if not np.all(np.isfinite(values)):
        raise error(f"{name} holds non-finite values")
    return values


def positive(value, name, error):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise error(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise error(f"{name} must be finite and positive, got {value!r}")
    return value
