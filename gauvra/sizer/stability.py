import math

import numpy as np

from gauvra.sizer import SizerError
from gauvra.sizer.netlist import ROOT, cards

RC = ROOT / "circuits" / "rc.spice"
BIQUAD = ROOT / "circuits" / "biquad.spice"
SOURCE_RESISTANCE = 100.0  # Ohm, each side of the filter input
NEXT_STAGE = (10e3, 2e-12)  # Ohm and F from each output to vcm
FIRST_STAGE_WIRE = 30e-15  # F, the estimate in ota.spice

# A set trim bit switches its unit off and grounds its free plate. The slow
# corner takes code 7 (every unit off, largest load), the fast one code 0.
CODES = {"tt": 4, "ss": 7, "ff": 0}
FREQUENCY = np.logspace(4, 10, 1200)  # Hz


def _number(text):
    suffix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    text = text.lower()
    for key in ("meg", "f", "p", "n", "u", "m", "k"):
        if text.endswith(key):
            return float(text[: -len(key)]) * suffix[key]
    return float(text)


def in_place(kit):
    """The network around each OTA in the biquad, per trim corner, from rc.spice and biquad.spice."""
    try:
        rc, biquad = cards(RC.read_text()), cards(BIQUAD.read_text())
    except OSError as error:
        raise SizerError(f"cannot read the filter netlists ({error.strerror})") from None

    def card(name):
        if name.upper() not in rc:
            raise SizerError(f"{RC.name}: no instance {name}")
        return rc[name.upper()]["parameters"]

    def capacitor(name):
        size = card(name)
        mim = kit["mim"]
        return mim["farad_per_um2"] * (float(size["w"]) + mim["side_offset"]) * (float(size["l"]) + mim["side_offset"])

    def resistor(name):
        size = card(name)
        if abs(float(size["w"]) - kit["resistor"]["width"]) > 1e-9:
            raise SizerError(f"{RC.name}: {name} has W = {size['w']}, the resistor fit holds for W = 2")
        return kit["resistor"]["ohm_at_zero_length"] + kit["resistor"]["ohm_per_um"] * float(size["l"])

    def wire(name):
        if name.upper() not in biquad:
            raise SizerError(f"{BIQUAD.name}: no wire estimate {name}")
        return _number(biquad[name.upper()]["model"])

    r1 = resistor("xr1_p") + SOURCE_RESISTANCE
    rq, r2, r3 = resistor("xrq_p"), resistor("xr2_p"), resistor("xr3_p")
    switch_c = kit["switch_off_farad_per_um"]
    cases = {}
    for ota, bank, vg, out in (("ota1", "c1p", "CW1P", "CWO1P"), ("ota2", "c2p", "CW2P", "CWOP")):
        fixed = capacitor(f"x{bank}_fixed")
        units = [capacitor(f"x{bank}_{weight}") for weight in (1, 2, 4)]
        switches = [float(card(f"xswitch_{bank}_{weight}")["w"]) for weight in (1, 2, 4)]
        for corner, code in CODES.items():
            off = [bool(code >> bit & 1) for bit in range(3)]
            feedback = fixed + sum(unit for unit, is_off in zip(units, off) if not is_off)
            unused = sum(unit for unit, is_off in zip(units, off) if is_off)
            vg_cap = wire(vg) + switch_c * sum(width for width, is_off in zip(switches, off) if is_off)
            if ota == "ota1":
                network = {"cf": feedback, "gf": 1 / rq, "gin": 1 / r1 + 1 / r3, "cvg": vg_cap,
                           "gl": 1 / r2, "cl": unused + wire(out)}
            else:
                network = {"cf": feedback, "gf": 0.0, "gin": 1 / r2, "cvg": vg_cap,
                           "gl": 1 / r3 + 1 / NEXT_STAGE[0], "cl": unused + wire(out) + NEXT_STAGE[1]}
            network["code"] = code
            cases[(ota, corner)] = network
    return cases


def loop_gain(s, network, frequency=FREQUENCY):
    """Differential return ratio of the input pair's transconductance, half circuit, positive at DC.

    s holds, for each device role, gm, gmbs, gds and the BSIM4 capacitances
    (intrinsic dQi/dVj, overlap and junction terms), plus Cc and Rz. The
    channel of XM1 follows the test drive, every passive term of its gate the
    virtual ground, so the intrinsic transcapacitance gives the right-half-plane
    zero of the input pair.
    """
    v, x, y, z, o, k = range(6)  # virtual ground, fold, first stage, lead, output, sink
    ground = None
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    matrix = np.zeros((omega.size, 6, 6), dtype=complex)
    drive = np.zeros((omega.size, 6), dtype=complex)

    def add(row, column, admittance):
        if row is not None and column is not None:
            matrix[:, row, column] += admittance

    def element(a, b, admittance):
        add(a, a, admittance)
        add(b, b, admittance)
        add(a, b, -admittance)
        add(b, a, -admittance)

    def capacitor(a, b, value):
        element(a, b, omega * value)

    def mos(role, drain, gate, source, count=1):
        """Channel, intrinsic charges and extrinsic capacitors of one device, bulk at AC ground."""
        d = s[role]
        terminals = {"d": drain, "g": gate, "s": source}
        # channel current from drain to source
        for node, sign in ((drain, 1), (source, -1)):
            add(node, drain, sign * count * d["gds"])
            add(node, source, -sign * count * (d["gds"] + d["gm"] + d["gmbs"]))
            add(node, gate, sign * count * d["gm"])
        for row in "dgs":
            for column in "dgs":
                add(terminals[row], terminals[column], count * omega * d[f"c{row}{column}"])
        capacitor(gate, source, count * d["cgso"])
        capacitor(gate, drain, count * d["cgdo"])
        capacitor(gate, ground, count * d["cgbo"])
        capacitor(drain, ground, count * d["capbd"])
        capacitor(source, ground, count * d["capbs"])

    # INPUT PAIR, DRIVEN BY THE TEST SOURCE
    d = s["m1"]
    add(v, v, omega * d["cgg"])
    add(v, x, omega * d["cgd"])
    add(x, x, d["gds"] + omega * d["cdd"])
    drive[:, x] -= d["gm"] + omega * d["cdg"]
    capacitor(v, ground, d["cgso"] + d["cgbo"])
    capacitor(v, x, d["cgdo"])
    capacitor(x, ground, d["capbd"])

    # FOLDED CASCODE
    mos("m3", x, ground, ground)
    mos("mh", x, ground, ground)
    mos("a2", x, ground, ground, count=2)
    mos("m5", y, ground, x)
    mos("m7", y, ground, k)
    mos("m9", k, ground, ground)
    capacitor(y, ground, FIRST_STAGE_WIRE)

    # SECOND STAGE AND COMPENSATION
    mos("m11", o, y, ground)
    mos("m13", o, ground, ground)
    capacitor(o, ground, s["a1"]["cgg"] + s["a1"]["cgso"] + s["a1"]["cgdo"] + s["a1"]["cgbo"])
    element(y, z, 1 / s["rz"])
    capacitor(z, o, s["cc"])

    # NETWORK IN PLACE
    add(v, v, network["gin"] + omega * network["cvg"])
    element(v, o, network["gf"] + omega * network["cf"])
    add(o, o, network["gl"] + omega * network["cl"])
    return np.linalg.solve(matrix, drive[..., None])[:, v, 0]


def margin(frequency, gain, ugf_ratio=1.0, pole_ratio=1.0):
    """Phase margin (deg) and unity-gain frequency (Hz) of a return ratio whose
    unity-gain frequency is scaled by ugf_ratio and its other singularities by pole_ratio.

    The scaled ratio is (ugf_ratio / pole_ratio) T(f / pole_ratio), so it crosses
    unity where |T| = pole_ratio / ugf_ratio.
    """
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise SizerError(f"return ratio at {frequency[0]:.3g} Hz has phase {math.degrees(phase[0]):.0f} deg")
    level = pole_ratio / ugf_ratio
    if magnitude[0] < level:
        raise SizerError(f"loop gain is below {level:.3g} already at {frequency[0]:.3g} Hz")
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise SizerError(f"loop gain stays above {level:.3g} up to {frequency[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1
    logs = np.log(magnitude[[lower, upper]] / level)
    fraction = logs[0] / (logs[0] - logs[1])
    crossing = math.exp(math.log(frequency[lower]) + fraction * math.log(frequency[upper] / frequency[lower]))
    angle = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 180.0 + math.degrees(angle), crossing * pole_ratio


def dc_gain(s, network):
    """Open-loop DC gain of the OTA with its resistive load in place."""
    gm5 = s["m5"]["gm"] + s["m5"]["gmbs"]
    sink = s["m7"]["gds"] * s["m9"]["gds"] / (s["m7"]["gm"] + s["m7"]["gmbs"])
    fold = s["m1"]["gds"] + s["m3"]["gds"] + s["mh"]["gds"] + 2 * s["a2"]["gds"]
    first = fold * s["m5"]["gds"] / gm5 + sink
    second = s["m11"]["gds"] + s["m13"]["gds"] + network["gl"]
    return s["m1"]["gm"] / first * s["m11"]["gm"] / second
