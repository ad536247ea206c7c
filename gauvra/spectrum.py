import numpy as np

from gauvra.errors import MeasureError

MIN_POINTS_PER_PERIOD = 8


def _window(t, v, freq, cycles, points):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    if not (np.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency {freq} must be positive")
    if not float(cycles).is_integer() or cycles < 1:
        raise MeasureError(f"window of {cycles} periods must be a whole number, at least 1")
    cycles = int(cycles)

    # WINDOW
    period = 1.0 / freq
    width = cycles * period
    start = t[-1] - width
    # rounding of t[-1] - width must not reject a record exactly one window long
    if start < t[0] - 1e-9 * width:
        raise MeasureError(
            f"record of {t[-1] - t[0]:.4g} s is shorter than the {width:.4g} s window")
    first = max(np.searchsorted(t, start, side="right") - 1, 0)
    step = np.max(np.diff(t[first:]))
    if step > period / MIN_POINTS_PER_PERIOD:
        raise MeasureError(
            f"time step of {step:.4g} s in the window is more than 1/{MIN_POINTS_PER_PERIOD} "
            f"of the {period:.4g} s period at {freq:.4g} Hz")
    if points < MIN_POINTS_PER_PERIOD * cycles:
        raise MeasureError(f"{points} grid points are too few for {cycles} periods")

    grid = start + width * np.arange(points) / points
    return grid, np.interp(grid, t, v)


def tone(t, v, freq, cycles, points=4096):
    """Complex peak amplitude X of freq over the last cycles periods, v = |X| cos(2 pi freq t + angle X)."""
    grid, values = _window(t, v, freq, cycles, points)
    return 2.0 / points * np.sum(values * np.exp(-2j * np.pi * freq * grid))


def _db(ratio, what):
    if not ratio > 0:
        raise MeasureError(f"{what} is zero, no dB value")
    return 20.0 * np.log10(ratio)


def gain_db(t, vin, vout, freq, cycles, points=4096):
    source = abs(tone(t, vin, freq, cycles, points))
    if not source > 0:
        raise MeasureError(f"input holds no tone at {freq:.4g} Hz")
    return _db(abs(tone(t, vout, freq, cycles, points)) / source, f"output at {freq:.4g} Hz")


def harmonic_dbc(t, v, f0, k, cycles, points=4096):
    """Level of harmonic k relative to the fundamental f0, window of cycles periods of f0."""
    if not float(k).is_integer() or k < 2:
        raise MeasureError(f"harmonic {k} must be a whole number, at least 2")
    fundamental = abs(tone(t, v, f0, cycles, points))
    if not fundamental > 0:
        raise MeasureError(f"signal holds no tone at {f0:.4g} Hz")
    harmonic = abs(tone(t, v, k * f0, int(k) * cycles, points))
    return _db(harmonic / fundamental, f"harmonic {k}")


def mean_over(t, v, cycles, freq, points=4096):
    _, values = _window(t, v, freq, cycles, points)
    return float(np.mean(values))
