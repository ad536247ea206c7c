import re
import sys
from pathlib import Path

from primitives import (POWER, TRUNK, TRUNK_GAP, TRUNK_POWER, Canvas, Device, draw_capacitor,
                        draw_shielded_tracks, draw_resistor_row, draw_trunks, frange, read_cards, row_of, run,
                        stack_rows, via3)

ROOT = Path(__file__).resolve().parents[1]
RC = ROOT / "circuits" / "rc.spice"
OUT = ROOT / "build" / "layout" / "gauvra_rc.gds"

PORTS = ("vdd", "vss", "inp", "inn", "vg1p", "vg1n", "out1p", "out1n", "vg2p", "vg2n", "outp", "outn",
         "trim2", "trim1", "trim0")
KINDS = {"nfet_01v8": "n", "pfet_01v8": "p", "res_high_po": "r", "cap_mim_m3_1": "c"}
BANKS = (("c1p", "c1n"), ("c2p", "c2n"))
WEIGHTS = (1, 2, 4)

PAIR_GAP = 3.0  # between trunks of different pairs, um

# MIM ARRAY, um
UNIT_GAP = 3.0  # between units, room for the dummies' shorting via
STRIP = 0.5  # met3 bottom plate beyond the unit
# Each unit's bottom plate joins the next through a met3 neck narrower than the
# 3 um at which metal3 counts as wide. Magic's capm.11 check, run after the
# wide-metal3 spacing on the same edge, reads as many rectangles of the wide
# list as it found capacitor tiles; one plate for a whole column gave it up to
# 13 tiles against a list of 8, and Magic crashed now and then (design
# failures note, Magic crashed in the DRC of the blocks with the RC network).
# With a plate for each unit it finds at most 3.
NECK = 2.4  # the dummies' 2 um via3 row and its enclosure
LINE = 2.0  # met4 bus line
LINE_PITCH = 3.0
TOP_LINE = 1.6  # met5 line beside a column
TAB = 3.0  # met4 from a unit's top plate to its line, two via4 high
LINE_GAP = 21.0  # right of an active column, for its four met5 lines and 3 um to the next
VIA4 = 0.8

# Active columns of a bank array, ABAB BABA, five units high. Each side leaves
# three slots as dummies, placed so that both sides keep one centroid.
SIDES = "pnpnnpnp"
HEIGHT = 5
SPARE = {"p": ((2, 2), (5, 1), (5, 3)), "n": ((3, 1), (3, 3), (6, 2))}


def read_devices():
    devices = {}
    for name, (nets, model, params) in read_cards(RC).items():
        if not model.startswith("sky130_fd_pr__"):
            continue
        kind = KINDS[model[14:]]
        devices[name] = Device(name, kind, tuple(nets[:3] if kind in "np" else nets[:2]), float(params["w"]),
                               float(params["l"]), int(params.get("nf", 1)))
    return devices


# BANKS
def bank_parts(devices, side):
    """The units of one bank side by part: fixed, then the 1, 2 and 4 trims, each a list of names."""
    prefix = f"X{side.upper()}_"
    units = {name: device for name, device in devices.items() if name.startswith(prefix) and device.kind == "c"}
    vg = devices[f"XSWITCH_{side.upper()}_1"].nets[2]
    parts = {"fixed": sorted((name for name, unit in units.items() if unit.nets[0] == vg), key=natural)}
    for weight in WEIGHTS:
        parts[weight] = sorted((name for name, unit in units.items() if unit.nets[0] == f"{side}_x{weight}"), key=natural)
    if sum(len(names) for names in parts.values()) != len(units):
        raise SystemExit(f"layout: {side} has a unit on no part")
    return parts


def natural(name):
    return [int(text) if text.isdigit() else text for text in re.split(r"(\d+)", name)]


def unit_size(devices):
    """Width (along x, as Magic extracts it) and length (along y) of the one MIM unit of every bank."""
    sizes = {(device.w, device.l) for device in devices.values() if device.kind == "c" and not device.name.startswith("XCLEAD")}
    if len(sizes) != 1:
        raise SystemExit(f"layout: the banks use {len(sizes)} MIM sizes, not one unit")
    return sizes.pop()


def slots(side):
    """Active slots (column, row) of one side, the spares left out."""
    return [(column, row) for column, letter in enumerate(SIDES) if letter == side for row in range(HEIGHT)
            if (column, row) not in SPARE[side]]


def placement(parts, side):
    """Slot of every unit of one side: the trims nearest the centre, the fixed part around them."""
    centre = ((len(SIDES) - 1) / 2, (HEIGHT - 1) / 2)
    free = sorted(slots(side), key=lambda slot: ((slot[0] - centre[0]) ** 2 + (slot[1] - centre[1]) ** 2, slot))
    names = [name for weight in WEIGHTS for name in parts[weight]] + parts["fixed"]
    if len(names) != len(free):
        raise SystemExit(f"layout: {len(names)} units of side {side} for {len(free)} slots")
    return dict(zip(names, free))


# RESISTOR ROW
def resistor_order(devices):
    """Each p and n pair as p1 n1 n2 p2, with a dummy between pairs and at both ends."""
    pairs = []
    for name in sorted(devices, key=natural):
        device = devices[name]
        if device.kind == "r" and name.endswith("_P_1"):
            base = name[:-4]
            pairs.append([f"{base}_P_1", f"{base}_N_1", f"{base}_N_2", f"{base}_P_2"])
    order, dummies = [], {}
    for index, pair in enumerate(pairs + [None]):
        neighbours = [devices[name] for name in (pairs[index - 1][-1:] if index else []) + (pair[:1] if pair else [])]
        dummy = Device(f"DUMMY_R{index}", "r", ("vss", "vss"), neighbours[0].w, max(device.l for device in neighbours))
        dummies[dummy.name] = dummy
        order.append(dummy.name)
        order += pair or []
    return order, dummies


# MOS ROWS
def mos_rows(devices):
    """(kind, bulk, groups) bottom to top: trim buffers and hold devices, then one switch row per bank side."""
    names = sorted(devices, key=natural)
    buffers_n = [name for name in names if name.startswith("XBUF") and devices[name].kind == "n"]
    buffers_p = [name for name in names if name.startswith("XBUF") and devices[name].kind == "p"]
    holds = [name for name in names if name.startswith("XHOLD")]
    rows = [("n", "vss", [buffers_n, holds]), ("p", "vdd", [buffers_p])]
    for pair in BANKS:
        for side in pair:
            switches = [f"XSWITCH_{side.upper()}_{weight}" for weight in WEIGHTS]
            bulk = devices[switches[0]].nets[2]
            for name in switches:
                if devices[name].nets[2] != bulk:
                    raise SystemExit(f"layout: {name} has its source off {bulk}")
            rows.append(("p", bulk, [[name] * devices[name].nf for name in switches]))
    return rows


# NETS AND TRUNKS
def partner(net, nets):
    for match in re.finditer("p", net):
        other = net[:match.start()] + "n" + net[match.end():]
        if other in nets:
            return other
    return None


def net_order(devices):
    nets = set(PORTS)
    for device in devices.values():
        nets.update(device.nets)
    order = list(POWER)
    for net in sorted(nets - set(POWER), key=natural):
        if net in order:
            continue
        order.append(net)
        other = partner(net, nets)
        if other and other not in order:
            order.append(other)
    return order


def pairs_of(nets):
    return [(net, partner(net, nets)) for net in nets if partner(net, nets)]


# MIM ARRAY
def mim_unit(canvas, x, y, width, length):
    canvas.box("capm", x, y, x + width, y + length)
    canvas.box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    for cx in frange(x + 0.6, x + width - 0.6, 2.0):
        for cy in frange(y + 0.6, y + length - 0.6, 2.0):
            canvas.square("via3", cx, cy, 0.2)


def short_to_strip(canvas, x, y, width):
    """A dummy's top plate down to its column's bottom-plate strip in the gap below it."""
    centre = x + width / 2
    canvas.box("met4", centre - 1.0, y - UNIT_GAP / 2 - 0.3, centre + 1.0, y + 0.5)
    row_of(canvas, "via3", 0.2, 0.4, centre - 1.0, centre + 1.0, y - UNIT_GAP / 2, 0.1)


def via4_column(canvas, x, y0, y1):
    for cy in frange(y0, y1, 2 * VIA4):
        canvas.square("via4", x, cy, VIA4)


def column_x(x0, width):
    """Left edge of every column of an array: ring, active columns each with its line gap, ring."""
    edges, x = [], x0
    for column in range(len(SIDES) + 2):
        edges.append(x)
        x += width + (LINE_GAP if 0 < column <= len(SIDES) else UNIT_GAP)
    return edges, x - UNIT_GAP


def draw_bank(canvas, devices, pair, x0, y0, trunk_x, trunks):
    """One bank's p and n sides in one array with a ring of dummies, and both buses left to the
    trunks: bottom plates below the array, top plates above it on met5 lines in the gap right of
    each active column."""
    width, length = unit_size(devices)
    pitch = length + UNIT_GAP
    columns, rows = len(SIDES) + 2, HEIGHT + 2
    edges, right_edge = column_x(x0, width)
    parts = {letter: bank_parts(devices, name) for letter, name in zip("pn", pair)}
    where = {letter: placement(parts[letter], letter) for letter in "pn"}
    bottom = {letter: devices[parts[letter]["fixed"][0]].nets[1] for letter in "pn"}
    tops = {letter: [f"{name}_x{weight}" for weight in WEIGHTS] + [devices[parts[letter]["fixed"][0]].nets[0]]
            for letter, name in zip("pn", pair)}
    net_at = {}
    for letter in "pn":
        for name, (column, row) in where[letter].items():
            net_at[(column + 1, row + 1)] = devices[name].nets[0]

    # BOTTOM BUS
    # The two outputs run between two vss lines, so that each has vss beside it along the whole array.
    bottom_nets = ["vss", bottom["p"], bottom["n"], "vss"]
    bottom_lines = [(net, y0 - UNIT_GAP - LINE / 2 - index * LINE_PITCH) for index, net in enumerate(bottom_nets)]
    bottom_y = dict(bottom_lines[:-1])

    # UNITS AND STRIPS
    top_edge = y0 + rows * pitch - UNIT_GAP
    for column, x in enumerate(edges):
        letter = SIDES[column - 1] if 0 < column < columns - 1 else None
        strip_net = bottom[letter] if letter else "vss"
        low = bottom_y[strip_net] - LINE / 2
        canvas.box("met3", x - STRIP, low, x + width + STRIP, y0 + length + STRIP)
        row_of(canvas, "via3", 0.2, 0.4, x, x + width, bottom_y[strip_net], 0.1)
        for row in range(rows):
            y = y0 + row * pitch
            if row:
                centre = x + width / 2
                canvas.box("met3", centre - NECK / 2, y - pitch + length, centre + NECK / 2, y)
                canvas.box("met3", x - STRIP, y - STRIP, x + width + STRIP, y + length + STRIP)
            mim_unit(canvas, x, y, width, length)
            if (column, row) not in net_at:
                short_to_strip(canvas, x, y, width)

    # TOP PLATES, a met4 tab from each unit to its net's met5 line beside the column
    # mirrored, so that each p line has the same kind of neighbours as its n line
    top_nets = tops["p"][::-1] + tops["n"]
    top_y = {net: top_edge + UNIT_GAP + LINE / 2 + index * LINE_PITCH for index, net in enumerate(top_nets)}
    right = {}
    for column in range(1, columns - 1):
        letter = SIDES[column - 1]
        x = edges[column]
        for index, net in enumerate(tops[letter]):
            lx = x + width + STRIP + 1.6 + index * 3 * TOP_LINE
            # every line runs the whole column, so that p and n lines match whatever units they reach
            canvas.box("met5", lx - TOP_LINE / 2, y0 + pitch, lx + TOP_LINE / 2, top_y[net] + LINE / 2)
            via4_column(canvas, lx, top_y[net] - 0.4, top_y[net] + 0.4)
            right[net] = max(right.get(net, 0.0), lx + TOP_LINE / 2)
            for row in range(1, rows - 1):
                if net_at.get((column, row)) == net:
                    centre = y0 + row * pitch + length / 2
                    canvas.box("met4", x + width - 1.0, centre - TAB / 2, lx + TOP_LINE / 2, centre + TAB / 2)
                    via4_column(canvas, lx, centre - VIA4, centre + VIA4)

    # BUSES TO THE TRUNKS
    for net, centre in bottom_lines + list(top_y.items()):
        end = right.get(net, right_edge)
        canvas.box("met4", trunk_x[net] - 0.5, centre - LINE / 2, end, centre + LINE / 2)
        for offset in (-0.5, 0.0, 0.5):
            via3(canvas, trunk_x[net], centre + offset)
        trunks.setdefault(net, []).append(centre)
    return max(top_y.values()) + LINE / 2, right_edge


# ASSEMBLY
def build(devices):
    canvas = Canvas("gauvra_rc")
    canvas.index["met5"] = canvas.layout.layer(72, 20)
    canvas.index["via4"] = canvas.layout.layer(71, 44)
    order = net_order(devices)
    trunk_x, x = {}, 0.0
    nets = set(order)
    for net, following in zip(order, order[1:] + [None]):
        width = TRUNK_POWER if net in POWER else TRUNK
        trunk_x[net] = x + width / 2
        # a wide gap after each pair, so that its two trunks see the same neighbours
        paired = following in (partner(net, nets), None) or net == partner(following, nets)
        x += width + (TRUNK_GAP if paired else PAIR_GAP)
    rows_x = x + 2.0
    trunks, junctions = {}, {}

    # DEVICE ROWS
    pairs = {net: partner(net, nets) for net in nets if partner(net, nets)}
    pairs.update({other: net for net, other in pairs.items()})
    order_r, dummies = resistor_order(devices)
    everything = {**devices, **dummies}
    content = [("r", "vss", order_r)] + mos_rows(devices)
    rows, level = stack_rows(canvas, content, rows_x,
                             lambda view, row, groups, _: draw_resistor_row(view, row, groups, everything),
                             lambda view, row: draw_shielded_tracks(view, row, trunk_x, pairs),
                             devices, junctions, trunks)

    # LEAD CAPACITORS
    # Side by side right of the device rows, with both pairs of lines to the trunks just above the
    # rows. The pairs sit 10 um apart, so that each lead line has only its own output line beside it.
    leads = [device for device in devices.values() if device.kind == "c" and device.name.startswith("XCLEAD")]
    x = max(row.x0 + row.width for row, _ in rows) + 10.0
    line = level + 2.0
    for device in sorted(leads, key=lambda device: natural(device.name)):
        draw_capacitor(canvas, device, x, line - 5.0 - device.w, (line, line + 3.0), trunk_x, trunks)
        x += device.l + 10.0
        line += 10.0

    # BANKS
    y = line + 12.0
    for pair in BANKS:
        top, _ = draw_bank(canvas, devices, pair, rows_x + 2.0, y + 12.0, trunk_x, trunks)
        y = top + 6.0

    # TRUNKS
    draw_trunks(canvas, order, trunk_x, trunks, PORTS, name_all=True)
    canvas.cell.flatten(True)
    canvas.merge()
    return canvas, junctions


def main(argv=None):
    return run(argv, "gauvra_rc", OUT, read_devices, build, key=natural)


if __name__ == "__main__":
    sys.exit(main())
