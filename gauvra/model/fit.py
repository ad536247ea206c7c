import numpy as np

from gauvra.errors import MeasureError
from gauvra.wrdata import read_wrdata

VCM = 1.1  # V
FULL_SCALE = 0.4  # V, differential peak of the hd3 row's tone
MIN_SWEEP_POINTS = 9
ORDER = 5  # polynomial order of every DC fit, so the fifth-order part does not leak into the cubic


def sweep(folder, name, names=("x", "y")):
    """Both halves of a sweep that starts at rest, as one curve in ascending order of x."""
    low = read_wrdata(folder / f"{name}_low.dat", ("v-sweep",) + tuple(names), MIN_SWEEP_POINTS)
    high = read_wrdata(folder / f"{name}_high.dat", ("v-sweep",) + tuple(names), MIN_SWEEP_POINTS)
    curve = {key: np.concatenate([low[key][::-1], high[key][1:]]) for key in low}
    order = np.argsort(curve[names[0]])
    return {key: value[order] for key, value in curve.items()}


def odd_fit(x, y, span, what):
    """Coefficients c0..c5 of y(x) over |x| <= span. The sweep must reach span on both sides."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError(f"{what}: x and y differ in shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: sweep holds NaN or infinite points")
    if not span > 0:
        raise MeasureError(f"{what}: fit span {span} must be positive")
    if x.min() > -0.99 * span or x.max() < 0.99 * span:
        raise MeasureError(f"{what}: sweep covers {x.min():.4g} to {x.max():.4g}, "
                           f"short of plus and minus {span:.4g} (truncated run?)")
    inside = np.abs(x) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 4 * ORDER:
        raise MeasureError(f"{what}: {np.count_nonzero(inside)} points inside the fit span, "
                           f"at least {4 * ORDER} needed")
    scale = span
    coefficients = np.polynomial.polynomial.polyfit(x[inside] / scale, y[inside], ORDER)
    coefficients = coefficients / scale ** np.arange(ORDER + 1)
    if coefficients[1] == 0:
        raise MeasureError(f"{what}: no slope at rest")
    return coefficients


def cubic_ratio(x, y, span, what):
    """Slope at rest and third-order coefficient over slope (1/V^2)."""
    coefficients = odd_fit(x, y, span, what)
    return coefficients[1], coefficients[3] / coefficients[1]


def surface(x, u, y, x_span, u_span, what, order=ORDER):
    """Coefficients c[i, j] of y = sum c[i, j] x^i u^j with i + j <= order, over |x| <= x_span
    and |u| <= u_span. The sweeps must reach both spans on both sides."""
    x, u, y = (np.asarray(values, dtype=float) for values in (x, u, y))
    if not x.shape == u.shape == y.shape or x.ndim != 1:
        raise MeasureError(f"{what}: x, u and y differ in shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: sweep holds NaN or infinite points")
    for values, span, name in ((x, x_span, "x"), (u, u_span, "u")):
        if values.min() > -0.99 * span or values.max() < 0.99 * span:
            raise MeasureError(f"{what}: {name} covers {values.min():.4g} to {values.max():.4g}, "
                               f"short of plus and minus {span:.4g} (truncated run?)")
    inside = (np.abs(x) <= x_span * (1 + 1e-9)) & (np.abs(u) <= u_span * (1 + 1e-9))
    terms = [(i, j) for i in range(order + 1) for j in range(order + 1) if i + j <= order]
    if np.count_nonzero(inside) < 2 * len(terms):
        raise MeasureError(f"{what}: {np.count_nonzero(inside)} points inside the fit spans, "
                           f"at least {2 * len(terms)} needed")
    design = np.column_stack([(x[inside] / x_span) ** i * (u[inside] / u_span) ** j for i, j in terms])
    solution, *_ = np.linalg.lstsq(design, y[inside], rcond=None)
    coefficients = np.zeros((order + 1, order + 1))
    for (i, j), value in zip(terms, solution):
        coefficients[i, j] = value / (x_span**i * u_span**j)
    if coefficients[1, 0] == 0:
        raise MeasureError(f"{what}: no slope at rest")
    return coefficients


def limited(v, reach):
    """A sense pair's output over its slope at rest, reach tanh(v / reach)."""
    return reach * np.tanh(np.asarray(v, dtype=float) / reach)


def sense_reach(swing, gain, span, what="CMFB sense"):
    """reach of limited() whose slope sech^2(swing / reach) best follows gain over its value at
    rest, for |swing| <= span."""
    swing, gain = np.asarray(swing, dtype=float), np.asarray(gain, dtype=float)
    if swing.shape != gain.shape or swing.ndim != 1:
        raise MeasureError(f"{what}: swing and gain differ in shape")
    if not (np.all(np.isfinite(swing)) and np.all(np.isfinite(gain))):
        raise MeasureError(f"{what}: sweep holds NaN or infinite points")
    if swing.min() > -0.99 * span or swing.max() < 0.99 * span:
        raise MeasureError(f"{what}: swing covers {swing.min():.4g} to {swing.max():.4g}, "
                           f"short of plus and minus {span:.4g} (truncated run?)")
    rest = gain[np.argmin(np.abs(swing))]
    if not rest > 0:
        raise MeasureError(f"{what}: common-mode gain {rest:.4g} S at rest does not oppose the "
                           "common mode")
    inside = np.abs(swing) <= span * (1 + 1e-9)
    ratio = gain[inside] / rest

    def error(reach):
        return float(np.sum((ratio - 1 / np.cosh(swing[inside] / reach) ** 2) ** 2))

    reaches = np.geomspace(0.01, 10, 601)
    best = reaches[int(np.argmin([error(reach) for reach in reaches]))]
    fine = np.linspace(best / 1.02, best * 1.02, 201)
    return float(fine[int(np.argmin([error(reach) for reach in fine]))]), float(rest)


def sense_square(rise, swing, reach):
    """Square-law term of the sense pairs that holds the output common mode rise above vcm when
    the pins swing by plus and minus swing: (P(rise + swing) + P(rise - swing)) / 2 +
    square (P(rise + swing)^2 + P(rise - swing)^2) / 2 = 0 with P = limited(., reach)."""
    high, low = limited(rise + swing, reach), limited(rise - swing, reach)
    return float(-(high + low) / (high**2 + low**2))


def transfer(vid, vout, outp, outn=None, small=0.1, full_scale=FULL_SCALE, vcm=VCM):
    """DC gain, cubic on the output (1/V^2), the clip levels of an output pin about vcm and,
    with outn, the rise of the output common mode over the square of each pin's swing (1/V)."""
    vid, vout, outp = (np.asarray(values, dtype=float) for values in (vid, vout, outp))
    outn = 2 * vcm - outp if outn is None else np.asarray(outn, dtype=float)
    if not vid.shape == vout.shape == outp.shape == outn.shape or vid.size < MIN_SWEEP_POINTS:
        raise MeasureError("transfer: too few points or columns of unequal length")
    order = np.argsort(vout)
    vid, vout, outp, outn = vid[order], vout[order], outp[order], outn[order]

    # GAIN AND CUBIC
    # The curve is fitted as vid against vout, because vout is spaced evenly and
    # vid is not. Inverting the series gives the gain and the output cubic.
    inverse = odd_fit(vout, vid, small, "transfer near rest")
    gain = 1 / inverse[1]
    curve = odd_fit(vout, vid, full_scale, "transfer over full scale")
    cubic = -curve[3] * gain
    common = odd_fit(vout, (outp + outn) / 2, full_scale, "output common mode")
    at_full = np.polynomial.polynomial.polyval([-full_scale, full_scale], common)

    # SWING
    # Both ends of the sweep must lie past the clip, where the output no
    # longer follows the input.
    slope = np.gradient(vout, vid)
    if not (slope[0] < gain / 100 and slope[-1] < gain / 100):
        raise MeasureError("transfer: the sweep ends before the output clips on both sides")
    # a pin swings by half the differential output
    return {"gain": gain, "transfer_cubic": cubic, "cm_rise": 4 * common[2],
            "cm_rise_full": float(np.mean(at_full) - common[0]),
            "swing_high": float(outp.max() - vcm), "swing_low": float(outp.min() - vcm)}


def open_loop(freq, response, band=(200e3, 2e6)):
    """GBW from the -20 dB a decade part, then the second pole from the phase at unity gain."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 16 or np.any(np.diff(freq) <= 0):
        raise MeasureError("open loop: frequency grid is short or not ascending")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError("open loop: no points in the GBW band")
    gbw = float(np.median(np.abs(response[inside]) * freq[inside]))

    magnitude = np.abs(response)
    cross = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not cross.size:
        raise MeasureError("open loop: gain never falls through 1 in the sweep")
    k = cross[0]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    unity = np.exp(np.log(freq[k]) + share * np.log(freq[k + 1] / freq[k]))
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase_unity = phase[k] + share * (phase[k + 1] - phase[k])
    excess = -phase_unity - 90
    if not 0 < excess < 90:
        raise MeasureError(f"open loop: phase {phase_unity:.1f} deg at unity gain is not "
                           "that of a two-pole amplifier")
    return {"gbw": gbw, "unity": unity, "phase_margin": 180 + phase_unity,
            "pole2": unity / np.tan(np.radians(excess))}


def at_band(freq, values, band=(500e3, 2e6)):
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no points in the band")
    return float(np.median(np.asarray(values)[inside]))


def noise(freq, density):
    """White level (V^2/Hz) and flicker level at 1 Hz (V^2) of an input-referred density."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.size < 8 or not np.all(power > 0):
        raise MeasureError("noise: too few points or a zero density")
    weight = 1 / power
    design = np.column_stack([np.ones_like(freq), 1 / freq]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, power * weight, rcond=None)
    if not (white > 0 and flicker >= 0):
        raise MeasureError(f"noise: fit gives white {white:.3g} and flicker {flicker:.3g}")
    return {"noise_white": float(white), "noise_flicker": float(flicker)}


def integrated(noise_white, noise_flicker, low=1e3, high=2e6):
    return float(np.sqrt(noise_white * (high - low) + noise_flicker * np.log(high / low)))
