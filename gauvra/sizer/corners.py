import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor

from gauvra.sizer import SizerError
from gauvra.sizer.netlist import IN_PLACE, PDK_ROOT, RC, ROOT, cards
from gauvra.sizer.ngspice import run_batch

LIMITS = ROOT / "signoff" / "gauvra.limits.toml"
BIAS = ROOT / "circuits" / "bias.spice"
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
TIMEOUT = 120  # s
RESISTOR_LENGTHS = (5.0, 20.0)  # um
# The OTA's lead resistor and the filter's resistors differ in width, and the
# head and width bias make their fits differ too
RESISTOR_WIDTHS = {"resistor": 2.0, "filter_resistor": 4.0}  # um
MIM_SIDES = (20.0, 40.0)
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
# Node guides of the first stage and the bias block at each corner, from the
# sized OTA. Every later run of a corner starts from that corner's last answer,
# because Newton's method missed the point at ss_cold from the typical guides.
GUIDES = {
    "tt": {"outp": 1.1, "x1.foldp": 1.10, "x1.firstn": 0.71, "x1.tail": 0.44, "x1.vbnc": 1.02, "x1.sinkp": 0.22,
           "x1.pfold": 0.68, "ibn": 0.67, "ibp": 0.70, "xbias.ngate": 0.63, "xbias.pgate": 0.67,
           "xbias.degen": 0.056, "x1.pfx": 1.23, "x1.nfold": 0.29, "x1.nbias": 0.29, "x1.pbias": 1.23},
    "ss": {"outp": 1.1, "x1.foldp": 1.18, "x1.firstn": 0.74, "x1.tail": 0.40, "x1.vbnc": 0.97, "x1.sinkp": 0.16,
           "x1.pfold": 0.41, "ibn": 0.70, "ibp": 0.43, "xbias.ngate": 0.67, "xbias.pgate": 0.40,
           "xbias.degen": 0.043, "x1.pfx": 1.28, "x1.nfold": 0.21, "x1.nbias": 0.21, "x1.pbias": 1.28},
    "ff": {"outp": 1.1, "x1.foldp": 1.04, "x1.firstn": 0.68, "x1.tail": 0.47, "x1.vbnc": 1.10, "x1.sinkp": 0.29,
           "x1.pfold": 0.93, "ibn": 0.65, "ibp": 0.96, "xbias.ngate": 0.60, "xbias.pgate": 0.92,
           "xbias.degen": 0.069, "x1.pfx": 1.21, "x1.nfold": 0.37, "x1.nbias": 0.37, "x1.pbias": 1.21},
}
MIRRORED = {"outp": "outn", "x1.foldp": "x1.foldn", "x1.firstn": "x1.firstp", "x1.sinkp": "x1.sinkn"}


def signoff_corners():
    """The sizer's corner names (tt, ss, ff) with the process, supply, temperature and passives of each."""
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SizerError(f"{LIMITS.name}: cannot read the corners ({error})") from None
    found = {}
    for corner in corners:
        key = corner["process"]
        if key in found:
            raise SizerError(f"{LIMITS.name}: two corners on process {key}")
        found[key] = {"name": corner["name"], "process": key, "vdd": float(corner["vdd"]),
                      "temp": float(corner["temp"]), "res": corner.get("res", "nom"), "cap": corner.get("cap", "nom")}
    if set(found) != {"tt", "ss", "ff"}:
        raise SizerError(f"{LIMITS.name}: corners on processes {sorted(found)}, the sizer needs tt, ss and ff")
    return found


def header(corner):
    """Model includes of one corner, the same files that a signoff run of that corner reads."""
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = COMBINED / name
        if not path.exists():
            raise SizerError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    return lines


def _stage(suffix, instance):
    """The in-place stage of netlist.IN_PLACE on the bias block's outputs, nodes renamed by suffix."""
    lines = []
    for line in IN_PLACE:
        words = line.split()
        if not words or words[0][0] == "*" or words[0] in ("Vcm", "Ibn", "Ibp"):
            continue
        if words[0] == "X1":
            words[0] = instance
        else:
            words[0] = words[0] + suffix
        nodes = {"inn_x", "inp_x", "outp", "outn", "ibn", "ibp"}
        lines.append(" ".join(word + suffix if word in nodes else word for word in words))
    return lines


def switch_sizes():
    """W and L of one on switch of the C1 bank and of its hold device, as drawn in the RC block."""
    rc = cards(RC.read_text())
    try:
        switch, hold = rc["XSWITCH_C1P_1"]["parameters"], rc["XHOLD_C1P_1"]["parameters"]
        return (float(switch["w"]), float(switch["l"])), (float(hold["w"]), float(hold["l"]))
    except (KeyError, ValueError):
        raise SizerError(f"{RC.name}: no plain W and L on xswitch_c1p_1 or xhold_c1p_1") from None


def guides(corner_guides):
    """Guides for both stages: each node, its mirror on the other side and its copy in the second stage."""
    found = {}
    for node, value in corner_guides.items():
        for name in (node, MIRRORED.get(node)):
            if name is None:
                continue
            found[name] = value
            if name.startswith("x1."):
                found["x2." + name[3:]] = value
            elif "." not in name:
                found[name + "_b"] = value
    return found


def deck(corner, folder, parameters, probes, output, corner_guides):
    (switch_w, switch_l), (hold_w, hold_l) = switch_sizes()
    lines = [f"* Gauvra sizer corner point: the OTA in place on the bias block at {corner['name']}",
             *header(corner),
             f".temp {corner['temp']:g}",
             ".option reltol=1e-4 itl1=2000 klu",
             f".include {BIAS}",
             f".include {folder / 'cmfb_sized.spice'}",
             f".include {folder / 'ota_sized.spice'}",
             *(f".param {name}={value:.9g}" for name, value in sorted(parameters.items())),
             "",
             "* SUPPLY AND BIAS",
             f"Vdd vdd 0 {corner['vdd']:g}",
             "Vcm vcm 0 1.1",
             "XBIAS vdd 0 ibn ibp ibn_b ibp_b gauvra_bias",
             *_stage("", "X1"),
             *_stage("_b", "X2"),
             "",
             "* PASSIVES AND TRIM SWITCHES",
             *(f"Ir{index} 0 r{index} 10u\nXR{index} r{index} 0 0 sky130_fd_pr__res_high_po W={width:g} L={length:g}"
               for index, (width, length) in enumerate((width, length) for width in RESISTOR_WIDTHS.values()
                                                       for length in RESISTOR_LENGTHS)),
             *(f"XC{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g}\nRc{index} c{index} 0 1k"
               for index, side in enumerate(MIM_SIDES)),
             "Vsw sw 0 1.1",
             f"XSWON sw 0 sw sw sky130_fd_pr__pfet_01v8 W={switch_w:g} L={switch_l:g} nf=1 "
             f"ad={0.29 * switch_w:g} as={0.29 * switch_w:g} pd={2 * (switch_w + 0.29):g} ps={2 * (switch_w + 0.29):g}",
             f"XHOLD 0 vdd 0 0 sky130_fd_pr__nfet_01v8 W={hold_w:g} L={hold_l:g} nf=1 "
             f"ad={0.29 * hold_w:g} as={0.29 * hold_w:g} pd={2 * (hold_w + 0.29):g} ps={2 * (hold_w + 0.29):g}",
             "",
             ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guides(corner_guides).items()),
             ".control",
             "set num_threads=1",
             "set numdgt=10",
             "op"]
    names = list(probes)
    for start in range(0, len(names), 12):
        lines.append(f"print {' '.join(names[start:start + 12])} {'>' if start == 0 else '>>'} {output}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


PASSIVE_PROBES = ("v(r0)", "v(r1)", "v(r2)", "v(r3)", "@c.xc0.c1[capacitance]", "@c.xc1.c1[capacitance]",
                  "@m.xswon.msky130_fd_pr__pfet_01v8[gds]", "@m.xswon.msky130_fd_pr__pfet_01v8[cgg]",
                  "@m.xhold.msky130_fd_pr__nfet_01v8[gds]")


def passives(values):
    """Resistor and MIM fits and switch figures of one corner, as the kit gives them at tt."""
    (switch_w, _), _ = switch_sizes()
    fits = {}
    for number, (name, width) in enumerate(RESISTOR_WIDTHS.items()):
        short, long_ = (values[f"v(r{2 * number + index})"] / 10e-6 for index in range(2))
        per_um = (long_ - short) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
        fits[name] = {"width": width, "ohm_per_um": per_um, "ohm_at_zero_length": short - per_um * RESISTOR_LENGTHS[0]}
    first, second = (math.sqrt(values[f"@c.xc{index}.c1[capacitance]"]) for index in range(2))
    root_area = (second - first) / (MIM_SIDES[1] - MIM_SIDES[0])
    figures = {
        **fits,
        "mim": {"farad_per_um2": root_area ** 2, "side_offset": first / root_area - MIM_SIDES[0]},
        "switch_on_siemens_per_um": values["@m.xswon.msky130_fd_pr__pfet_01v8[gds]"] / switch_w,
        "switch_on_farad_per_um": values["@m.xswon.msky130_fd_pr__pfet_01v8[cgg]"] / switch_w,
        "hold_siemens": values["@m.xhold.msky130_fd_pr__nfet_01v8[gds]"],
    }
    if not (all(fit["ohm_per_um"] > 0 for fit in fits.values()) and root_area > 0 and figures["switch_on_siemens_per_um"] > 0 and figures["hold_siemens"] > 0):
        raise SizerError(f"corner passives out of range: {figures}")
    return figures


def run_one(key, corner, folder, parameters, probes, corner_guides):
    output = folder / f"corner_{key}.txt"
    path = folder / f"corner_{key}.sp"
    nodes = [f"v({node})" for node in corner_guides]
    names = list(probes) + list(PASSIVE_PROBES) + nodes
    path.write_text(deck(corner, folder, parameters, names, output, corner_guides))
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    values = run_batch(path, output, names, f"{corner['name']} operating point", TIMEOUT,
                       log=folder / f"corner_{key}.log", env=environment)
    common = (values["v(outp)"] + values["v(outn)"]) / 2 if "v(outn)" in values else values["v(outp)"]
    if abs(common - 1.1) > 0.05:
        raise SizerError(f"{corner['name']}: output common mode {common:.3f} V, not the working point")
    return values, passives(values), {node: values[f"v({node})"] for node in corner_guides}


def run(folder, parameters, probes, last=None):
    """Operating point, passives and node voltages at tt, ss and ff, two ngspice runs at a time.

    last holds the node voltages of the previous run of each corner, if any.
    """
    corners = signoff_corners()
    folder = folder.resolve()
    start = last or GUIDES
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {key: pool.submit(run_one, key, corners[key], folder, parameters, probes, start[key])
                for key in ("ss", "ff", "tt")}
        return {key: job.result() for key, job in jobs.items()}
