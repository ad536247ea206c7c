import math
import time
from dataclasses import dataclass, field

from gauvra.sizer import SizerError, stability
from gauvra.sizer.devices import (FINGER_GRID, FIXED_FINGERS, GROUPS, HELPERS, MIRROR_FINGERS, REFERENCE_CURRENT,
                                  REFERENCE_TRIM, START, TRIM_GRID, geometry, start_bins)
from gauvra.sizer.fit import EXTRINSIC, INTRINSIC, OPERATING, damp, fit_device
from gauvra.sizer.kit import BOLTZMANN, HOT, characterize, gamma_at
from gauvra.sizer.netlist import CMFB, OTA, ROOT, cards, size_of, write_bench
from gauvra.sizer.ngspice import Ngspice
from gauvra.sizer.program import (PM_MIN, POLE_RATIO, TRUST, UGF_MIN, UGF_RATIO, VCM, Devices, Program,
                                  flicker_band, noise_power)
from gauvra.sizer.result import binding

STEP = 1.0  # damped update of every fitted parameter (Yu, eq. 24)
TOLERANCE = 1e-3  # relative change of the objective that ends a phase
FINISH = 8  # iterations kept for the whole-finger phase
BALANCE_TARGET = 0.5e-6  # A, half the folding-node budget of 1 uA
BALANCE_STEPS = 4
STATE_TOLERANCE = 0.05  # V of output common mode
TRUST_SHRINK = 0.5
TRUST_GROW = 1.25
TRUST_FLOOR = 1.02
WHOLE_FINGER_TRUST = 1.1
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
    return (current("XMP3") - current("XM1") - current("XM1H") - current("XMN9")
            - (current("XMTA2") + current("XMTB2")) / 2)


def fit_all(op, x, kit):
    size = geometry(x)
    fits = {}
    for name, group in GROUPS.items():
        width, length, _ = size[name]
        fits[name] = fit_device(group.instances[0], group.kind, width, length, op[group.instances[0]])
    return fits


def fit_ratios(op, x):
    """Mirror ratio factors, actual current over the finger ratio (Yu, eq. 25), and the branch splits."""
    unit_n = REFERENCE_CURRENT / x["nb"]
    unit_p = REFERENCE_CURRENT / x["pb"]
    current = lambda instance: op[instance]["id"]
    return {
        "xmnf": current("XMNF") / (x["nr"] * unit_n),
        "xmt": current("XMT") / (x["nt"] * unit_n),
        "xmn9": current("XMN9") / (x["n9"] * unit_n),
        "xmtcm": current("XMTA2") / (x["ncm"] * unit_n),
        "xmpc": current("XMPC") / (x["pc"] * unit_p),
        "xmp3": current("XMP3") / (x["n3"] * current("XMPF") / x["pr"] * x["lf"] / x["lr"]),
        "xmp13": current("XMP13") / (x["n13"] * unit_p),
        "xm1": current("XM1") / (current("XMT") / 2),
        "xmn11": current("XMN11") / current("XMP13"),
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


def loop_figures(signal, cases):
    """Phase margin and unity-gain frequency of every case, and the DC gain of each OTA."""
    figures = {}
    for (ota, corner), network in cases.items():
        gain = stability.loop_gain(signal, network)
        pm, ugf = stability.margin(stability.FREQUENCY, gain, UGF_RATIO[corner], POLE_RATIO[corner])
        figures[(ota, corner)] = {"pm": pm, "ugf": ugf, "dc_gain": stability.dc_gain(signal, network)}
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


def loop_slopes(figures, fits, ratios, x, helper, cases, free, step=0.01):
    """Simulated phase margin and unity-gain frequency of every case, with their
    slopes against the log of every free variable, taken on the device models."""
    def model_figures(point):
        return loop_figures(model_signal(Devices(fits, ratios, point), helper, point), cases)

    slopes = {case: {"pm": {}, "ugf": {}} for case in cases}
    for name in free:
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
    """Whole fingers that keep the folding-node balance in whole units."""
    # Rounding up keeps every current-driven constraint (slew, gain, noise) met
    rounded = dict(x)
    rounded["nt"] = max(2.0, 2 * math.ceil(x["nt"] / 2 - 1e-6))
    rounded["n9"] = max(2.0, float(math.ceil(x["n9"] - 1e-6)))
    rounded["n13"] = max(2.0, float(math.ceil(x["n13"] - 1e-6)))
    # n3 carries half the tail, the sink and one CMFB tail, each weighted by its mirror factor
    needed = ratios["xmt"] * rounded["nt"] / 2 + ratios["xmn9"] * rounded["n9"] + ratios["xmtcm"] * x["ncm"]
    rounded["n3"] = float(round(needed * x["pr"] / (ratios["xmp3"] * ratios["xmnf"] * x["nr"])))
    rounded["lf"] = x["lr"]
    return rounded


def round_sizes(x, kit):
    """Per-finger widths and lengths on the grid, and Cc and Rz as drawn."""
    rounded = dict(x)
    for group in GROUPS.values():
        for name in (group.width, group.length):
            rounded[name] = round(x[name] / FINGER_GRID) * FINGER_GRID
    rounded["lf"] = round(rounded["lr"] * x["lf"] / x["lr"] / TRIM_GRID) * TRIM_GRID
    resistor, mim = kit["resistor"], kit["mim"]
    length = round((x["rz"] - resistor["ohm_at_zero_length"]) / resistor["ohm_per_um"] / FINGER_GRID) * FINGER_GRID
    rounded["rz"] = resistor["ohm_at_zero_length"] + resistor["ohm_per_um"] * length
    side = round((math.sqrt(x["cc"] / mim["farad_per_um2"]) - mim["side_offset"]) / FINGER_GRID) * FINGER_GRID
    rounded["cc"] = mim["farad_per_um2"] * (side + mim["side_offset"]) ** 2
    return rounded


@dataclass
class State:
    x: dict
    fits: dict = None
    ratios: dict = None
    program: object = None
    history: list = field(default_factory=list)


def size(iterations=40, folder=WORK, log=print):
    """Size the OTA from the fixed start point; returns everything the result file holds."""
    if iterations < 2:
        raise SizerError("at least two iterations are needed")
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    session = Ngspice(folder)
    kit = characterize(session, folder)
    log(f"kit: n gamma {kit['n']['gamma']:.3g} kf {kit['n']['kf']:.3g} af {kit['n']['af']:.3g}, "
        f"p gamma {kit['p']['gamma']:.3g} kf {kit['p']['kf']:.3g} af {kit['p']['af']:.3g}")
    cases = stability.in_place(kit)
    bins = start_bins()
    cmfb = _cmfb_instances()
    helper_card = cards(OTA.read_text())
    for helper in HELPERS:
        if helper not in helper_card:
            raise SizerError(f"{OTA.name}: no start-up helper {helper}")
    helper_size = size_of(helper_card[HELPERS[0]], HELPERS[0])
    instances = [instance for group in GROUPS.values() for instance in group.instances] + list(HELPERS)

    state = State(x={**START, **FIXED_FINGERS})
    free = [name for name in START]
    deck = write_bench(folder, instance_groups(), parameters(state.x, kit), NODESET)
    session.load(deck)

    previous = None
    change = None
    phase = 1
    trust = TRUST
    for iteration in range(1, iterations + 1):
        session.alter(parameters(state.x, kit))
        session.op()
        op, voltages = read_op(session, instances, cmfb, "op")
        check_state(voltages, f"iteration {iteration}")
        log("    " + " ".join(f"{name} {value:.4g}" for name, value in voltages.items())
            + f" imbalance {imbalance(op) * 1e6:.3f} uA")
        figures = loop_figures(small_signal(op, state.x, helper_terms(op, helper_size, kit)), cases)
        # The simulated point is the answer once the objective has settled and
        # the point holds the loop budgets, so it is kept as the GP gave it
        if phase == 2 and change is not None and change < TOLERANCE and meets_loop_budgets(figures):
            break

        # The whole-finger phase starts near the answer, so it takes the full update
        step = STEP if phase == 1 else 1.0
        state.fits = {name: damp(None if state.fits is None else state.fits[name], fit, step)
                      for name, fit in fit_all(op, state.x, kit).items()}
        state.ratios = damp_dict(state.ratios, fit_ratios(op, state.x), step)
        helper = helper_terms(op, helper_size, kit)
        loops = loop_slopes(figures, state.fits, state.ratios, state.x, helper, cases, free)
        log("    " + " ".join(f"{name} {state.x[name]:.4g}" for name in
                              ("cc", "rz", "nt", "n9", "n13", "w1", "l1", "w11", "l11", "wa", "la", "ln", "wn")))
        program = Program(state.fits, state.ratios, state.x, free, kit, cases, loops, bins, helper,
                          trust=trust, rounding=phase == 1)
        solution, status = program.solve()
        objective = float(program.objective.value)
        change = None if previous is None or status == "relaxed" else abs(objective - previous) / previous
        state.history.append({"iteration": iteration, "phase": phase, "objective": objective,
                              "relaxed": dict(program.relaxed), "supply_simulated": -voltages["i(vdd)"],
                              "status": status, "pm_ota2_tt": figures[("ota2", "tt")]["pm"]})
        log(f"{iteration:3d} phase {phase} trust {trust:.3f} {status} objective {objective * 1e3:.5f} mA, simulated "
            f"{-voltages['i(vdd)'] * 1e3:.4f} mA, pm ota2 tt {figures[('ota2', 'tt')]['pm']:.1f} deg"
            + (f", change {change:.2e}" if change is not None else "")
            + "".join(f", {name} x{factor:.3g}" for name, factor in program.relaxed.items()))
        if status != "relaxed":
            top = sorted((row for row in program.rows if row.kind != "trust"), key=lambda row: -row.dual)[:8]
            log("    binding: " + ", ".join(f"{row.name} {row.dual:.3g}" for row in top))
            limited = [row.name for row in program.rows if row.kind == "trust" and row.dual > 1e-4]
            if limited:
                log("    trust: " + ", ".join(limited))
        state.program = program
        state.x = {**state.x, **solution}
        # A relaxed step or a reversal of the objective means the first-order
        # loop figures are out of their range, so the next step is shorter
        reversed_ = len(state.history) > 2 and (
            (state.history[-1]["objective"] - state.history[-2]["objective"])
            * (state.history[-2]["objective"] - state.history[-3]["objective"]) < 0)
        was_feasible = any(entry["status"] != "relaxed" for entry in state.history[:-1])
        if phase == 2:
            # With whole fingers the steps only shrink, so the last GP step is
            # short and its device predictions hold at the final point
            trust = 1 + (trust - 1) * TRUST_SHRINK
        elif (status == "relaxed" and was_feasible) or reversed_:
            trust = 1 + (trust - 1) * TRUST_SHRINK
        else:
            trust = min(TRUST, 1 + (trust - 1) * TRUST_GROW)
        trust = max(trust, TRUST_FLOOR)
        previous = objective

        if phase == 1:
            attribution_program = program
        if phase == 1 and ((change is not None and change < TOLERANCE) or iteration >= iterations - FINISH):
            state.x = round_fingers(state.x, state.ratios)
            free = [name for name in free if name not in MIRROR_FINGERS]
            phase = 2
            previous = change = None
            phase_one = iteration
            trust = min(trust, WHOLE_FINGER_TRUST)
    else:
        if phase == 1:
            phase_one = iterations

    # FINAL POINT ON THE GRID
    final = round_sizes(state.x, kit)
    predicted = Devices(state.fits, state.ratios, final)
    session.alter(parameters(final, kit))
    session.op()
    op, voltages = read_op(session, instances, cmfb, "op_final")
    check_state(voltages, "final point")

    # BALANCE TRIM
    # Rounding the lengths moves the folding-node balance by up to a grid step
    # of XMPF, so the step that leaves the smallest imbalance in simulation wins
    trims = 0
    while abs(imbalance(op)) > BALANCE_TARGET and trims < BALANCE_STEPS:
        trial = {**final, "lf": final["lf"] - math.copysign(TRIM_GRID, imbalance(op))}
        if abs(trial["lf"] / trial["lr"] - 1) > REFERENCE_TRIM:
            break
        session.alter(parameters(trial, kit))
        session.op()
        trial_op, trial_voltages = read_op(session, instances, cmfb, "op_final")
        trims += 1
        if abs(imbalance(trial_op)) >= abs(imbalance(op)):
            session.alter(parameters(final, kit))
            session.op()
            op, voltages = read_op(session, instances, cmfb, "op_final")
            break
        final, op, voltages = trial, trial_op, trial_voltages
    predicted = Devices(state.fits, state.ratios, final)
    log(f"final: imbalance {imbalance(op) * 1e6:.3f} uA after {trims} trim steps of XMPF length")
    helper = helper_terms(op, helper_size, kit)
    fitted = Devices(fit_all(op, final, kit), fit_ratios(op, final), final)
    names = list(GROUPS) + ["cc", "rz"]
    return {
        "x": final, "size": geometry(final), "op": op, "voltages": voltages, "predicted": predicted,
        "kit": kit, "figures": loop_figures(small_signal(op, final, helper), cases), "history": state.history,
        "iterations": len(state.history), "phase_one": phase_one, "change": change, "tolerance": TOLERANCE,
        "elapsed": time.monotonic() - started, "cases": cases, "imbalance": imbalance(op),
        "noise": math.sqrt(noise_power(fitted, helper, kit)),
        "attribution": {name: binding(attribution_program, name) for name in names},
    }
