import sys
from pathlib import Path

from primitives import (POWER, TRUNK, TRUNK_GAP, TRUNK_POWER, Canvas, Device, draw_resistor_across,
                        draw_tracks, draw_trunks, nwell_over, read_cards, run, stack_rows, units)

ROOT = Path(__file__).resolve().parents[1]
BIAS = ROOT / "circuits" / "bias.spice"
OUT = ROOT / "build" / "layout" / "gauvra_bias.gds"

PORTS = ("vdd", "vss", "ibias_n1", "ibias_p1", "ibias_n2", "ibias_p2")
KINDS = {"nfet_01v8": "n", "pfet_01v8": "p", "res_high_po": "r"}
PAIR = ("XN_WIDE", "XN_DIODE")
SINKS = ("XN_OUT1", "XN_OUT2")
MIRROR = ("XP_MIRROR", "XP_DIODE", "XP_OUT1", "XP_OUT2")


def read_devices(path=BIAS):
    devices = {}
    for name, (nets, model, params) in read_cards(path).items():
        kind = KINDS.get(model.removeprefix("sky130_fd_pr__"))
        if kind is None:
            raise SystemExit(f"layout: {name} is a {model}, which this block does not draw")
        devices[name] = Device(name, kind, tuple(nets[:3]) if kind in "np" else tuple(nets[:2]),
                               float(params["w"]), float(params["l"]), int(params.get("nf", 1)))
    return devices


# FINGER ORDER
def pair_row(devices):
    """xn_wide in islands of two fingers, xn_diode in the middle and each sink split between
    the halves, mirrored about the centre. Every device then has its centroid there, and
    every finger sits at the same place in an island of two."""
    unit = devices["XN_DIODE"].finger
    for name in PAIR + SINKS:
        if abs(devices[name].finger - unit) > 1e-9:
            raise SystemExit(f"layout: {name} has {devices[name].finger} um fingers, the pair array needs {unit} um")
    nf = {name: devices[name].nf for name in PAIR + SINKS}
    if nf["XN_DIODE"] != 2 or nf["XN_WIDE"] != 8 or any(nf[name] != 2 for name in SINKS):
        raise SystemExit(f"layout: the pair array is drawn for nf = 8, 2, 2 and 2, not {nf}")
    half = units("XN_WIDE", 2) + list(SINKS) + units("XN_WIDE", 2) + ["XN_DIODE"]
    return half + half[::-1]


def mirror_row(devices):
    """The PMOS mirror and its copies in units of two fingers, ABCDDCBA, repeated."""
    counts = {devices[name].nf for name in MIRROR}
    widths = {devices[name].finger for name in MIRROR}
    if len(counts) != 1 or len(widths) != 1 or counts.pop() % 4:
        raise SystemExit("layout: the PMOS mirror needs one finger width and a finger count that is a multiple of 4")
    cycle = [name for name in MIRROR + MIRROR[::-1] for _ in range(2)]
    return cycle * (devices["XP_DIODE"].nf // 4)


def finger_rows(devices):
    """The rows, bottom to top: (kind, bulk, groups of fingers or resistor names)."""
    resistors = [name for name, device in devices.items() if device.kind == "r"]
    return [("n", "vss", [["XN_START_OFF", "XN_START_INJECT"], pair_row(devices)]),
            ("r", "vss", resistors),
            ("p", "vdd", [["XP_START"]]),
            ("p", "vdd", [mirror_row(devices)])]


# ASSEMBLY
def nets_of(devices):
    nets = set(PORTS)
    for device in devices.values():
        nets.update(device.nets)
    return list(POWER) + sorted(nets - set(POWER))


def build(devices):
    canvas = Canvas("gauvra_bias")
    order = nets_of(devices)
    trunk_x, x = {}, 0.0
    for net in order:
        width = TRUNK_POWER if net in POWER else TRUNK
        trunk_x[net] = x + width / 2
        x += width + TRUNK_GAP
    rows_x = x + 2.0
    trunks, junctions = {}, {}
    rows, _ = stack_rows(canvas, finger_rows(devices), rows_x, draw_resistor_across,
                         lambda view, row: draw_tracks(view, row, trunk_x), devices, junctions, trunks)
    nwell_over(canvas, rows, rows_x)

    # TRUNKS
    draw_trunks(canvas, order, trunk_x, trunks, PORTS)
    canvas.cell.flatten(True)
    canvas.merge()
    return canvas, junctions


def main(argv=None):
    return run(argv, "gauvra_bias", OUT, read_devices, build)


if __name__ == "__main__":
    sys.exit(main())
