import numpy as np

from gauvra.errors import MeasureError


def checked(freq, values, name, kind=float):
    """A frequency sweep as arrays: one dimension, finite, frequency positive and rising."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=kind)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise MeasureError(f"frequency and {name} must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"frequency or {name} holds NaN or infinite points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return freq, values
