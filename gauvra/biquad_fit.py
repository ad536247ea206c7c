import numpy as np

from gauvra.errors import MeasureError
from gauvra.sweep import checked

FIT_SPAN = 3.0  # fit below this multiple of the band edge
MIN_FIT_POINTS = 8


def band_edge(freq, magnitude):
    """Frequency in Hz where the magnitude first falls 3 dB below its value at the lowest frequency."""
    freq, magnitude = _checked(freq, magnitude)
    gain = 20 * np.log10(magnitude)
    level = gain[0] - 3.0
    below = np.flatnonzero(gain < level)
    if below.size == 0:
        raise MeasureError(f"no -3 dB point up to {freq[-1]:.4g} Hz")
    upper = below[0]
    if upper == 0:
        raise MeasureError("the response is already 3 dB down at the first point")
    lower = upper - 1
    fraction = (gain[lower] - level) / (gain[lower] - gain[upper])
    log_freq = np.log(freq[[lower, upper]])
    return float(np.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0])))


def second_order_fit(freq, magnitude, span=FIT_SPAN):
    """Pole frequency f0 in Hz, Q and DC gain of the low-pass that best fits the magnitude.

    For H = K / (1 - x^2 + j x / Q) with x = f / f0, 1 / |H|^2 is a quadratic
    in f^2, so the fit is linear. Each point is weighted by |H|^2 so that every
    point counts by its relative error.
    """
    freq, magnitude = _checked(freq, magnitude)
    edge = band_edge(freq, magnitude)
    inside = freq < span * edge
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        raise MeasureError(f"fewer than {MIN_FIT_POINTS} points below {span:g} times the band edge")
    f2 = (freq[inside] / edge) ** 2
    power = magnitude[inside] ** 2

    # WEIGHTED LINEAR FIT
    basis = np.column_stack([np.ones_like(f2), f2, f2 ** 2]) * power[:, None]
    target = np.ones_like(f2)
    (a0, a1, a2), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if a0 <= 0 or a2 <= 0:
        raise MeasureError("the magnitude does not fit a second-order low-pass")

    x0 = (a0 / a2) ** 0.25
    inverse_q2 = a1 / a0 * x0 ** 2 + 2
    if inverse_q2 <= 0:
        raise MeasureError("the fitted Q is not real")
    return {"f0": float(x0 * edge), "q": float(1 / np.sqrt(inverse_q2)),
            "gain": float(1 / np.sqrt(a0)), "band_edge": edge}


def _checked(freq, magnitude):
    freq, magnitude = checked(freq, magnitude, "magnitude")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude must be positive")
    return freq, magnitude
