import math
from dataclasses import dataclass

import cvxpy as cp

from gauvra.sizer import SizerError
from gauvra.sizer.devices import (BIN_MARGIN, FOLD_SHARE, GROUPS, MIN_MIRROR_WIDTH, REFERENCE_CURRENT, REFERENCE_TRIM,
                                  geometry)
from gauvra.sizer.fit import INTRINSIC
from gauvra.sizer.kit import BOLTZMANN, HOT, NOISE_BAND, gamma_at

# BUDGETS OF THE OTA IN PLACE
GAIN_MIN = 10 ** (70 / 20)
UGF_MIN = 42e6  # Hz, differential loop at the slow corner
PM_MIN = {"tt": 60.0, "ff": 60.0, "ss": 60.0}  # deg
NOISE_MAX = 11.5e-6  # Vrms differential, 1 kHz to 2 MHz at 85 C

# HEADROOM AND SLEW
VCM = 1.1
SWING = 0.25  # V each side, full scale with the stretch allowance
SLEW_MIN = 2 * 2 * math.pi * 2e6 * SWING  # V/s, twice the steepest slope of a full-swing tone at 2 MHz
SUPPLY = {"ss": 1.62, "ff": 1.98}
# Gate-drive shift against typical at 1 uA per square, a fixed margin since the
# operating point is typical
SHIFT = {"tt": {"n": 0.0, "p": 0.0}, "ss": {"n": 0.06, "p": 0.10}, "ff": {"n": -0.04, "p": -0.10}}
BIAS_SLACK = 2 * 0.025852  # V, bias-branch cascodes may sit at vdsat, not Vov = vdsat + 2 VT
# The threshold shifts above are averages, and a design sized onto them exactly
# put the NMOS reference cascode 22 mV into triode at ff_hot, so the cascodes
# under vbnc keep this much more than their overdrive at the fast corner.
CASCODE_MARGIN = 0.07  # V
REFERENCE_CASCODE_MARGIN = 0.12  # V, XMNBC also sees the 39 % higher bias current at ff_hot
# The fold reference cascode is held at 1.62 V with res low, where the bias
# current runs high. At ff and 85 C the lower mobility adds to it, while at ss
# and -40 C the higher mobility takes part of it back, so the overdrives of
# XMPF and XMNC are scaled by these factors against typical.
FOLD_OVERDRIVE = {"ss": 0.9, "ff": 1.25}
FOLD_CASCODE_MARGIN = 0.05  # V
# vbnc comes from a diode at a far higher overdrive than XMN7, so it falls
# about 30 mV more than the sinks need at -40 C.
SINK_MARGIN = 0.04  # V

# CMFB
CMFB_GM_MIN = 0.4e-3  # S a folding node
CMFB_VOV_MIN = 0.13  # V, the hand design's overdrive, which sets its linear range

# BOUNDS AND WEIGHTS
CC_MIN = 0.3e-12
RZ_MIN_LENGTH = 1.0  # um of res_high_po
AREA_WEIGHT = 1e-10  # A per um2, a tie-breaker only
TRUST = 1.3  # largest change of any variable in one iteration
ROUNDING_SHARE = 0.02
ROUNDING_DEGREES = 1.0
FINAL_SHARE = 0.005
FINAL_DEGREES = 0.3
ELASTIC_PENALTY = 30  # exponent on each slack while the program is infeasible


@dataclass
class Row:
    name: str
    kind: str  # "design", "bound" or "trust"
    groups: tuple
    constraint: object
    dual: float = 0.0


CURRENT_VARIABLES = ("nb", "pb", "nr", "nt", "n9", "ncm", "n3", "pr", "lf", "lr", "pc", "n13")  # every x key that currents() reads


def currents(ratios, x):
    """Drain current of every group from the finger counts and the ratio factors.

    Mirrors carry their ratio factor (Yu, eq. 25). Every other device carries
    a factor of its branch current, near 1, for leakage and the CMFB split.
    """
    unit_n = REFERENCE_CURRENT / x["nb"]
    unit_p = REFERENCE_CURRENT / x["pb"]
    current = {name: ratios[name] * REFERENCE_CURRENT for name in ("xmnb", "xmpb", "xmnbc", "xmpbc")}
    current["xmnf"] = ratios["xmnf"] * x["nr"] * unit_n
    current["xmt"] = ratios["xmt"] * x["nt"] * unit_n
    current["xmn9"] = ratios["xmn9"] * x["n9"] * unit_n
    current["xmtcm"] = ratios["xmtcm"] * x["ncm"] * unit_n
    for name in ("xmpf", "xmnfc", "xmpfc"):
        current[name] = ratios[name] * current["xmnf"]
    current["xmp3"] = ratios["xmp3"] * x["n3"] * current["xmpf"] / x["pr"] * x["lf"] / x["lr"]
    current["xmpc"] = ratios["xmpc"] * x["pc"] * unit_p
    current["xmp13"] = ratios["xmp13"] * x["n13"] * unit_p
    current["xm1"] = ratios["xm1"] * current["xmt"] / 2
    current["xmp5"] = ratios["xmp5"] * current["xmn9"]
    current["xmn7"] = ratios["xmn7"] * current["xmn9"]
    current["xmn11"] = ratios["xmn11"] * current["xmp13"]
    current["xmnc"] = ratios["xmnc"] * current["xmpc"]
    current["xma2"] = ratios["xma2"] * current["xmtcm"] / 2
    current["xma1"] = ratios["xma1"] * current["xmtcm"]
    return current


def supply_current(current):
    return (2 * current["xmp3"] + 2 * current["xmp13"] + 2 * current["xma1"] + current["xmpc"] + current["xmpf"]
            + 2 * REFERENCE_CURRENT)


class Devices:
    """Monomial parameters of every group at sizes x, from the fits (Yu, eqs. 5 to 13)."""

    def __init__(self, fits, ratios, x):
        self.fits = fits
        self.x = x
        self.size = geometry(x)
        self.current = currents(ratios, x)

    def gm(self, group):
        """Eq. 5 at the fitted point, carried to x with the local inversion exponent.

        The factor (1 + rho) stands in the numerator under the root, as eqs. 2
        and 4 give it, so that eq. 8 returns the simulated gm at the fitted point.
        """
        fit = self.fits[group]
        width, length, _ = self.size[group]
        rho = fit.rho
        factor = (1 + rho / 2) / (1 + rho) ** 2 * math.sqrt(2 * fit.kp * (1 + rho) / fit.alpha)
        fitted = factor * math.sqrt(fit.current * fit.width / fit.length)
        aspect = width / length / (fit.width / fit.length)
        return fitted * (self.current[group] / fit.current) ** (1 - fit.exponent) * aspect ** fit.exponent

    def vov(self, group):
        """Eq. 6 at the fitted point, carried to x with the same exponent."""
        fit = self.fits[group]
        width, length, _ = self.size[group]
        fitted = fit.kv * math.sqrt(2 * fit.alpha * (1 + fit.rho) * fit.current * fit.length / (fit.kp * fit.width))
        density = self.current[group] * length / width / (fit.current * fit.length / fit.width)
        return fitted * density ** fit.exponent

    def vgs(self, group, corner="tt"):
        """Extrapolated threshold plus overdrive, as a constant term and a monomial."""
        fit = self.fits[group]
        return [fit.vt + SHIFT[corner][fit.kind], self.vov(group)]

    def gds(self, group):
        # lambda_d scales as 1/L about the fitted length (Maghami and others, Section IV.A)
        fit = self.fits[group]
        return fit.lam * self.current[group] * fit.length / self.size[group][1]

    def alpha(self, group):
        return self.fits[group].alpha

    def component(self, group, key):
        """One capacitance term of the device at x, signed as BSIM4 gives it."""
        width, length, _ = self.size[group]
        factor = self.fits[group].caps[key]
        return factor * width * length if key in INTRINSIC else factor * width

    def gate(self, group):
        """Gate capacitance to every other terminal, a posynomial."""
        return self._positive(group, ("cgg", "cgso", "cgdo", "cgbo"))

    def drain(self, group):
        return self._positive(group, ("cdd", "cgdo", "capbd"))

    def _positive(self, group, keys):
        """Sum of the positive terms among keys; BSIM4 can give an intrinsic term near zero of either sign."""
        width, length, _ = self.size[group]
        terms = []
        for key in keys:
            factor = self.fits[group].caps[key]
            if factor > 0:
                terms.append(factor * width * length if key in INTRINSIC else factor * width)
        return sum(terms)


def first_stage_conductance(dev, helper):
    fold = dev.gds("xm1") + dev.gds("xmp3") + helper["gds"] + 2 * dev.gds("xma2")
    up = fold * dev.gds("xmp5") / (dev.gm("xmp5") * dev.alpha("xmp5"))
    down = dev.gds("xmn7") * dev.gds("xmn9") / (dev.gm("xmn7") * dev.alpha("xmn7"))
    return up + down


def noise_power(dev, helper, kit):
    """Input-referred differential noise power from 1 kHz to 2 MHz at 85 C (Yu, Section III.5)."""
    low, high = NOISE_BAND
    temperature = HOT + 273.15
    reference = dev.gm("xm1") * kit["n"]["gm_hot_ratio"]
    total = 0
    for group, count in (("xm1", 1), ("xmp3", 1), ("xmn9", 1), ("xma2", 2)):
        fit = dev.fits[group]
        figures = kit[fit.kind]
        gamma = gamma_at(figures, fit.vdsat)
        gm = dev.gm(group) * figures["gm_hot_ratio"]
        width, length, _ = dev.size[group]
        band = flicker_band(figures["af"])
        thermal = 4 * BOLTZMANN * temperature * gamma * gm / reference ** 2 * (high - low)
        flicker = figures["kf"] / (width * length) * band * gm ** 2 / reference ** 2
        total = total + count * (thermal + flicker)
    total = total + helper["noise_gm2"] / reference ** 2
    return 2 * total


def flicker_band(exponent):
    """Integral of f^-exponent over the noise band."""
    low, high = NOISE_BAND
    if abs(1 - exponent) < 1e-6:
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def condense(terms, values):
    """Monomial that touches the posynomial sum(terms) at the point where they take values."""
    if any(value <= 0 for value in values):
        raise SizerError(f"condensation of a sum with a term that is not positive ({values})")
    total = sum(values)
    result = 1.0
    for term, value in zip(terms, values):
        weight = value / total
        result = result * (term / weight) ** weight
    return result


def linear(variables, point, gradient, headroom):
    """Monomial form of value(x0) + gradient . log(x / x0) >= limit, with headroom = value(x0) - limit."""
    monomial = 1.0
    for name, slope in gradient.items():
        if name in variables and abs(slope) > 1e-9:
            monomial = monomial * (variables[name] / point[name]) ** (-slope)
    if isinstance(monomial, float):
        return None
    return monomial <= math.exp(headroom)


class Program:
    """One geometric program of the sequence, built about the point x0."""

    def __init__(self, fits, ratios, x0, free, kit, cases, loops, bins, helper, trust=TRUST, rounding=False):
        self.free = list(free)
        # Before the fingers are whole the budgets carry a little extra, so that
        # rounding the currents does not leave the program infeasible. After it a
        # smaller margin covers the last first-order step of the loop figures.
        share = ROUNDING_SHARE if rounding else FINAL_SHARE
        degrees = ROUNDING_DEGREES if rounding else FINAL_DEGREES
        self.variables = {name: cp.Variable(pos=True, name=name) for name in self.free}
        fixed = {name: value for name, value in x0.items() if name not in self.variables}
        x = {**fixed, **self.variables}
        point = dict(x0)
        self.point = point
        dev = Devices(fits, ratios, x)
        dev0 = Devices(fits, ratios, point)
        self.rows = []
        cc = x["cc"]

        def add(name, kind, groups, constraint):
            self.rows.append(Row(name, kind, tuple(groups), constraint))

        # FOLD CURRENT BALANCE
        if "lf" in self.variables and "nt" in self.variables:
            add("fold reference length", "bound", ("xmpf",), x["lf"] == x["lr"])
        elif "lf" in self.variables:
            add("fold reference trim, lower", "bound", ("xmpf",), 1 - REFERENCE_TRIM <= x["lf"] / x["lr"])
            add("fold reference trim, upper", "bound", ("xmpf",), x["lf"] / x["lr"] <= 1 + REFERENCE_TRIM)
        if any(name in self.variables for name in ("nt", "n9", "n3", "lf")):
            cmfb = dev.current["xmtcm"]  # half of the two vcm-side tails
            add("fold current balance", "design", ("xmt", "xmn9", "xmtcm", "xmp3", "xmnf"),
                (dev.current["xmt"] / 2 + dev.current["xmn9"] + cmfb) / ((1 + FOLD_SHARE) * dev.current["xmp3"]) <= 1)

        # DC GAIN
        gy = first_stage_conductance(dev, helper)
        output_devices = ("xm1", "xmp3", "xmp5", "xmn7", "xmn9", "xmn11", "xmp13")
        for ota in ("ota1", "ota2"):
            go = dev.gds("xmn11") + dev.gds("xmp13") + cases[(ota, "tt")]["gl"]
            add(f"dc gain {ota}", "design", output_devices,
                gy * go / (dev.gm("xm1") * dev.gm("xmn11")) <= 1 / GAIN_MIN)

        # LOOP IN PLACE
        # Phase margin and unity-gain frequency come from the whole half-circuit
        # loop at x0 and enter to first order in log x, which is a monomial.
        loop_devices = ("xm1", "xmp3", "xmp5", "xma2", "xmn7", "xmn11", "xmp13", "xma1", "cc", "rz")
        for (ota, corner), figures in loops.items():
            phase, slope = figures["pm"]
            row = linear(self.variables, point, slope, math.radians(phase - PM_MIN[corner] - degrees))
            if row is not None:
                add(f"phase margin {ota} {corner}", "design", loop_devices, row)
            if corner == "ss":
                frequency, slope = figures["ugf"]
                row = linear(self.variables, point, slope, math.log(frequency / UGF_MIN / (1 + share)))
                if row is not None:
                    add(f"unity loop gain {ota} ss", "design", ("xm1", "cc", "xmn11", "xmp5"), row)

        # SLEW RATE
        # The first stage delivers the sink current one way and half the tail the
        # other, and the second stage its load current into every output capacitance.
        add("slew rate, sink", "design", ("xmn9", "cc"), SLEW_MIN * cc / dev.current["xmn9"] <= 1)
        add("slew rate, tail", "design", ("xmt", "cc"), 2 * SLEW_MIN * cc / dev.current["xmt"] <= 1)
        load = max(network["cl"] + network["cf"] + sum(unit["farad"] for unit in network["units"])
                   for network in cases.values())
        output = dev.drain("xmn11") + dev.drain("xmp13") + dev.gate("xma1")
        add("slew rate, output", "design", ("xmp13", "xmn11", "xma1", "cc"),
            SLEW_MIN * (output + load + cc) / dev.current["xmp13"] <= 1)

        # NOISE
        add("noise", "design", ("xm1", "xmp3", "xmn9", "xma2"),
            noise_power(dev, helper, kit) <= (NOISE_MAX / (1 + share)) ** 2)

        # HEADROOM AT THE SLOW AND FAST CORNERS
        self._headroom(dev, dev0, add)

        # CMFB
        add("cmfb transconductance", "design", ("xma2", "xmtcm"), CMFB_GM_MIN / dev.gm("xma2") <= 1)
        add("cmfb linear range", "design", ("xma2",), CMFB_VOV_MIN / dev.vov("xma2") <= 1)

        # BOUNDS
        self._bounds(x, dev, bins, kit, add)
        for name, variable in self.variables.items():
            add(f"trust {name}", "trust", self.owners(name), variable <= trust * point[name])
            add(f"trust {name}", "trust", self.owners(name), point[name] / trust <= variable)

        # OBJECTIVE
        area = sum(len(GROUPS[name].instances) * width * length for name, (width, length, _) in dev.size.items())
        area = area + 2 * cc / (kit["mim"]["farad_per_um2"])
        self.supply = supply_current(dev.current)
        self.objective = self.supply + AREA_WEIGHT * area
        self.problem = cp.Problem(cp.Minimize(self.objective), [row.constraint for row in self.rows])

    @staticmethod
    def owners(name):
        owners = tuple(group for group, spec in GROUPS.items() if name in (spec.width, spec.length, spec.fingers))
        return owners or (name,)

    def _headroom(self, dev, dev0, add):
        def below(name, groups, small, large, large0=None):
            """sum(small) <= large, with large condensed at x0 where it is a sum (large0 its terms there)."""
            if large0 is None:
                if large <= 0:
                    raise SizerError(f"{name}: the available voltage {large:.3g} V is not positive")
                add(name, "design", groups, sum(small) / large <= 1)
            else:
                add(name, "design", groups, sum(small) / condense(large, [float(term) for term in large0]) <= 1)

        ss, ff = SUPPLY["ss"], SUPPLY["ff"]
        vgs = lambda device, group, corner="tt": device.vgs(group, corner)
        vbnc = lambda device, corner="tt": vgs(device, "xmnc", corner)

        # fold source: the folding node sits one PMOS Vsg above ground
        below("fold source vds ss", ("xmp3", "xmp5"),
              vgs(dev, "xmp5", "ss") + [dev.vov("xmp3")], ss)
        # PMOS cascode: its drain sits one NMOS Vgs up, at the first-stage output
        for corner in ("ss", "ff"):
            p5 = self.threshold(dev0, "xmp5", corner)
            n11 = self.threshold(dev0, "xmn11", corner)
            below(f"pmos cascode vds {corner}", ("xmp5", "xmn11"), [dev.vov("xmn11")], p5 - n11)
        # input pair drain above its tail at the fast corner
        below("input pair vds ff", ("xm1", "xmp5"), [VCM],
              vgs(dev, "xmp5", "ff") + [self.threshold(dev0, "xm1", "ff")],
              vgs(dev0, "xmp5", "ff") + [self.threshold(dev0, "xm1", "ff")])
        below("tail vds ss", ("xm1", "xmt"), vgs(dev, "xm1", "ss") + [dev.vov("xmt")], VCM)
        # sink and NMOS cascode under vbnc
        below("sink vds", ("xmn9", "xmn7", "xmnc"), vgs(dev, "xmn7") + [dev.vov("xmn9"), SINK_MARGIN], vbnc(dev),
              vbnc(dev0))
        right = [self.threshold(dev0, "xmn11", "ff") + self.threshold(dev0, "xmn7", "ff") - SHIFT["ff"]["n"]
                 - CASCODE_MARGIN, dev.vov("xmn11")]
        below("nmos cascode vds ff", ("xmn7", "xmn11", "xmnc"), vbnc(dev), right, [right[0], dev0.vov("xmn11")])
        below("second stage load vds ss", ("xmp13",), [dev.vov("xmp13")], ss - VCM - SWING)
        below("second stage vds", ("xmn11",), [dev.vov("xmn11")], VCM - SWING)

        # bias branches
        below("reference vds", ("xmnb", "xmnbc", "xmnc"), vgs(dev, "xmnbc") + [dev.vov("xmnb")], vbnc(dev), vbnc(dev0))
        right = [self.threshold(dev0, "xmnb", "ff") + self.threshold(dev0, "xmnbc", "ff") - SHIFT["ff"]["n"]
                 - REFERENCE_CASCODE_MARGIN, dev.vov("xmnb")]
        below("reference cascode vds ff", ("xmnbc", "xmnb", "xmnc"), vbnc(dev), right, [right[0], dev0.vov("xmnb")])
        below("vbnc source vds ss", ("xmpc", "xmnc"), vgs(dev, "xmnc", "ss") + [dev.vov("xmpc")], ss)
        for diode, cascode in (("xmpb", "xmpbc"), ("xmpf", "xmpfc")):
            below(f"{diode} reference vds ss", (diode, cascode), vgs(dev, cascode, "ss") + [dev.vov(diode)], ss)
            right = [self.threshold(dev0, cascode, "ff") + self.threshold(dev0, diode, "ff") + BIAS_SLACK,
                     dev.vov(diode)]
            below(f"{diode} reference cascode vds ff", (cascode, diode), [ff], right, [right[0], dev0.vov(diode)])

        # fold reference: XMNF hangs below the XMPF diode, its cascode between them
        below("fold reference vds ss", ("xmnf", "xmpf"), vgs(dev, "xmpf", "ss") + [dev.vov("xmnf")], ss)

        # XMNFC has pfold one XMPF drop below vdd on its drain and nfold one
        # XMNFC drop below vbnc on its source. Its margin follows the supply
        # one for one, so it is held at 1.62 V. The NMOS shifts of vbnc and
        # of XMNFC cancel.
        for corner, factor in FOLD_OVERDRIVE.items():
            fixed = (self.threshold(dev0, "xmpf", corner) + self.threshold(dev0, "xmnc", corner)
                     - self.threshold(dev0, "xmnfc", corner) + FOLD_CASCODE_MARGIN)
            below(f"fold reference cascode vds {corner}", ("xmnfc", "xmpf", "xmnc"),
                  [fixed, factor * dev.vov("xmpf"), factor * dev.vov("xmnc")], ss + BIAS_SLACK)
        below("cmfb tail vds ss", ("xma2", "xmtcm"), vgs(dev, "xma2", "ss") + [dev.vov("xmtcm")], VCM)

    @staticmethod
    def threshold(dev, group, corner):
        """Extrapolated threshold of a group at a corner, a constant."""
        fit = dev.fits[group]
        return fit.vt + SHIFT[corner][fit.kind]

    def _bounds(self, x, dev, bins, kit, add):
        margin_low, margin_high = 1 + BIN_MARGIN, 1 - BIN_MARGIN
        done = set()
        for name, group in GROUPS.items():
            owners = self.owners(group.length)
            if group.length in self.variables and group.length not in done:
                low, high = bins[group.length]
                add(f"L bin {low:g} to {high:g} um, lower", "bound", owners, low * margin_low <= x[group.length])
                add(f"L bin {low:g} to {high:g} um, upper", "bound", owners, x[group.length] <= high * margin_high)
                done.add(group.length)
            if group.width in self.variables:
                low, high = bins[(name, "w")]
                width = x[group.width] * group.scale
                add(f"W bin {low:g} to {high:g} um, lower", "bound", (name,), low * margin_low <= width)
                add(f"W bin {low:g} to {high:g} um, upper", "bound", (name,), width <= high * margin_high)
            # ngspice picks the bin of a device with fingers from its total width
            total = dev.size[name][0]
            if not isinstance(total, (int, float)):
                high = bins[(name, "w")][1]
                add(f"total W under {high:g} um", "bound", (name,), total <= high * margin_high)
            if group.family:
                if isinstance(total, (int, float)):
                    if total < MIN_MIRROR_WIDTH - 1e-9:
                        raise SizerError(f"{name}: mirror width {total:g} um is under {MIN_MIRROR_WIDTH:g} um")
                else:
                    add(f"mirror width {MIN_MIRROR_WIDTH:g} um", "bound", (name,), MIN_MIRROR_WIDTH <= total)
        for fingers in ("nt", "n9", "n3", "n13"):
            if fingers in self.variables:
                add("at least two fingers", "bound", self.owners(fingers), 2 <= x[fingers])
        if "cc" in self.variables:
            add("Cc minimum", "bound", ("cc",), CC_MIN <= x["cc"])
        if "rz" in self.variables:
            resistor = kit["resistor"]
            shortest = resistor["ohm_at_zero_length"] + resistor["ohm_per_um"] * RZ_MIN_LENGTH
            add(f"Rz of {RZ_MIN_LENGTH:g} um", "bound", ("rz",), shortest <= x["rz"])

    def solve(self):
        """Optimal sizes, or where the program is infeasible, the sizes of its elastic
        form, which pays for every relaxed design constraint (status "relaxed")."""
        try:
            status = self._run(self.problem)
        except SizerError:
            # Clarabel can stop without a verdict on a program that is barely
            # infeasible inside a small trust region, so the elastic form decides
            status = "solver failed"
        if status in (cp.OPTIMAL, cp.OPTIMAL_INACCURATE):
            for row in self.rows:
                dual = row.constraint.dual_value
                row.dual = float(abs(dual)) if dual is not None else 0.0
            self.relaxed = {}
            return {name: float(variable.value) for name, variable in self.variables.items()}, status

        problem, slack = self._elastic(self.objective)
        status = self._run(problem)
        if status not in (cp.OPTIMAL, cp.OPTIMAL_INACCURATE):
            raise SizerError(f"geometric program is infeasible, and so is its elastic form ({status}); "
                             f"bounds broken at its own point: {', '.join(self.broken()) or 'none'}")
        self.relaxed = {self.rows[index].name: float(variable.value) for index, variable in slack.items()
                        if variable.value > 1 + 1e-3}
        return {name: float(variable.value) for name, variable in self.variables.items()}, "relaxed"

    def broken(self):
        """The bound rows that the program's own point breaks."""
        for name, variable in self.variables.items():
            variable.value = self.point[name]
        return [row.name for row in self.rows if row.kind == "bound" and not row.constraint.value()]

    @staticmethod
    def _run(problem):
        try:
            problem.solve(gp=True, solver=cp.CLARABEL)
        except cp.error.SolverError as error:
            raise SizerError(f"geometric program: solver failed ({error})") from None
        return problem.status

    def _elastic(self, objective):
        slack = {}
        constraints = []
        for index, row in enumerate(self.rows):
            small, large = row.constraint.args
            if row.kind == "design":
                slack[index] = cp.Variable(pos=True, name=f"slack{index}")
                constraints += [small <= large * slack[index], 1 <= slack[index]]
            else:
                constraints.append(row.constraint)
        penalty = 1
        for variable in slack.values():
            penalty = penalty * variable ** ELASTIC_PENALTY
        return cp.Problem(cp.Minimize(objective * penalty), constraints), slack
