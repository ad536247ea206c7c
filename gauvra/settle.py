import numpy as np

from gauvra.errors import MeasureError


def settle_time(t, v, t_start, tol=0.02, *, final_window):
    """Time after t_start from which v stays within tol * |final| of its final value.

    The final value is the time-weighted mean over the last final_window seconds.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    if not (tol > 0 and final_window > 0):
        raise MeasureError("tolerance and final window must be positive")
    if t_start < t[0]:
        raise MeasureError(f"start {t_start:.4g} s is before the record begins at {t[0]:.4g} s")
    if t[-1] < t_start + final_window:
        raise MeasureError(
            f"record ends at {t[-1]:.4g} s, before start {t_start:.4g} s "
            f"plus the {final_window:.4g} s final window")

    # FINAL VALUE
    edge = t[-1] - final_window
    keep = t > edge
    window_time = np.concatenate(([edge], t[keep]))
    window_value = np.concatenate(([np.interp(edge, t, v)], v[keep]))
    area = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    final = area / final_window
    if final == 0:
        raise MeasureError("final value is 0, a relative band is undefined")
    band = tol * abs(final)

    # LAST EXIT FROM OUTSIDE THE BAND
    after = t > t_start
    time = np.concatenate(([t_start], t[after]))
    value = np.concatenate(([np.interp(t_start, t, v)], v[after]))
    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == value.size - 1:
        raise MeasureError(f"signal is outside the {tol:g} band at the end of the record")
    level = final + band if value[last] > final else final - band
    fraction = (value[last] - level) / (value[last] - value[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - t_start)
