import math
import re

import numpy as np

from gauvra.errors import MeasureError
from gauvra.model import decks, fit
from gauvra.wrdata import read_wrdata

FIRST_STAGE_SPAN = 0.015  # V, a few times the OTA2 input in the biquad at full scale
GATE_SPAN = 0.08  # V, twice the OTA2 gate swing in the biquad at full scale
SIDE_SPAN = 0.04  # V, on one gate
OUTPUT_SPAN = 0.3  # V, on one output pin, past the 0.2 V that each pin swings at full scale
INPUT_CM_SPAN = 0.005  # V, differential, for gm1 at each input common mode
SENSE_SPAN = 0.25  # V, a pin's swing over which the sense pairs' gain is fitted
INPUT_REACH = 0.05  # V, largest input that the first stage's polynomial serves
GATE_REACH = 0.08  # V, largest gate swing that the second stage's polynomial serves
FIRST_CAP = 0.3e-12  # F, first-stage node, a second-stage gate and the fold drains
FIXTURE_CAP = 2e-12  # F, on each output of the open-loop fixture
# model parameter: (gate power, drain power) of its term in a side's current over gm2
SIDE_TERMS = {"output_square": (2, 0), "output_cubic": (3, 0), "gm2_drain": (1, 1),
              "square_drain": (2, 1), "gm2_drain2": (1, 2), "drain_square": (0, 2),
              "drain_cubic": (0, 3)}
REST = re.compile(r"^(\w+) = (\S+)$", re.M)
REST_NAMES = ("supply_current", "bias_n_res", "bias_p_res", "cm_rest")


def rest(text):
    values = dict(REST.findall(text))
    try:
        found = {name: float(values[name]) for name in REST_NAMES}
    except KeyError as missing:
        raise MeasureError(f"rest.txt: no {missing.args[0]}") from None
    except ValueError as error:
        raise MeasureError(f"rest.txt: {error}") from None
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise MeasureError(f"rest.txt: a value is not a positive number ({found})")
    return found


def measure(folder):
    """Every fitted figure of the transistor OTA from the block benches' files in folder."""
    figures = {}

    # DC TRANSFER
    curve = fit.sweep(folder, "transfer", ("x", "y", "outp", "outn"))
    figures.update(fit.transfer(curve["x"], curve["y"], curve["outp"], curve["outn"]))

    # FIRST STAGE
    curve = fit.sweep(folder, "first_stage")
    gm1, input_cubic = fit.cubic_ratio(curve["x"], curve["y"], FIRST_STAGE_SPAN, "first stage")
    figures["gm1"] = abs(gm1)
    figures["input_cubic"] = input_cubic
    # gm1 and the common-mode current near rest at each input common mode
    levels, slopes, currents = [0.0], [fit.odd_fit(curve["x"], curve["y"], INPUT_CM_SPAN,
                                                   "first stage near rest")[1]], []
    for index, level in enumerate(decks.INPUT_CM_LEVELS):
        data = read_wrdata(folder / f"input_cm_{index}.dat", ("v-sweep", "x", "y", "y_cm"),
                           fit.MIN_SWEEP_POINTS)
        levels.append(level)
        slopes.append(fit.odd_fit(data["x"], data["y"], INPUT_CM_SPAN, "first stage")[1])
        currents.append(fit.odd_fit(data["x"], data["y_cm"], INPUT_CM_SPAN, "first stage")[0])
    figures["input_cm_slope"] = float(np.polyfit(levels, slopes, 1)[0] / slopes[0])
    # the held sources take the current that the model's stage sinks, with the sign turned
    figures["input_cm_gm"] = -float(np.polyfit(levels[1:], currents, 1)[0])

    # SECOND STAGE
    # Each side's own curve sets the model, with the square-law term that the
    # common-mode loop corrects. The curve across the gates under common-mode
    # feedback is kept as a check on the two together.
    # Each side's current is fitted over its gate and its own drain (the pin).
    grid = {"x": [], "u": [], "y": [], "sink_p": []}
    for index, level in enumerate(decks.OUTPUT_LEVELS):
        data = read_wrdata(folder / f"side_{index}.dat", ("v-sweep", "x", "y", "sink_p"),
                           fit.MIN_SWEEP_POINTS)
        for name in ("x", "y", "sink_p"):
            grid[name].append(data[name])
        grid["u"].append(np.full(data["x"].size, level))
    grid = {name: np.concatenate(parts) for name, parts in grid.items()}
    sides = [fit.surface(grid["x"], grid["u"], grid["y"], SIDE_SPAN, OUTPUT_SPAN,
                         "second stage, outn side"),
             fit.surface(-grid["x"], grid["u"], grid["sink_p"], SIDE_SPAN, OUTPUT_SPAN,
                         "second stage, outp side")]
    if not all(side[1, 0] > 0 for side in sides):
        raise MeasureError("second stage: a side's current falls as its gate rises")
    figures["gm2"] = float(np.mean([side[1, 0] for side in sides]))
    for name, (i, j) in SIDE_TERMS.items():
        figures[name] = float(np.mean([side[i, j] / side[1, 0] for side in sides]))
    curve = fit.sweep(folder, "gate")
    slope, gate_cubic = fit.cubic_ratio(curve["x"], curve["y"], GATE_SPAN, "second stage")
    if not slope > 0:
        raise MeasureError(f"second stage: slope {slope:.4g} S has the wrong sign")
    # the sweep is across both gates, and a side sees half of it
    figures["output_cubic_cm"] = 4 * gate_cubic

    # CMFB SENSE PAIRS
    # At each swing of the held pins, the CMFB's current into the held first
    # stage against the pins' common mode gives the sense gain.
    sweeps = [read_wrdata(folder / f"sense_{index}.dat", ("v-sweep", "x", "y"), fit.MIN_SWEEP_POINTS)
              for index in range(len(decks.CM_LEVELS))]
    swing = sweeps[0]["x"]
    for index, data in enumerate(sweeps):
        if data["x"].shape != swing.shape or not np.allclose(data["x"], swing, rtol=0, atol=1e-9):
            raise MeasureError(f"sense_{index}.dat: the swing grid differs from sense_0.dat")
    gain = np.polyfit(decks.CM_LEVELS, np.array([data["y"] for data in sweeps]), 2)[1]
    figures["cm_reach"], figures["cm_gain_dc"] = fit.sense_reach(swing, gain, SENSE_SPAN)
    figures["cm_square"] = fit.sense_square(figures["cm_rise_full"], fit.FULL_SCALE / 2,
                                            figures["cm_reach"])
    output = read_wrdata(folder / "output.dat", ("v-sweep", "x", "y"), fit.MIN_SWEEP_POINTS)
    conductance = 2 * np.polyfit(output["x"], output["y"], 1)[0]
    if not conductance > 0:
        raise MeasureError(f"output conductance {conductance:.4g} S is not positive")
    figures["output_res"] = 1 / conductance

    # OPEN LOOP
    data = read_wrdata(folder / "open_loop.dat",
                       ("frequency", "a_re", "a_im", "cm_re", "cm_im", "y_re", "y_im"), 16)
    freq = data["frequency"]
    response = data["a_re"] + 1j * data["a_im"]
    figures.update(fit.open_loop(freq, response))
    figures["input_cap"] = fit.at_band(freq, data["y_im"] / (2 * np.pi * freq))
    if not figures["input_cap"] > 0:
        raise MeasureError(f"input capacitance {figures['input_cap']:.3g} F is not positive")
    figures["cm_ratio"] = fit.at_band(freq, np.abs(data["cm_re"] + 1j * data["cm_im"]) / np.abs(response))

    # NOISE AND REST
    data = read_wrdata(folder / "noise.dat", ("frequency", "density"), 16)
    figures.update(fit.noise(data["frequency"], data["density"]))
    figures["noise_uvrms"] = fit.integrated(figures["noise_white"], figures["noise_flicker"]) * 1e6
    try:
        figures.update(rest((folder / "rest.txt").read_text()))
    except OSError as error:
        raise MeasureError(f"rest.txt: {error.strerror}") from None
    return figures


def reach(square, cubic, top):
    """Largest swing up to top at which a stage's polynomial keeps a quarter of its slope."""
    for swing in np.linspace(top, top / 20, 96):
        if min(1 + 2 * square * sign * swing + 3 * cubic * swing**2 for sign in (1, -1)) >= 0.25:
            return float(swing)
    raise MeasureError(f"a stage with square {square:.4g} and cubic {cubic:.4g} turns over "
                       f"within {top / 20:.3g} V of rest")


def model(figures, linear=False):
    """Model parameters from the measured figures."""
    gm1, gm2, output_res = figures["gm1"], figures["gm2"], figures["output_res"]

    # The Miller integrator's gain carries the loaded second stage's finite
    # gain, so the capacitor is what gives the measured GBW with that stage.
    stage_gain = gm2 / (1 / decks.LOAD + 1 / output_res)
    integrator = 2 * gm1 / (2 * math.pi * figures["gbw"])
    miller = (integrator - FIRST_CAP / stage_gain) / (1 + 1 / stage_gain)
    if not miller > 0:
        raise MeasureError(f"Miller capacitance {miller:.3g} F from a GBW of {figures['gbw']:.4g} Hz")
    transfer_load = 1 / (1 / decks.LOAD + 1 / 101e3 + 1 / output_res)
    loaded = 1 / (2 * math.pi * figures["pole2"])
    parameters = {
        "gm1": gm1,
        "input_cubic": 0 if linear else figures["input_cubic"],
        "input_cm_slope": 0 if linear else figures["input_cm_slope"],
        "input_cm_gm": figures["input_cm_gm"],
        "first_res": figures["gain"] / (2 * gm1 * gm2 * transfer_load),
        "first_cap": FIRST_CAP,
        "input_cap": figures["input_cap"],
        "gm2": gm2,
        **{name: 0 if linear else figures[name] for name in SIDE_TERMS},
        "output_reach": OUTPUT_SPAN,
        "cm_reach": figures["cm_reach"],
        "cm_square": 0 if linear else figures["cm_square"],
        "input_reach": reach(0, figures["input_cubic"], INPUT_REACH),
        "gate_reach": reach(figures["output_square"], figures["output_cubic"], GATE_REACH),
        "output_res": output_res,
        "output_cap": max(gm2 * loaded - FIXTURE_CAP - FIRST_CAP, 0.0),
        "miller_cap": miller,
        "limits": 0 if linear else 1,
        "swing_high": figures["swing_high"],
        "swing_low": figures["swing_low"],
        "cm_gm": figures["cm_ratio"] * 2 * gm1,
        "noise_white": figures["noise_white"],
        "noise_flicker": figures["noise_flicker"],
        "supply_current": figures["supply_current"],
        "bias_n_res": figures["bias_n_res"],
        "bias_p_res": figures["bias_p_res"],
    }
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not finite")
    return parameters


def model_card(parameters, name="gauvra_ota_model"):
    """A .model card and the gauvra_ota wrapper that puts the Verilog-A model in a biquad."""
    values = [f"{key}={value:.8g}" for key, value in parameters.items()]
    lines = [f".model {name} gauvra_ota"]
    for start in range(0, len(values), 4):
        lines.append("+ " + " ".join(values[start:start + 4]))
    return ("\n".join(lines) + "\n"
            ".subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p\n"
            f"N1 vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p {name}\n"
            ".ends gauvra_ota\n")
