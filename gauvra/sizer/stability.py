import math

import numpy as np

from gauvra.sizer import SizerError, wiring
from gauvra.sizer.netlist import RC, ROOT, cards

BIQUAD = ROOT / "circuits" / "biquad.spice"
SOURCE_RESISTANCE = 100.0  # Ohm, each side of the filter input
NEXT_STAGE = (10e3, 2e-12)  # Ohm and F from each output to vcm

# A set trim bit opens its PMOS switch, and a 1 um NMOS holds the free plate at
# vss. The slow corner takes code 7 (every unit off), the fast one code 0.
CODES = {"tt": 4, "ss": 7, "ff": 0}
FREQUENCY = np.logspace(4, 9.5, 221)  # Hz, 40 points a decade as in the stability bench
NODES = ("p", "v", "x", "y", "z", "o", "k", "a")  # OTA gate, virtual ground, fold, first stage, lead, output, sink, DDA tail


def _number(text):
    suffix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    text = text.lower()
    for key in ("meg", "f", "p", "n", "u", "m", "k"):
        if text.endswith(key):
            return float(text[: -len(key)]) * suffix[key]
    return float(text)


def mim(passives, width, length):
    figures = passives["mim"]
    return figures["farad_per_um2"] * (width + figures["side_offset"]) * (length + figures["side_offset"])


def poly(fit, length):
    """A res_high_po body of the given length from a resistor fit, in ohm."""
    return fit["ohm_at_zero_length"] + fit["ohm_per_um"] * length


def in_place(kit, corners):
    """The network around each OTA in the biquad at each corner, from rc.spice and biquad.spice.

    corners holds the passive figures of each corner (resistor and MIM fits,
    switch and hold conductance), kit the off-switch capacitance at tt.
    """
    try:
        rc, biquad = cards(RC.read_text()), cards(BIQUAD.read_text())
    except OSError as error:
        raise SizerError(f"cannot read the filter netlists ({error.strerror})") from None

    def card(name):
        if name.upper() not in rc:
            raise SizerError(f"{RC.name}: no instance {name}")
        return rc[name.upper()]["parameters"]

    def size(name):
        return float(card(name)["w"]), float(card(name)["l"])

    def resistor(name, passives):
        """A resistor and its series segments (name_1, name_2, ...), each with its own heads."""
        segments = [key for key in rc if key.startswith(name.upper() + "_") and key[len(name) + 1:].isdigit()]
        total = 0.0
        for segment in segments or [name]:
            width, length = size(segment)
            fit = passives["filter_resistor"]
            if abs(width - fit["width"]) > 1e-9:
                raise SizerError(f"{RC.name}: {segment} has W = {width:g}, the resistor fit holds for W = {fit['width']:g}")
            total += poly(fit, length)
        return total

    def bank_part(prefix, passives):
        """Capacitance of every unit whose instance is the prefix, or the prefix and a number."""
        names = [name for name in rc if name == prefix.upper() or name.rstrip("0123456789").rstrip("_") == prefix.upper()]
        if not names:
            raise SizerError(f"{RC.name}: no instance {prefix}")
        return sum(mim(passives, *size(name)) for name in names)

    drawn = wiring.load_rc()

    def wire(name, node):
        """A wire between blocks from biquad.spice, and the drawn network's own wiring on that node."""
        if name.upper() not in biquad:
            raise SizerError(f"{BIQUAD.name}: no wire {name}")
        return _number(biquad[name.upper()]["model"]) + drawn[node]

    switch_c = kit["switch_off_farad_per_um"]
    cases = {}
    for corner, code in CODES.items():
        passives = corners[corner]
        r1 = resistor("xr1_p", passives) + SOURCE_RESISTANCE
        rq, r2, r3 = (resistor(name, passives) for name in ("xrq_p", "xr2_p", "xr3_p"))
        for ota, bank, vg, out in (("ota1", "c1p", ("CW1P", "vg1"), ("CWO1P", "out1")),
                                   ("ota2", "c2p", ("CW2P", "vg2"), ("CWOP", "out2"))):
            units, vg_cap = [], wire(*vg)
            for bit, weight in enumerate((1, 2, 4)):
                off = bool(code >> bit & 1)
                switch_width = float(card(f"xswitch_{bank}_{weight}")["w"])
                if off:
                    siemens = passives["hold_siemens"]
                    vg_cap += switch_c * switch_width
                else:
                    siemens = passives["switch_on_siemens_per_um"] * switch_width
                    vg_cap += passives["switch_on_farad_per_um"] * switch_width
                units.append({"farad": bank_part(f"x{bank}_{weight}", passives), "on": not off, "siemens": siemens})
            network = {"cf": bank_part(f"x{bank}_fixed", passives), "units": units, "cvg": vg_cap, "code": code}
            if ota == "ota1":
                network.update({"gf": 1 / rq, "gin": 1 / r1 + 1 / r3, "gl": 1 / r2, "cl": wire(*out)})
            else:
                network.update({"gf": 0.0, "gin": 1 / r2, "gl": 1 / r3 + 1 / NEXT_STAGE[0],
                                "cl": wire(*out) + NEXT_STAGE[1]})
            cases[(ota, corner)] = network
    return cases


def loop_gain(s, network, wiring=(), frequency=FREQUENCY):
    """Differential loop gain at the OTA inputs by double injection, on the half circuit.

    s holds, for each device role, gm, gmbs, gds and the BSIM4 capacitances
    (signed intrinsic dQi/dVj, overlap and junction terms), plus Cc and Rz.
    The half circuit follows the p side of the OTA. The filter feeds each
    output back to the opposite input, so every branch between the network
    and the OTA is crossed. wiring holds (a, b, sign, farad) from the drawn
    OTA, b None for ground and sign -1 for a capacitor between the two sides.
    """
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    index = {name: number for number, name in enumerate(NODES)}
    p, v, x, y, z, o, k, a = (index[name] for name in NODES)
    ground = None
    units = network["units"]
    plates = list(range(len(NODES), len(NODES) + len(units)))
    branch = len(NODES) + len(units)
    size = branch + 1
    matrix = np.zeros((omega.size, size, size), dtype=complex)

    def add(row, column, admittance):
        if row is not None and column is not None:
            matrix[:, row, column] += admittance

    def element(first, second, admittance):
        add(first, first, admittance)
        add(second, second, admittance)
        add(first, second, -admittance)
        add(second, first, -admittance)

    def crossed(first, second, admittance):
        add(first, first, admittance)
        add(second, second, admittance)
        add(first, second, admittance)
        add(second, first, admittance)

    def capacitor(first, second, value):
        element(first, second, omega * value)

    def mos(role, drain, gate, source, count=1):
        """Channel, intrinsic charges and extrinsic capacitors of one device, bulk at AC ground."""
        d = s[role]
        terminals = {"d": drain, "g": gate, "s": source}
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

    # INPUT PAIR AND FOLDED CASCODE
    mos("m1", x, p, ground)
    mos("m3", x, ground, ground)
    mos("mh", x, ground, ground)
    mos("a2", x, ground, ground, count=2)
    mos("m5", y, ground, x)
    mos("m7", y, ground, k)
    mos("m9", k, ground, ground)

    # SECOND STAGE AND COMPENSATION
    mos("m11", o, y, ground)
    mos("m13", o, ground, ground)
    element(y, z, 1 / s["rz"])
    capacitor(z, o, s["cc"])

    # CMFB SENSE
    # The sense device's source follows the output by about half, because its
    # vcm-side partners pull the other way. Their drains meet on both folding
    # nodes with opposite signs, so their drains are at AC ground here.
    mos("a1", ground, o, a)
    mos("a2", ground, ground, a, count=2)

    # WIRING OF THE DRAWN OTA
    for first, second, sign, farad in wiring:
        first, second = index[first], index[second] if second else None
        admittance = 0.5 * omega * farad
        add(first, first, admittance)
        add(second, second, admittance)
        add(first, second, -sign * admittance)
        add(second, first, -sign * admittance)

    # NETWORK IN PLACE
    add(v, v, network["gin"] + omega * network["cvg"])
    crossed(v, o, network["gf"] + omega * network["cf"])
    add(o, o, network["gl"] + omega * network["cl"])
    for plate, unit in zip(plates, units):
        capacitor(plate, o, unit["farad"])
        if unit["on"]:
            crossed(plate, v, unit["siemens"])
        else:
            add(plate, plate, unit["siemens"])

    # BREAK BETWEEN THE NETWORK AND THE OTA GATE
    add(p, branch, 1)
    add(v, branch, -1)
    add(branch, p, 1)
    add(branch, v, -1)

    drive = np.zeros((omega.size, size, 2), dtype=complex)
    drive[:, branch, 0] = 1  # voltage injection, v(p) - v(v) = 1
    drive[:, v, 1] = 1  # current injection into the network side
    solution = np.linalg.solve(matrix, drive)
    voltage_ratio = -solution[:, v, 0] / solution[:, p, 0]
    into_ota = -solution[:, branch, 1]
    current_ratio = (1 - into_ota) / into_ota
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Phase margin (deg) and unity-gain frequency (Hz) at the first falling unity crossing."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise SizerError(f"loop gain at {frequency[0]:.3g} Hz has phase {math.degrees(phase[0]):.0f} deg")
    if magnitude[0] < 1:
        raise SizerError(f"loop gain is below 1 already at {frequency[0]:.3g} Hz")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise SizerError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1
    logs = np.log(magnitude[[lower, upper]])
    fraction = logs[0] / (logs[0] - logs[1])
    crossing = math.exp(math.log(frequency[lower]) + fraction * math.log(frequency[upper] / frequency[lower]))
    angle = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 180.0 + math.degrees(angle), crossing


def dc_gain(s, network):
    """Open-loop DC gain of the OTA with its resistive load in place."""
    gm5 = s["m5"]["gm"] + s["m5"]["gmbs"]
    sink = s["m7"]["gds"] * s["m9"]["gds"] / (s["m7"]["gm"] + s["m7"]["gmbs"])
    fold = s["m1"]["gds"] + s["m3"]["gds"] + s["mh"]["gds"] + 2 * s["a2"]["gds"]
    first = fold * s["m5"]["gds"] / gm5 + sink
    second = s["m11"]["gds"] + s["m13"]["gds"] + network["gl"]
    return s["m1"]["gm"] / first * s["m11"]["gm"] / second
