import numpy as np

from gauvra.errors import MeasureError
from gauvra.sweep import checked


def middlebrook(tv, ti):
    """Loop gain from the voltage and current return ratios of a double injection.

    Both ratios are taken as positive at low frequency in a negative-feedback
    loop (Tv = -vy/vx, Ti = -iy/ix).
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"Tv has shape {tv.shape}, Ti has {ti.shape}")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("return ratio holds NaN or infinite points")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero, the loop gain is undefined")
    return (tv * ti - 1) / denominator


def phase_margin(freq, T):
    """Smallest phase margin in degrees over the falling unity crossings of T, with its frequency in Hz."""
    freq, T = checked(freq, T, "T", complex)
    magnitude = np.abs(T)
    if np.any(magnitude == 0):
        raise MeasureError("T is zero at some frequency")

    # WORST UNITY CROSSING
    # Inside the biquad the return ratio of one OTA can start near 180 deg, because
    # the other OTA, R3 and RQ form a loop of their own at low frequency. The margin
    # is therefore read from the phase at each crossing, wrapped into (-360, 0] deg,
    # so a flipped sign reads near -180 deg off and fails any limit.
    if magnitude[0] < 1:
        raise MeasureError(f"|T| is already below 1 at {freq[0]:.4g} Hz")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:.4g} Hz")
    phase = np.unwrap(np.angle(T))
    worst = None
    for lower in falls:
        upper = lower + 1
        log_magnitude = np.log(magnitude[[lower, upper]])
        fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
        log_freq = np.log(freq[[lower, upper]])
        unity = np.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
        crossing = np.degrees(phase[lower] + fraction * (phase[upper] - phase[lower]))
        wrapped = -((-crossing) % 360.0)
        margin = 180.0 + wrapped
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(unity))
    return worst
