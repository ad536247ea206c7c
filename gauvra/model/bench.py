import json
import math
import os
import sys
from pathlib import Path

from gauvra.errors import MeasureError
from gauvra.model import biquad, decks, parameters, run
from gauvra.spectrum import harmonic_dbc
from gauvra.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent.parent
OSDI = ROOT / "build" / "model" / "gauvra_ota.osdi"
FIT_FILE = "model_fit.json"
FLOOR_MARGIN = 15.0  # dB, least distance of the linear model's HD3 below both figures
DR_LEVELS_DB = tuple(range(0, 19))  # dB over full scale
HD3_LIMIT = -60.0  # dBc
VN_LINE = "vn_in_uvrms = "


def fit_ota(folder, header, netlist):
    """Run the OTA's block benches and return the measured figures."""
    probe = folder / "probe.spice"
    try:
        probe.write_text(decks.probe_subckt(Path(netlist).read_text()))
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}") from None
    blocks = folder / "blocks"
    run.batch(blocks, [
        ("transfer", decks.transfer(header, netlist)),
        ("first_stage", decks.first_stage(header, netlist, probe)),
        ("second_stage", decks.second_stage(header, netlist, probe)),
        ("output_stage", decks.output_stage(header, netlist, probe)),
        ("open_loop", decks.open_loop(header, netlist)),
        ("noise", decks.noise(header, netlist)),
    ], plain=True)
    return parameters.measure(blocks)


def closed_loop_check(folder, header, netlist, card):
    """HD3 of one OTA in a 500 kHz loop, transistors against the model."""
    loop = folder / "closed_loop"
    run.batch(loop / "transistors", [("closed_loop", decks.closed_loop(header, netlist))])
    run.batch(loop / "model", [("closed_loop", decks.closed_loop(header, card, osdi=OSDI))])
    result = {}
    for kind in ("transistors", "model"):
        data = read_wrdata(loop / kind / "closed_loop.dat", ("time", "vout"), 64)
        result[kind] = harmonic_dbc(data["time"], data["vout"], biquad.TONE, 3, 4)
    return result


def noise_uvrms(log):
    found = [line for line in log.splitlines() if line.startswith(VN_LINE)]
    if len(found) != 1:
        raise MeasureError(f"expected one '{VN_LINE.strip()}' line in the model noise run")
    value = float(found[0][len(VN_LINE):].strip().strip('"'))
    if not value > 0:
        raise MeasureError(f"model noise {value} uVrms is not positive")
    return value


def measure(folder, header, netlist):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing, run make model first")
    figures = fit_ota(folder, header, netlist)
    full = parameters.model(figures)
    linear = parameters.model(figures, linear=True)
    cards = {"model": folder / "model.spice", "linear": folder / "linear.spice"}
    cards["model"].write_text(parameters.model_card(full))
    cards["linear"].write_text(parameters.model_card(linear))
    loop = closed_loop_check(folder, header, netlist, cards["model"])

    # BIQUAD ON TRANSISTORS
    logs = run.batch(folder / "transistors", [("hd3", biquad.transistor_deck(header, netlist))])
    code = biquad.trim_code(logs["hd3"])
    transistors = biquad.hd3(folder / "transistors" / "hd3.dat")

    # BIQUAD ON THE MODEL AND THE LINEAR MODEL
    runs = {}
    for kind in ("model", "linear"):
        where = folder / kind
        where.mkdir(exist_ok=True)
        runs[kind] = (where, biquad.model_deck(header, cards[kind], code, OSDI, where))
    for kind, (where, text) in runs.items():
        run.batch(where, [("hd3", text)])
    model = biquad.hd3(folder / "model" / "hd3.dat")
    floor = biquad.hd3(folder / "linear" / "hd3.dat")

    # DYNAMIC RANGE ON THE MODEL
    where = folder / "range"
    where.mkdir(exist_ok=True)
    peaks = [biquad.FULL_SCALE * 10 ** (level / 20) for level in DR_LEVELS_DB]
    logs = run.batch(where, [
        ("levels", biquad.model_deck(header, cards["model"], code, OSDI, where, levels=peaks)),
        ("noise", biquad.noise_deck(header, cards["model"], code, OSDI, where)),
    ])
    sweep = [biquad.hd3(where / f"hd3_{index}.dat")["hd3_dbc"] for index in range(len(peaks))]
    level = biquad.crossing_db(DR_LEVELS_DB, sweep, HD3_LIMIT)
    vn = noise_uvrms(logs["noise"])
    signal = 2 * biquad.FULL_SCALE * 10 ** (level / 20) / math.sqrt(2)

    result = {
        "hd3_error_db": abs(model["hd3_dbc"] - transistors["hd3_dbc"]),
        "hd3_transistor_dbc": transistors["hd3_dbc"],
        "hd3_model_dbc": model["hd3_dbc"],
        "hd3_linear_dbc": floor["hd3_dbc"],
        "floor_margin_db": min(transistors["hd3_dbc"], model["hd3_dbc"]) - floor["hd3_dbc"],
        "dr_db": 20 * math.log10(signal / (vn * 1e-6)),
        "dr_level_db": level,
        "noise_model_uvrms": vn,
        "loop_hd3_transistor_dbc": loop["transistors"],
        "loop_hd3_model_dbc": loop["model"],
        "trim_code": code,
        "gain_db": 20 * math.log10(figures["gain"]),
        "gbw_mhz": figures["gbw"] / 1e6,
        "pole2_mhz": figures["pole2"] / 1e6,
        "phase_margin_deg": figures["phase_margin"],
        "input_cubic": figures["input_cubic"],
        "output_square": figures["output_square"],
        "output_cubic": figures["output_cubic"],
        "output_cubic_cm": figures["output_cubic_cm"],
        "input_cm_slope": figures["input_cm_slope"],
        "gm2_drain": figures["gm2_drain"],
        "cm_rise_full_mv": figures["cm_rise_full"] * 1e3,
        "cm_reach_v": figures["cm_reach"],
        "transfer_cubic": figures["transfer_cubic"],
        "swing_high_v": figures["swing_high"],
        "swing_low_v": figures["swing_low"],
        "input_cap_pf": figures["input_cap"] * 1e12,
        "noise_white_nv": math.sqrt(figures["noise_white"]) * 1e9,
        "noise_1khz_nv": math.sqrt(figures["noise_white"] + figures["noise_flicker"] / 1e3) * 1e9,
        "noise_ota_uvrms": figures["noise_uvrms"],
        "supply_current_ma": figures["supply_current"] * 1e3,
    }
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": figures,
              "model": full, "linear": linear, "trim_code": code,
              "levels_db": list(DR_LEVELS_DB), "levels_hd3_dbc": sweep, "result": result}
    (folder / FIT_FILE).write_text(json.dumps(record, indent=1, default=float) + "\n")
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        result = measure(folder, header, netlist)
        for name, value in result.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    if result["floor_margin_db"] < FLOOR_MARGIN:
        print(f"model: the linear model's HD3 is only {result['floor_margin_db']:.1f} dB below "
              f"the figures, less than {FLOOR_MARGIN:g} dB, so the transient's floor limits "
              "the comparison", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
