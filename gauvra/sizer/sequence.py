import json
import math
import time

from gauvra.sizer import SizerError, corners, stability, wiring
from gauvra.sizer.devices import (FINGER_GRID, FIXED_FINGERS, FOLD_SHARE, GROUPS, HELPERS, MIRROR_FINGERS, REFERENCE_CURRENT,
                                  REFERENCE_TRIM, START, TRIM_GRID, geometry, start_bins)
from gauvra.sizer.fit import EXTRINSIC, INTRINSIC, OPERATING, damp, fit_device
from gauvra.sizer.kit import BOLTZMANN, HOT, characterize, gamma_at
from gauvra.sizer.netlist import CMFB, OTA, ROOT, cards, size_of, write_bench
from gauvra.sizer.ngspice import Ngspice
from gauvra.sizer.program import (CURRENT_VARIABLES, PM_MIN, TRUST, UGF_MIN, VCM, Devices, Program, flicker_band,
                                  noise_power)
from gauvra.sizer.result import binding
from gauvra.sizer.settle import moved as moved_sizes
from gauvra.sizer.settle import settle

STEP = 1.0  # update step of eq. 24 (Yu); 0.8 was tried and settled slower on a higher current
TOLERANCE = 1e-3  # relative change of the objective that ends a phase
CORNER_REFRESH = 4  # iterations between corner runs
FINISH = 8  # iterations kept for the whole-finger phase
BALANCE_STEPS = 4
STATE_TOLERANCE = 0.05  # V of output common mode
TRUST_SHRINK = 0.5
TRUST_GROW = 1.25
TRUST_FLOOR = 1.02
# The whole-finger phase shrinks its steps until they are far below the 0.01 um
# grid, so that the rounded sizes do not follow the solver's last digits.
WHOLE_FINGER_FLOOR = 1.00005
WHOLE_FINGER_TRUST = 1.1
BALANCE = ("lr", "lf")  # held on the grid once the fingers are whole
WORK = ROOT / "build" / "sizer"
NODESET = {"outp": 1.1, "outn": 1.1, "x1.foldp": 1.24, "x1.foldn": 1.24, "x1.firstn": 0.74,
           "x1.firstp": 0.74, "x1.tail": 0.39, "x1.vbnc": 1.2, "x1.sinkp": 0.42, "x1.sinkn": 0.42,
           "x1.pfold": 0.62, "ibn": 0.63, "ibp": 0.62}
NODES = ("v(outp)", "v(outn)", "v(x1.foldp)", "v(x1.firstn)", "v(x1.tail)", "v(x1.vbnc)", "v(x1.sinkp)", "i(vdd)")


def _cmfb_instances():
    return set(cards(CMFB.read_text()))


def _kind(instance):
    for group in GROUPS.values():
        if instance in group.instances:
            return group.kind
    return "n"


def vector(instance, parameter, cmfb):
    path = f"x1.xcmfb.{instance.lower()}" if instance in cmfb else f"x1.{instance.lower()}"
    return f"@m.{path}.msky130_fd_pr__{_kind(instance)}fet_01v8[{parameter}]"


def parameters(x, kit):
    """ngspice parameters of the bench from the sizes."""
    values = {}
    for name, (width, length, fingers) in geometry(x).items():
        values[f"w_{name}"] = width
        values[f"l_{name}"] = length
        values[f"nf_{name}"] = fingers
    resistor, mim = kit["resistor"], kit["mim"]
    values["w_rz"] = resistor["width"]
    values["l_rz"] = (x["rz"] - resistor["ohm_at_zero_length"]) / resistor["ohm_per_um"]
    side = math.sqrt(x["cc"] / mim["farad_per_um2"]) - mim["side_offset"]
    values["w_cc"] = values["l_cc"] = side
    if values["l_rz"] <= 0 or side <= 0:
        raise SizerError(f"Rz = {x['rz']:.4g} Ohm or Cc = {x['cc']:.4g} F cannot be drawn")
    return values


def instance_groups():
    groups = {instance: name for name, group in GROUPS.items() for instance in group.instances}
    groups.update({"XRZP": "rz", "XRZN": "rz", "XCCP": "cc", "XCCN": "cc"})
    return groups


def read_op(session, instances, cmfb, stem):
    names = [vector(instance, parameter, cmfb) for instance in instances for parameter in OPERATING]
    values = session.values(names + list(NODES), stem)
    op = {instance: {parameter: values[vector(instance, parameter, cmfb).lower()] for parameter in OPERATING}
          for instance in instances}
    return op, {node: values[node] for node in NODES}


def check_state(voltages, where):
    """The bench must sit at its working point, not at one of the dead ones."""
    common = (voltages["v(outp)"] + voltages["v(outn)"]) / 2
    if abs(common - VCM) > STATE_TOLERANCE:
        raise SizerError(f"{where}: output common mode is {common:.3f} V, not the working point at {VCM} V")


def imbalance(op):
    """Folding-node current left over for the CMFB to steer, at the vcm-side nominal split."""
    current = lambda instance: op[instance]["id"]
    return ((1 + FOLD_SHARE) * current("XMP3") - current("XM1") - current("XM1H") - current("XMN9")
            - (current("XMTA2") + current("XMTB2")) / 2)


def fit_all(op, x, kit):
    size = geometry(x)
    fits = {}
    for name, group in GROUPS.items():
        width, length, _ = size[name]
        fits[name] = fit_device(group.instances[0], group.kind, width, length, op[group.instances[0]])
    return fits


def fit_ratios(op, x):
    """Ratio factors: actual current over the finger ratio for mirrors (Yu, eq. 25),
    and over the branch current for every other device."""
    unit_n = REFERENCE_CURRENT / x["nb"]
    unit_p = REFERENCE_CURRENT / x["pb"]
    current = lambda instance: op[instance]["id"]
    return {
        "xmnb": current("XMNB") / REFERENCE_CURRENT,
        "xmpb": current("XMPB") / REFERENCE_CURRENT,
        "xmnbc": current("XMNBC") / REFERENCE_CURRENT,
        "xmpbc": current("XMPBC") / REFERENCE_CURRENT,
        "xmnf": current("XMNF") / (x["nr"] * unit_n),
        "xmt": current("XMT") / (x["nt"] * unit_n),
        "xmn9": current("XMN9") / (x["n9"] * unit_n),
        "xmtcm": current("XMTA2") / (x["ncm"] * unit_n),
        "xmpf": current("XMPF") / current("XMNF"),
        "xmnfc": current("XMNFC") / current("XMNF"),
        "xmpfc": current("XMPFC") / current("XMNF"),
        "xmp3": current("XMP3") / (x["n3"] * current("XMPF") / x["pr"] * x["lf"] / x["lr"]),
        "xmpc": current("XMPC") / (x["pc"] * unit_p),
        "xmp13": current("XMP13") / (x["n13"] * unit_p),
        "xm1": current("XM1") / (current("XMT") / 2),
        "xmp5": current("XMP5") / current("XMN9"),
        "xmn7": current("XMN7") / current("XMN9"),
        "xmn11": current("XMN11") / current("XMP13"),
        "xmnc": current("XMNC") / current("XMPC"),
        "xma2": current("XMA2P") / (current("XMTA2") / 2),
        "xma1": current("XMA1") / current("XMTA1"),
    }


ROLES = {"m1": ("XM1", "xm1"), "m3": ("XMP3", "xmp3"), "m5": ("XMP5", "xmp5"), "m7": ("XMN7", "xmn7"),
         "m9": ("XMN9", "xmn9"), "m11": ("XMN11", "xmn11"), "m13": ("XMP13", "xmp13"), "a2": ("XMA2P", "xma2"),
         "a1": ("XMA1", "xma1")}
SIGNAL = ("gm", "gmbs", "gds") + INTRINSIC + EXTRINSIC


def helper_terms(op, helper_size, kit):
    """The start-up helper at one folding node, as constants."""
    device = op["XM1H"]
    figures = kit["n"]
    width, length, _ = helper_size
    fit = fit_device("XM1H", "n", width, length, device)
    gamma = gamma_at(figures, fit.vdsat)
    gm = device["gm"] * figures["gm_hot_ratio"]
    density = (4 * BOLTZMANN * (HOT + 273.15) * gamma / gm * 2e6
               + figures["kf"] / (width * length) * flicker_band(figures["af"]))
    return {"gds": device["gds"], "noise_gm2": gm ** 2 * density,
            "signal": {key: device[key] for key in SIGNAL}}


def small_signal(op, x, helper):
    """Device values of the loop from the simulated operating point."""
    signal = {role: {key: op[instance][key] for key in SIGNAL} for role, (instance, _) in ROLES.items()}
    signal.update({"mh": helper["signal"], "cc": x["cc"], "rz": x["rz"]})
    return signal


# CORNERS
# The sizer's bench runs at tt with ideal bias currents. The corners scale every
# device value by its own ratio between the corner and tt, both taken on the
# bias block, because the bias current itself moves by about 40 % at ff_hot.
CORNER_ROLES = {**{role: instance for role, (instance, _) in ROLES.items()}, "mh": HELPERS[0]}
SMALL = 1e-3  # a capacitance term under this share of cgg keeps its tt value at the corners


def corner_probes(cmfb):
    return [vector(instance, key, cmfb) for instance in CORNER_ROLES.values() for key in SIGNAL]


def corner_points(folder, x, kit, cmfb, last=None):
    """Device ratios and passives of every corner at sizes x, from one corner run each."""
    runs = corners.run(folder, parameters(x, kit), corner_probes(cmfb), None if last is None else last["guides"])
    typical = runs["tt"][0]
    ratios = {}
    for corner, (values, _, _) in runs.items():
        ratios[corner] = {}
        for role, instance in CORNER_ROLES.items():
            scale = abs(typical[vector(instance, "cgg", cmfb).lower()])
            ratios[corner][role] = {}
            for key in SIGNAL:
                base = typical[vector(instance, key, cmfb).lower()]
                value = values[vector(instance, key, cmfb).lower()]
                small = key not in ("gm", "gmbs", "gds") and abs(base) < SMALL * scale
                ratios[corner][role][key] = 1.0 if small or base == 0 or value / base <= 0 else value / base
    return {"ratios": ratios, "passives": {corner: passives for corner, (_, passives, _) in runs.items()},
            "guides": {corner: guides for corner, (_, _, guides) in runs.items()}}


def at_corner(signal, points, corner, kit):
    """Device values of the loop at a corner, with Cc and Rz as drawn on that corner's passives."""
    ratios, passives = points["ratios"][corner], points["passives"][corner]
    scaled = {role: {key: value * ratios[role][key] for key, value in signal[role].items()} for role in ratios}
    mim, resistor = kit["mim"], kit["resistor"]
    side = math.sqrt(signal["cc"] / mim["farad_per_um2"]) - mim["side_offset"]
    length = (signal["rz"] - resistor["ohm_at_zero_length"]) / resistor["ohm_per_um"]
    if corner == "tt":
        scaled.update({"cc": signal["cc"], "rz": signal["rz"]})
    else:
        scaled.update({"cc": stability.mim(passives, side, side), "rz": stability.poly(passives["resistor"], length)})
    return scaled


def loop_figures(signal, cases, points, kit, table):
    """Phase margin and unity-gain frequency of every case, and the DC gain of each OTA."""
    figures = {}
    for (ota, corner), network in cases.items():
        values = at_corner(signal, points, corner, kit)
        gain = stability.loop_gain(values, network, table)
        pm, ugf = stability.margin(stability.FREQUENCY, gain)
        figures[(ota, corner)] = {"pm": pm, "ugf": ugf, "dc_gain": stability.dc_gain(values, network)}
    return figures


def model_signal(dev, helper, x):
    """Device values of the loop from the fitted models at sizes x."""
    signal = {}
    for role, (_, group) in ROLES.items():
        gm = dev.gm(group)
        values = {"gm": gm, "gmbs": gm * (dev.alpha(group) - 1), "gds": dev.gds(group)}
        values.update({key: dev.component(group, key) for key in INTRINSIC + EXTRINSIC})
        signal[role] = values
    signal.update({"mh": helper["signal"], "cc": x["cc"], "rz": x["rz"]})
    return signal


def loop_slopes(figures, fits, ratios, x, helper, cases, free, points, kit, table, step=0.01):
    """Simulated phase margin and unity-gain frequency of every case, with their
    slopes against the log of every free variable, taken on the device models."""
    def model_figures(point):
        return loop_figures(model_signal(Devices(fits, ratios, point), helper, point), cases, points, kit, table)

    # The bias cascodes reach neither the loop nor any current, so their slopes are zero
    used = {"cc", "rz", *CURRENT_VARIABLES}
    for _, group in ROLES.values():
        used |= {GROUPS[group].width, GROUPS[group].length, GROUPS[group].fingers}
    slopes = {case: {"pm": {name: 0.0 for name in free}, "ugf": {name: 0.0 for name in free}} for case in cases}
    for name in [name for name in free if name in used]:
        up = {**x, name: x[name] * math.exp(step)}
        down = {**x, name: x[name] * math.exp(-step)}
        high, low = model_figures(up), model_figures(down)
        for case in cases:
            slopes[case]["pm"][name] = math.radians(high[case]["pm"] - low[case]["pm"]) / (2 * step)
            slopes[case]["ugf"][name] = math.log(high[case]["ugf"] / low[case]["ugf"]) / (2 * step)
    return {case: {"pm": (figures[case]["pm"], slopes[case]["pm"]),
                   "ugf": (figures[case]["ugf"], slopes[case]["ugf"])} for case in cases}


def meets_loop_budgets(figures, slack_degrees=0.05, slack_share=0.001):
    """Whether the simulated point already holds every phase margin and the slow unity-gain frequency."""
    for (_, corner), values in figures.items():
        if values["pm"] < PM_MIN[corner] - slack_degrees:
            return False
        if corner == "ss" and values["ugf"] < UGF_MIN * (1 - slack_share):
            return False
    return True


def damp_dict(old, new, step):
    if old is None:
        return dict(new)
    return {key: old[key] + step * (value - old[key]) for key, value in new.items()}


def round_fingers(x, ratios):
    """Whole fingers that keep the folding-node balance in whole units, and the fold source lengths on their grids."""
    # Rounding up keeps every current-driven constraint (slew, gain, noise) met.
    # The layout draws the tail, the sinks and the fold sources in finger pairs,
    # so their counts are even.
    rounded = dict(x)
    rounded["nt"] = max(2.0, 2 * math.ceil(x["nt"] / 2 - 1e-6))
    rounded["n9"] = max(2.0, 2 * math.ceil(x["n9"] / 2 - 1e-6))
    rounded["n13"] = max(2.0, float(math.ceil(x["n13"] - 1e-6)))
    # n3 carries half the tail, the sink and one CMFB tail, each weighted by its mirror factor
    needed = ratios["xmt"] * rounded["nt"] / 2 + ratios["xmn9"] * rounded["n9"] + ratios["xmtcm"] * x["ncm"]
    rounded["n3"] = 2.0 * round(needed * x["pr"] / (ratios["xmp3"] * ratios["xmnf"] * x["nr"]) / 2)
    rounded["lr"] = round(x["lr"] / FINGER_GRID) * FINGER_GRID
    rounded["lf"] = round(rounded["lr"] / TRIM_GRID) * TRIM_GRID
    return rounded


def common_mode_error(voltages):
    return (voltages["v(outp)"] + voltages["v(outn)"]) / 2 - VCM


def corner_common_mode(points):
    """Output common mode against vcm at each corner, on the bias block."""
    return {corner: guides["outp"] - VCM for corner, guides in points["guides"].items()}


def trim_balance(final, kit, cmfb, folder, points):
    """Step the length of XMPF on its grid while the worst corner's output common mode comes closer to vcm.

    One grid step of XMPF moves the fold sources by about 1 uA, or 6 mV of
    output common mode, and ss and ff sit about 13 mV apart, so the step is
    judged on the corner runs, not in the model. A longer XMPF gives the fold
    sources more current, which lowers the common mode.
    """
    points = corner_points(folder, final, kit, cmfb, points)
    errors = corner_common_mode(points)
    worst = max(abs(error) for error in errors.values())
    direction = math.copysign(TRIM_GRID, max(errors.values()) + min(errors.values()))
    steps = 0
    while steps < BALANCE_STEPS:
        trial = {**final, "lf": final["lf"] + direction}
        if abs(trial["lf"] / trial["lr"] - 1) > REFERENCE_TRIM:
            break
        trial_points = corner_points(folder, trial, kit, cmfb, points)
        trial_worst = max(abs(error) for error in corner_common_mode(trial_points).values())
        if trial_worst >= worst:
            break
        final, points, worst = trial, trial_points, trial_worst
        steps += 1
    return final, points, steps


def next_trust(trust, phase, history):
    """Shorter steps in the whole-finger phase, after a reversal of the objective,
    or on an infeasible step that follows a feasible one; longer otherwise."""
    reversal = len(history) > 2 and (
        (history[-1]["objective"] - history[-2]["objective"])
        * (history[-2]["objective"] - history[-3]["objective"]) < 0)
    lost = history[-1]["status"] == "relaxed" and any(entry["status"] != "relaxed" for entry in history[:-1])
    if phase == 2 or reversal or lost:
        trust = 1 + (trust - 1) * TRUST_SHRINK
    else:
        trust = min(TRUST, 1 + (trust - 1) * TRUST_GROW)
    return max(trust, WHOLE_FINGER_FLOOR if phase == 2 else TRUST_FLOOR)


class Bench:
    """The sizer's ngspice session with the kit figures, wiring, bins and instances that every step reads."""

    def __init__(self, folder, log):
        folder.mkdir(parents=True, exist_ok=True)
        self.folder = folder
        self.session = Ngspice(folder)
        self.kit = characterize(self.session, folder)
        log(f"kit at {HOT:g} C: n gamma {self.kit['n']['gamma']:.3g} kf {self.kit['n']['kf']:.3g} "
            f"af {self.kit['n']['af']:.3g}, p gamma {self.kit['p']['gamma']:.3g} kf {self.kit['p']['kf']:.3g} "
            f"af {self.kit['p']['af']:.3g}")
        self.table = wiring.load()
        self.bins = start_bins()
        self.cmfb = _cmfb_instances()
        ota_cards = cards(OTA.read_text())
        for helper in HELPERS:
            if helper not in ota_cards:
                raise SizerError(f"{OTA.name}: no start-up helper {helper}")
        self.helper_size = size_of(ota_cards[HELPERS[0]], HELPERS[0])
        self.instances = [instance for group in GROUPS.values() for instance in group.instances] + list(HELPERS)
        self.session.load(write_bench(folder, instance_groups(), parameters({**START, **FIXED_FINGERS}, self.kit),
                                      NODESET))
        self.points = None

    def simulate(self, x, stem, where):
        self.session.alter(parameters(x, self.kit))
        self.session.op()
        op, voltages = read_op(self.session, self.instances, self.cmfb, stem)
        check_state(voltages, where)
        return op, voltages

    def evaluate(self, x):
        """Operating point, corners, fits and loop figures at the sizes x, with no memory of earlier points."""
        op, voltages = self.simulate(x, "op_settle", "settling point")
        self.points = corner_points(self.folder, x, self.kit, self.cmfb, self.points)
        cases = stability.in_place(self.kit, self.points["passives"])
        helper = helper_terms(op, self.helper_size, self.kit)
        return {"op": op, "voltages": voltages, "points": self.points, "cases": cases, "helper": helper,
                "fits": fit_all(op, x, self.kit), "ratios": fit_ratios(op, x),
                "figures": loop_figures(small_signal(op, x, helper), cases, self.points, self.kit, self.table)}

    def program(self, state, x, trust, free):
        loops = loop_slopes(state["figures"], state["fits"], state["ratios"], x, state["helper"], state["cases"],
                            free, state["points"], self.kit, self.table)
        return Program(state["fits"], state["ratios"], x, free, self.kit, state["cases"], loops, self.bins,
                       state["helper"], trust=trust)


def whole_finger_free():
    """The variables of the whole-finger phase: every size but the finger counts and the fold balance."""
    return [name for name in START if name not in MIRROR_FINGERS + BALANCE]


def on_grid(bench, target, trust, log, where):
    """target snapped to the grid, sizes near a boundary settled by simulation (gauvra.sizer.settle)."""
    free = whole_finger_free()
    snapped, near, low = settle(target, bench.kit, bench.bins, bench.evaluate,
                                lambda state, point, width: bench.program(state, point, width, free))
    if near:
        log(f"{where}: {', '.join(near)} near a grid boundary, lower step kept for {', '.join(low) or 'none'}")
    return snapped


def size(iterations=40, folder=WORK, log=print, start=None, trust=None):
    """Size the OTA from the fixed start point and return what the result file holds.

    Phase 1 has every size free. Phase 2 holds whole finger counts and every
    size on its grid, and runs until the snapped sizes repeat at a simulated
    point that meets the loop budgets, or until the iteration count. Given a
    start point and a trust, only phase 2 runs, from that point.
    """
    if iterations < 2:
        raise SizerError("at least two iterations are needed")
    started = time.monotonic()
    bench = Bench(folder, log)
    kit, table, bins, cmfb = bench.kit, bench.table, bench.bins, bench.cmfb

    # ITERATION
    fits = ratios = whole = points = cases = None
    history = []
    previous = change = moved_now = None
    if start is None:
        x = {**START, **FIXED_FINGERS}
        free = list(START)
        phase, phase_one, trust, refreshed = 1, None, TRUST, 0
    else:
        x = on_grid(bench, start, trust, log, "start")
        free = whole_finger_free()
        phase, phase_one, refreshed = 2, 0, 0
    for iteration in range(1, iterations + 1):
        op, voltages = bench.simulate(x, "op", f"iteration {iteration}")
        if points is None or iteration - refreshed >= CORNER_REFRESH:
            points = corner_points(folder, x, kit, cmfb, points)
            cases = stability.in_place(kit, points["passives"])
            refreshed = iteration
        helper = helper_terms(op, bench.helper_size, kit)
        figures = loop_figures(small_signal(op, x, helper), cases, points, kit, table)
        # The simulated point is the answer once the snapped sizes repeat and it
        # holds the loop budgets, so it is kept rather than moved again
        if phase == 2 and moved_now == [] and meets_loop_budgets(figures):
            break

        # The last program's device models against this simulated point
        gm_error = None if fits is None else max(
            abs(Devices(fits, ratios, x).gm(name) / op[group.instances[0]]["gm"] - 1) for name, group in GROUPS.items())

        # Whole fingers start near the answer, so that phase takes the full update
        step = STEP if phase == 1 else 1.0
        fresh = fit_all(op, x, kit)
        last_fits, last_ratios = fits, ratios
        fits = {name: damp(None if fits is None else fits[name], fit, step) for name, fit in fresh.items()}
        ratios = damp_dict(ratios, fit_ratios(op, x), step)
        loops = loop_slopes(figures, fits, ratios, x, helper, cases, free, points, kit, table)
        program = Program(fits, ratios, x, free, kit, cases, loops, bins, helper, trust=trust, rounding=phase == 1)
        solution, status = program.solve()
        objective = float(program.objective.value)
        change = None if previous is None or status == "relaxed" else abs(objective - previous) / previous
        moved = max(abs(math.log(solution[name] / x[name])) for name in solution)
        history.append({"iteration": iteration, "phase": phase, "objective": objective, "status": status,
                        "supply_simulated": -voltages["i(vdd)"], "largest_gm_error": gm_error, "largest_move": moved,
                        "trust": trust, **{f"pm_{ota}_{corner}": figures[(ota, corner)]["pm"]
                                           for ota, corner in sorted(figures)}})
        if phase == 2:
            following = on_grid(bench, {**x, **solution}, trust, log, f"iteration {iteration}")
            moved_now = moved_sizes(x, following, kit)
        log(f"{iteration:3d} phase {phase} {status:9s} objective {objective * 1e3:.4f} mA, simulated "
            f"{-voltages['i(vdd)'] * 1e3:.4f} mA, pm ota2 tt/ss/ff {figures[('ota2', 'tt')]['pm']:.1f}/"
            f"{figures[('ota2', 'ss')]['pm']:.1f}/{figures[('ota2', 'ff')]['pm']:.1f} deg, "
            f"imbalance {imbalance(op) * 1e6:.2f} uA, move {moved:.1e}"
            + (f", change {change:.1e}" if change is not None else "")
            + (f", on the grid {len(moved_now)} sizes moved" if phase == 2 else "")
            + "".join(f", {name} x{factor:.3g}" for name, factor in program.relaxed.items()))
        x = following if phase == 2 else {**x, **solution}
        final_trust = trust
        trust = next_trust(trust, phase, history)
        previous = objective

        if phase == 1:
            whole = program
            if (change is not None and change < TOLERANCE) or iteration >= iterations - FINISH:
                # The fold balance is set here on the grid and held, so that the
                # whole-finger phase converges on the currents that are drawn
                x, points, steps = trim_balance(round_fingers(x, ratios), kit, cmfb, folder, points)
                log(f"whole fingers: {steps} trim steps of XMPF length, output common mode "
                    + ", ".join(f"{corner} {error * 1e3:+.1f} mV" for corner, error in corner_common_mode(points).items()))
                free = whole_finger_free()
                phase, phase_one = 2, iteration
                previous = change = None
                trust = min(trust, WHOLE_FINGER_TRUST)
                refreshed = 0
                x = on_grid(bench, x, trust, log, "whole fingers")
    else:
        raise SizerError(f"the snapped sizes did not repeat in {iterations} iterations")

    # BINDINGS
    # The last steps are held by the trust region, so the constraints that set
    # each size are read from one more program at the answer with the trust of
    # the whole-finger phase's first step. Its solution is not used.
    last = Program(fits, ratios, x, free, kit, cases, loop_slopes(figures, fits, ratios, x, helper, cases, free,
                                                                  points, kit, table),
                   bins, helper, trust=WHOLE_FINGER_TRUST)
    last.solve()

    log(f"final: imbalance {imbalance(op) * 1e6:.3f} uA, output common mode "
        + ", ".join(f"{corner} {error * 1e3:+.1f} mV" for corner, error in corner_common_mode(points).items()))
    measured = Devices(fit_all(op, x, kit), fit_ratios(op, x), x)
    return {
        "x": x, "size": geometry(x), "op": op, "voltages": voltages,
        "predicted": Devices(last_fits or fits, last_ratios or ratios, x), "kit": kit, "cases": cases, "points": points,
        "wiring": table, "figures": figures, "history": history,
        "iterations": len(history), "phase_one": phase_one, "change": change, "moved": moved,
        "final_trust": final_trust, "elapsed": time.monotonic() - started, "imbalance": imbalance(op),
        "noise": math.sqrt(noise_power(measured, helper, kit)),
        "attribution": {name: binding(last, name) for name in list(GROUPS) + ["cc", "rz"]},
        "finger_attribution": {} if whole is None else {
            name: binding(whole, name) for name, group in GROUPS.items() if group.fingers in MIRROR_FINGERS},
        "helper_size": bench.helper_size,
    }


def write_case(outcome, path):
    """The final point as a test case: sizes, operating point, kit figures, corners, networks and wiring."""
    case = {
        "x": outcome["x"], "op": outcome["op"], "kit": outcome["kit"], "helper_size": list(outcome["helper_size"]),
        "cases": {f"{ota}/{corner}": network for (ota, corner), network in outcome["cases"].items()},
        "points": outcome["points"], "wiring": [list(entry) for entry in outcome["wiring"]],
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(case, indent=1, sort_keys=True) + "\n")


def read_case(path):
    case = json.loads(path.read_text())
    case["cases"] = {tuple(key.split("/")): network for key, network in case["cases"].items()}
    case["wiring"] = [tuple(entry) for entry in case["wiring"]]
    return case
