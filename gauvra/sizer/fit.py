import math
from dataclasses import dataclass, replace

from gauvra.sizer import SizerError

THERMAL_VOLTAGE = 0.025852  # V at 27 C
# Intrinsic terms are the signed derivatives dQi/dVj of BSIM4, which scale with
# gate area. Overlap and junction terms come separately and scale with width.
INTRINSIC = ("cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "cdb", "csb")
EXTRINSIC = ("cgso", "cgdo", "cgbo", "capbd", "capbs")
OPERATING = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "vgs", "vds") + INTRINSIC + EXTRINSIC
GM_ID_MAX = 1 / THERMAL_VOLTAGE  # 1/V, weak inversion with a slope factor of 1
GM_ID_MIN = 1.0  # 1/V, well past any overdrive used here
LAMBDA_MAX = 1.0  # 1/V, gds/id of a device still in saturation
RHO_MAX = 10.0
FITTED = ("alpha", "rho", "kp", "kv", "lam", "vt", "exponent")
EXPONENT_MIN = 0.05


@dataclass(frozen=True)
class Fit:
    """Fitting parameters of one device at one operating point (Yu, Section III.3)."""
    kind: str
    width: float  # um, total
    length: float  # um
    current: float  # A
    gm: float
    alpha: float  # 1 + gmbs/gm
    rho: float  # velocity saturation
    kp: float  # A/V2
    kv: float
    lam: float  # gds/id at the fitted length
    vt: float  # extrapolated threshold, vgs - Vov
    caps: dict  # capacitance factors, per um2 of gate or per um of width
    vds: float
    vdsat: float
    exponent: float  # d log gm / d log(W/L) at fixed current, 0.5 in strong inversion


def _positive(name, label, value):
    if not value > 0:
        raise SizerError(f"{name}: {label} = {value:.4g} is not positive")


def fit_device(name, kind, width, length, op):
    """Fit k_p, k_v, lambda_d, alpha, rho, V_t and the capacitance factors (Yu, eqs. 5 to 13).

    op holds the ngspice operating point of the device with PMOS values taken
    positive. A point outside the range of a saturated device is refused.
    """
    missing = [key for key in OPERATING if key not in op]
    if missing:
        raise SizerError(f"{name}: operating point lacks {', '.join(missing)}")
    for key in OPERATING:
        if not math.isfinite(op[key]):
            raise SizerError(f"{name}: {key} is not finite")
    _positive(name, "W", width)
    _positive(name, "L", length)
    current, gm, gds = op["id"], op["gm"], op["gds"]
    for label in ("id", "gm", "gds", "vdsat", "vgs", "vds", "cgg", "cgso", "cgdo"):
        _positive(name, label, op[label])
    if op["gmbs"] < 0:
        raise SizerError(f"{name}: gmbs = {op['gmbs']:.4g} is negative")

    # PHYSICAL RANGE
    gm_id = gm / current
    if gm_id > GM_ID_MAX:
        raise SizerError(f"{name}: gm/id = {gm_id:.3g} /V is above the weak-inversion limit "
                         f"{GM_ID_MAX:.3g} /V (gm and gds swapped?)")
    if gm_id < GM_ID_MIN:
        raise SizerError(f"{name}: gm/id = {gm_id:.3g} /V is below {GM_ID_MIN:g} /V "
                         "(gm and gds swapped?)")
    lam = gds / current
    if lam > LAMBDA_MAX:
        raise SizerError(f"{name}: gds/id = {lam:.3g} /V is above {LAMBDA_MAX:g} /V, "
                         "out of saturation or gm and gds swapped")

    # CORE PARAMETERS
    alpha = 1 + op["gmbs"] / gm
    overdrive = op["vdsat"] + 2 * THERMAL_VOLTAGE
    # rho from the ratio of eqs. 5 and 6, zero where gm/id exceeds the square law
    ratio = gm * overdrive / (2 * current)
    rho = RHO_MAX if ratio <= 0.5 else min(max(2 * (1 - ratio) / (2 * ratio - 1), 0.0), RHO_MAX)
    aspect = width / length
    kp = gm ** 2 * alpha * (1 + rho) ** 3 / (2 * current * aspect * (1 + rho / 2) ** 2)
    kv = overdrive / math.sqrt(2 * alpha * current * (1 + rho) / (kp * aspect))

    # INVERSION LEVEL
    # Eq. 5 holds gm to sqrt(W/L), which a device in moderate or weak inversion
    # does not follow. The inversion coefficient from gm/id, with alpha as the
    # slope factor, gives the local exponent, so a wide device is not overrated.
    spread = 2 / (gm_id * alpha * THERMAL_VOLTAGE) - 1
    if spread <= 1:
        exponent = EXPONENT_MIN
    else:
        inversion = (spread ** 2 - 1) / 4
        exponent = min(max(2 * inversion / (spread * (1 + spread)), EXPONENT_MIN), 0.5)

    # CAPACITANCE FACTORS (eqs. 11 to 13)
    caps = {key: op[key] / (width * length) for key in INTRINSIC}
    caps.update({key: op[key] / width for key in EXTRINSIC})
    return Fit(kind=kind, width=width, length=length, current=current, gm=gm, alpha=alpha, rho=rho,
               kp=kp, kv=kv, lam=lam, vt=op["vgs"] - overdrive, caps=caps, vds=op["vds"],
               vdsat=op["vdsat"], exponent=exponent)


def damp(old, new, step):
    """Damped update of every fitted parameter (Yu, eq. 24), 0 < step <= 1."""
    if not 0 < step <= 1:
        raise SizerError(f"update step {step} is not in (0, 1]")
    if old is None:
        return new
    moved = {key: getattr(old, key) + step * (getattr(new, key) - getattr(old, key)) for key in FITTED}
    moved["caps"] = {key: old.caps[key] + step * (value - old.caps[key]) for key, value in new.caps.items()}
    return replace(new, **moved)
