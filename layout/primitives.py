import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

POWER = ("vdd", "vss")

# GDS LAYERS (sky130A.map)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# DEVICE GEOMETRY, um
SD = 0.29  # source and drain strip beside a gate
BREAK = 0.36  # diffusion gap where neighbouring strips differ
RING = 0.41  # tap ring width
RING_SIDE = 0.5  # diffusion to ring, sides and top
RING_BOTTOM = 1.0  # diffusion to ring below, room for the gate contacts
IMPLANT = 0.125
TRACK = 0.4  # met2 track width, signals
TRACK_POWER = 1.0
TRACK_GAP = 0.36
TRUNK = 0.6  # met3 trunk width, signals
TRUNK_POWER = 2.0
TRUNK_GAP = 0.6
ROW_GAP = 1.0  # between one row's tracks and the next row's

# RES_HIGH_PO HEADS, as the kit's generator draws them
HEAD = 2.08
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOT_GAP = 0.52
SLOT_EDGE = 0.265
RESISTOR_GAP = 2.0


def grid(value):
    return round(value / 0.005) * 0.005


# NETLISTS
@dataclass
class Device:
    name: str
    kind: str  # n, p, r or c
    nets: tuple  # mos d g s; resistor and capacitor a b
    w: float
    l: float
    nf: int = 1

    @property
    def finger(self):
        return grid(self.w / self.nf)


def read_cards(path):
    cards = {}
    for line in path.read_text().split("\n"):
        body = line.split("$")[0].strip()
        if not body or body[0] in "*." or body[0].upper() not in "XC":
            continue
        words = body.split()
        params = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", body)}
        positional = [word for word in words[1:] if "=" not in word]
        cards[words[0].upper()] = (positional[:-1], positional[-1], params)
    return cards


# DRAWING
class Canvas:
    def __init__(self, name, parent=None):
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
            self.index = {key: self.layout.layer(*value) for key, value in LAYER.items()}
        else:
            self.layout, self.index = parent.layout, parent.index
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(round(grid(x0) * 1000), round(grid(y0) * 1000), round(grid(x1) * 1000), round(grid(y1) * 1000)))

    def square(self, layer, x, y, size):
        # The centre goes on the grid first, so that a cut keeps its full size
        x, y = grid(x), grid(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, x, y):
        self.cell.shapes(self.index["met3_label"]).insert(db.Text(net, db.Trans(round(x * 1000), round(y * 1000))))
        self.square("met3_pin", x, y, 0.3)

    def merge(self):
        for layer in ("nwell", "nsdm", "psdm", "npc", "rpm", "li", "met1", "met2", "met3", "met4", "tap"):
            shapes = self.cell.shapes(self.index[layer])
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def column(canvas, layer, cut, pitch, x, y0, y1, enclosure):
    """Cuts of one size in a column from y0 to y1, centred on x."""
    count = max(1, int((y1 - y0 - 2 * enclosure - cut) / pitch) + 1)
    span = (count - 1) * pitch
    start = grid((y0 + y1) / 2 - span / 2)  # on the grid, so the pitch holds
    for index in range(count):
        canvas.square(layer, x, start + index * pitch, cut)


def row_of(canvas, layer, cut, pitch, x0, x1, y, enclosure):
    count = max(1, int((x1 - x0 - 2 * enclosure - cut) / pitch) + 1)
    span = (count - 1) * pitch
    start = grid((x0 + x1) / 2 - span / 2)  # on the grid, so the pitch holds
    for index in range(count):
        canvas.square(layer, start + index * pitch, y, cut)


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)
    canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    canvas.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(canvas, x, y, width):
    count = max(1, int((width - 0.13) / 0.4))
    for index in range(count):
        xi = x + (index - (count - 1) / 2) * 0.4
        canvas.square("via2", xi, y, 0.2)
    canvas.box("met2", x - (count - 1) * 0.2 - 0.185, y - 0.14, x + (count - 1) * 0.2 + 0.185, y + 0.14)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.2)
    canvas.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    canvas.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# ROWS
@dataclass
class Row:
    kind: str  # n, p or r
    bulk: str
    x0: float = 0.0
    y0: float = 0.0  # lower edge of the ring
    height: float = 0.0
    width: float = 0.0
    up: dict = field(default_factory=dict)  # net: x of met1 risers to the tracks above
    down: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)  # (side, net): (y, width)
    top: float = 0.0
    bottom: float = 0.0
    ring_contact: tuple = (0.0, 0.0)


def orient(fingers, devices):
    """Left and right nets of every finger, and whether it shares its left strip."""
    placed = []
    previous = None
    for index, name in enumerate(fingers):
        device = devices[name]
        drain, _, source = device.nets
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        same = placed and devices[placed[-1][0]].finger == device.finger
        if same and previous in (drain, source):
            left = previous
            right = source if left == drain else drain
            placed.append((name, left, right, True))
        else:
            nets = set()
            if following and devices[following].finger == device.finger:
                nets = {devices[following].nets[0], devices[following].nets[2]}
            left, right = (drain, source) if source in nets and drain not in nets else (source, drain)
            placed.append((name, left, right, False))
        previous = placed[-1][2]
    return placed


def draw_mos_row(canvas, row, groups, devices, junctions):
    """Groups of fingers side by side in one tap ring, each group with a dummy at both ends,
    gate contacts below and met1 risers to the tracks. A dummy has its gate on its own
    strips' net, so that LVS drops it as shorted."""
    x = row.x0 + RING + RING_SIDE
    y = row.y0 + RING + RING_BOTTOM
    strips = []  # [x0, x1, net, width, owners]
    gates = []  # (x centre, length, net, width)
    islands = []  # [x0, x1, width]

    def finger(length, width, left, right, gate, owner, joined):
        nonlocal x
        if joined:
            strips[-1][4].append((owner, left))
        else:
            if strips:
                x += BREAK
            islands.append([x, 0.0, width])
            strips.append([x, x + SD, left, width, [(owner, left)]])
            x += SD
        gates.append((x + length / 2, length, gate, width))
        x += length
        strips.append([x, x + SD, right, width, [(owner, right)]])
        x += SD
        islands[-1][1] = x

    for group in groups:
        placed = orient(group, devices)
        first, last = placed[0], placed[-1]
        lead = devices[first[0]]
        finger(lead.l, lead.finger, first[1], first[1], first[1], None, False)
        for index, (name, left, right, joined) in enumerate(placed):
            device = devices[name]
            finger(device.l, device.finger, left, right, device.nets[1], name, joined or index == 0)
        tail = devices[last[0]]
        finger(tail.l, tail.finger, last[2], last[2], last[2], None, True)
    height = max(width for _, _, width in islands)

    for x0, x1, width in islands:
        canvas.box("diff", x0, y, x1, y + width)
    implant = "nsdm" if row.kind == "n" else "psdm"
    canvas.box(implant, islands[0][0] - IMPLANT, y - IMPLANT, islands[-1][1] + IMPLANT, y + height + IMPLANT)

    # SOURCE AND DRAIN STRIPS
    for x0, x1, net, width, owners in strips:
        centre = (x0 + x1) / 2
        ly0, ly1 = y + 0.12, y + width - 0.12
        column(canvas, "licon", 0.17, 0.34, centre, ly0, ly1, 0.08)
        canvas.box("li", centre - 0.085, ly0, centre + 0.085, ly1)
        column(canvas, "mcon", 0.17, 0.36, centre, ly0, ly1, 0.0)
        canvas.box("met1", centre - 0.13, y + 0.06, centre + 0.13, y + width - 0.06)
        row.up.setdefault(net, []).append((centre, y + width - 0.06))
        # a strip between two devices is shared, and a dummy takes none
        real = [owner for owner in owners if owner[0] is not None]
        for owner, owner_net in real:
            share = 1 / len(real)
            key = "d" if owner_net == devices[owner].nets[0] else "s"
            entry = junctions.setdefault(owner, {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            entry["a" + key] += (x1 - x0) * width * share
            entry["p" + key] += 2 * (x1 - x0 + width) * share  # gate edges included, as BSIM4 perMod 1 counts

    # GATES
    for centre, length, net, width in gates:
        canvas.box("poly", centre - length / 2, y - 0.13, centre + length / 2, y + width + 0.13)
        # the contact keeps 0.235 um from p+ diffusion (licon.9 with psdm.5a), on both kinds
        pad = max(length, 0.27)
        canvas.box("poly", centre - pad / 2, y - 0.5, centre + pad / 2, y - 0.13)
        # A length of an odd number of grid steps puts the gate's centre between
        # two grid points, so the contact stack is centred on the grid.
        contact = grid(centre)
        canvas.square("licon", contact, y - 0.335, 0.17)
        canvas.box("li", contact - 0.085, y - 0.52, contact + 0.085, y - 0.17)
        canvas.square("mcon", contact, y - 0.335, 0.17)
        canvas.box("met1", contact - 0.13, y - 0.48, contact + 0.13, y - 0.19)
        row.down.setdefault(net, []).append((contact, y - 0.48))
    canvas.box("npc", gates[0][0] - max(gates[0][1], 0.27) / 2 - 0.1, y - 0.52,
               gates[-1][0] + max(gates[-1][1], 0.27) / 2 + 0.1, y - 0.15)

    row.width = x + RING_SIDE + RING - row.x0
    row.height = RING_BOTTOM + height + RING_SIDE + 2 * RING
    tap_ring(canvas, row)


def tap_ring(canvas, row):
    x0, y0 = row.x0, row.y0
    x1, y1 = x0 + row.width, y0 + row.height
    implant = "psdm" if row.kind in "nr" else "nsdm"
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for bx0, by0, bx1, by1 in sides:
        canvas.box("tap", bx0, by0, bx1, by1)
        canvas.box(implant, bx0 - IMPLANT, by0 - IMPLANT, bx1 + IMPLANT, by1 + IMPLANT)
    half = RING / 2
    for by in (y0 + half, y1 - half):
        row_of(canvas, "licon", 0.17, 0.5, x0 + RING + 0.1, x1 - RING - 0.1, by, 0.0)
        canvas.box("li", x0 + half - 0.085, by - 0.085, x1 - half + 0.085, by + 0.085)
    for bx in (x0 + half, x1 - half):
        column(canvas, "licon", 0.17, 0.5, bx, y0 + RING + 0.1, y1 - RING - 0.1, 0.0)
        canvas.box("li", bx - 0.085, y0 + half - 0.085, bx + 0.085, y1 - half + 0.085)
    # bulk contact, on the left side, out to the bulk trunk
    middle = (y0 + y1) / 2
    column(canvas, "mcon", 0.17, 0.36, x0 + half, middle - 0.6, middle + 0.6, 0.0)
    canvas.box("met1", x0 + half - 0.13, middle - 0.6, x0 + half + 0.13, middle + 0.6)
    via1(canvas, x0 + half, middle)
    row.ring_contact = (x0 + half, middle)
    if row.kind == "p":
        canvas.box("nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def draw_resistor_row(canvas, row, names, devices):
    x = row.x0 + RING + 1.0
    y = row.y0 + RING + 1.0
    tallest = 0.0
    for name in names:
        device = devices[name]
        width, length = device.w, device.l
        top, bottom = device.nets
        total = 2 * HEAD + length
        canvas.box("poly", x, y, x + width, y + total)
        canvas.box("polyres", x, y + HEAD, x + width, y + HEAD + length)
        canvas.box("psdm", x - 0.11, y - 0.11, x + width + 0.11, y + total + 0.11)
        canvas.box("npc", x - 0.095, y - 0.095, x + width + 0.095, y + total + 0.095)
        canvas.box("rpm", x - 0.2, y - 0.2, x + width + 0.2, y + total + 0.2)
        slots = max(1, int((width - 2 * SLOT_EDGE + SLOT_GAP) / (SLOT + SLOT_GAP)))
        span = slots * SLOT + (slots - 1) * SLOT_GAP
        for head, net, store in ((y + HEAD + length, top, row.up), (y, bottom, row.down)):
            slot0 = head if head > y else y + HEAD - SLOT_LENGTH
            for index in range(slots):
                sx = x + (width - span) / 2 + index * (SLOT + SLOT_GAP)
                canvas.box("licon", sx, slot0, sx + SLOT, slot0 + SLOT_LENGTH)
            canvas.box("li", x, slot0 - 0.08, x + width, slot0 + SLOT_LENGTH + 0.08)
            for index in range(max(1, int((width - 0.2) / 0.36))):
                mx = x + width / 2 + (index - (max(1, int((width - 0.2) / 0.36)) - 1) / 2) * 0.36
                column(canvas, "mcon", 0.17, 0.36, mx, slot0, slot0 + SLOT_LENGTH, 0.0)
            canvas.box("met1", x + 0.02, slot0 - 0.08, x + width - 0.02, slot0 + SLOT_LENGTH + 0.08)
            riser = x + width / 2
            edge = slot0 + SLOT_LENGTH if store is row.up else slot0
            store.setdefault(net, []).append((riser, edge))
        tallest = max(tallest, total)
        x += width + RESISTOR_GAP
    row.width = x - RESISTOR_GAP + 1.0 + RING - row.x0
    row.height = 2 * RING + 2.0 + tallest
    tap_ring(canvas, row)


def draw_tracks(canvas, row, trunk_x):
    """Met2 tracks above (risers up) and below (risers down), each run left to its trunk."""
    draw_shielded_tracks(canvas, row, trunk_x, {})


def draw_shielded_tracks(canvas, row, trunk_x, partner, shield="vss"):
    """As draw_tracks, but each differential pair (partner maps each net to the other) runs on
    two neighbouring tracks between shield tracks, both from the nearer of its trunks to its
    further riser, so that the two nets see one length and the same neighbours."""
    for side, risers, step in (("up", row.up, 1), ("down", row.down, -1)):
        # a pair is drawn whole wherever one of its nets rises, the other's track then bare
        pairs = sorted({tuple(sorted((net, partner[net]), key=lambda name: trunk_x[name]))
                        for net in risers if net in partner}, key=lambda pair: trunk_x[pair[0]])
        paired = {net for pair in pairs for net in pair}
        tracks = []  # net, width, left end, right end, shield
        if pairs:
            right = max(rx for pair in pairs for net in pair for rx, _ in risers.get(net, [])) + 0.16
            tracks.append((shield, TRACK, trunk_x[shield] - 0.2, right, True))
            for pair in pairs:
                left = min(trunk_x[net] for net in pair) - 0.2
                end = max(rx for net in pair for rx, _ in risers.get(net, [])) + 0.16
                tracks += [(net, TRACK, left, end, False) for net in pair]
                tracks.append((shield, TRACK, trunk_x[shield] - 0.2, right, True))
        for net in sorted(set(risers) - paired, key=lambda net: (net in POWER, net)):
            width = TRACK_POWER if net in POWER else TRACK
            tracks.append((net, width, trunk_x[net] - 0.2, max(rx for rx, _ in risers[net]) + 0.16, False))
        level = row.y0 + row.height + TRACK_GAP + 0.2 if step > 0 else row.y0 - TRACK_GAP - 0.2
        for index, (net, width, left, right, is_shield) in enumerate(tracks):
            centre = level + step * width / 2
            if not is_shield:
                for rx, ry in risers.get(net, []):
                    low, high = sorted((ry, centre + step * 0.16))
                    canvas.box("met1", rx - 0.13, low, rx + 0.13, high)
                    via1(canvas, rx, centre)
            canvas.box("met2", left, centre - width / 2, right, centre + width / 2)
            row.tracks[(f"{side}{index}", net) if is_shield else (side, net)] = (centre, width)
            level += step * (width + TRACK_GAP)
        if step > 0:
            row.top = level
        else:
            row.bottom = level
    cx, cy = row.ring_contact
    canvas.box("met2", trunk_x[row.bulk] - 0.2, cy - 0.3, cx + 0.16, cy + 0.3)
    row.tracks[("ring", row.bulk)] = (cy, 0.6)


# MIM CAPACITORS
def draw_capacitor(canvas, device, x, y, levels, trunk_x, trunks):
    """A MIM square at (x, y), both plates brought up in met4 to their lines and left to the trunks."""
    side = device.l
    top_net, bottom_net = device.nets
    canvas.box("capm", x, y, x + side, y + device.w)
    canvas.box("met3", x - 0.2, y - 0.2, x + side + 0.2, y + device.w + 1.8)
    canvas.box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + device.w - 0.2)
    for cx in frange(x + 0.6, x + side - 0.6, 2.0):
        for cy in frange(y + 0.6, y + device.w - 0.6, 2.0):
            canvas.square("via3", cx, cy, 0.2)
    # bottom plate: via3 row on the plate's upper margin, right half
    contact_y = y + device.w + 1.2
    row_of(canvas, "via3", 0.2, 0.4, x + side / 2 + 1.0, x + side - 0.5, contact_y, 0.1)
    canvas.box("met4", x + side / 2 + 1.0, contact_y - 0.2, x + side - 0.5, contact_y + 0.2)
    tab_top, tab_bottom = x + 1.0, x + side - 3.0
    for net, riser, line in ((top_net, tab_top, levels[0]), (bottom_net, tab_bottom, levels[1])):
        start = y + device.w - 1.0 if net == top_net else contact_y - 0.2
        canvas.box("met4", riser, start, riser + 2.0, line + 1.0)
        canvas.box("met4", trunk_x[net] - 0.5, line - 1.0, riser + 2.0, line + 1.0)
        trunks.setdefault(net, []).append(line)
        for offset in (-0.5, 0.0, 0.5):
            via3(canvas, trunk_x[net], line + offset)


def frange(start, stop, step):
    values = []
    value = start
    while value <= stop + 1e-9:
        values.append(value)
        value += step
    return values


# FINGER ORDER
def units(name, count):
    return [name] * count


def centroid(first, second, count, reverse=False, ends=False):
    """count fingers each of two devices in two-finger units, ABBA..., odd fingers at the ends.
    With ends, a count of eight or more in whole ABBA blocks goes ABBA BAAB BAAB..., which keeps
    the centroid and puts one device at each end, so that both see one outer neighbour."""
    pattern = []
    flip = ends and count >= 8 and count % 4 == 0
    for index in range(count // 2 * 2):
        block_flip = flip and index >= 4
        pattern += units(first if ((index % 4 in (0, 3)) != reverse) != block_flip else second, 2)
    if count % 2:
        pattern = [first if not reverse else second] + pattern + [second if not reverse else first]
    return pattern


def split(total, parts):
    base, extra = divmod(total, parts)
    return [base + (1 if index < extra else 0) for index in range(parts)]


# RESISTORS LYING ACROSS A ROW
def draw_resistor_across(canvas, row, names, devices):
    """res_high_po bodies along x, end to end, each with its first net's head on the right
    (riser up) and its second net's head on the left (riser down)."""
    x = row.x0 + RING + 1.0
    y = row.y0 + RING + 1.0
    widest = 0.0
    for name in names:
        device = devices[name]
        width, length = device.w, device.l
        right, left = device.nets
        total = 2 * HEAD + length
        canvas.box("poly", x, y, x + total, y + width)
        canvas.box("polyres", x + HEAD, y, x + HEAD + length, y + width)
        canvas.box("psdm", x - 0.11, y - 0.11, x + total + 0.11, y + width + 0.11)
        canvas.box("npc", x - 0.095, y - 0.095, x + total + 0.095, y + width + 0.095)
        canvas.box("rpm", x - 0.2, y - 0.2, x + total + 0.2, y + width + 0.2)
        slots = max(1, int((width - 2 * SLOT_EDGE + SLOT_GAP) / (SLOT + SLOT_GAP)))
        span = slots * SLOT + (slots - 1) * SLOT_GAP
        rows = max(1, int((width - 0.2) / 0.36))
        for slot0, net, store, edge in ((x + HEAD + length, right, row.up, y + width - 0.02),
                                        (x + HEAD - SLOT_LENGTH, left, row.down, y + 0.02)):
            for index in range(slots):
                sy = y + (width - span) / 2 + index * (SLOT + SLOT_GAP)
                canvas.box("licon", slot0, sy, slot0 + SLOT_LENGTH, sy + SLOT)
            canvas.box("li", slot0 - 0.08, y, slot0 + SLOT_LENGTH + 0.08, y + width)
            for index in range(rows):
                my = y + width / 2 + (index - (rows - 1) / 2) * 0.36
                row_of(canvas, "mcon", 0.17, 0.36, slot0, slot0 + SLOT_LENGTH, my, 0.0)
            canvas.box("met1", slot0 - 0.08, y + 0.02, slot0 + SLOT_LENGTH + 0.08, y + width - 0.02)
            store.setdefault(net, []).append((slot0 + SLOT_LENGTH / 2, edge))
        widest = max(widest, width)
        x += total + RESISTOR_GAP
    row.width = x - RESISTOR_GAP + 1.0 + RING - row.x0
    row.height = 2 * RING + 2.0 + widest
    tap_ring(canvas, row)


# ROW STACK
def stack_rows(canvas, content, rows_x, draw_resistors, draw_row_tracks, devices, junctions, trunks):
    """Draw each (kind, bulk, content) row in its own cell, its tracks by draw_row_tracks(view, row),
    and stack the rows upwards from 0; every track's height goes into trunks. Returns the rows
    with their shifts and the level above the last."""
    level, rows = 0.0, []
    for index, (kind, bulk, groups) in enumerate(content):
        view = Canvas(f"row{index}", canvas)
        row = Row(kind, bulk, x0=rows_x)
        if kind == "r":
            draw_resistors(view, row, groups, devices)
        else:
            draw_mos_row(view, row, groups, devices, junctions)
        draw_row_tracks(view, row)
        shift = level - row.bottom
        canvas.cell.insert(db.CellInstArray(view.cell.cell_index(), db.Trans(0, round(grid(shift) * 1000))))
        for (_, net), (centre, _) in row.tracks.items():
            trunks.setdefault(net, []).append(centre + shift)
        level = shift + row.top + ROW_GAP
        rows.append((row, shift))
    return rows, level


def nwell_over(canvas, rows, rows_x):
    """One n-well over every PMOS row."""
    pmos = [(row, shift) for row, shift in rows if row.kind == "p"]
    low = min(row.y0 + shift for row, shift in pmos) - 0.2
    high = max(row.y0 + row.height + shift for row, shift in pmos) + 0.2
    canvas.box("nwell", rows_x - 0.2, low, max(row.x0 + row.width for row, _ in pmos) + 0.2, high)


# TRUNKS
def draw_trunks(canvas, order, trunk_x, trunks, ports, span=None, name_all=False):
    """A met3 trunk for every net, over its tracks (or span[net]), with a via2 on each track.
    Ports get a label and pin, and with name_all every other net a label alone."""
    for net in order:
        if net not in trunks:
            raise SystemExit(f"layout: net {net} reaches no row")
        half = (TRUNK_POWER if net in POWER else TRUNK) / 2
        low, high = (span or {}).get(net, (min(trunks[net]) - 1.0, max(trunks[net]) + 1.0))
        canvas.box("met3", trunk_x[net] - half, low, trunk_x[net] + half, high)
        for centre in trunks[net]:
            via2(canvas, trunk_x[net], centre, 2 * half)
        if net in ports:
            canvas.label(net, trunk_x[net], (low + high) / 2)
        elif name_all:
            canvas.cell.shapes(canvas.index["met3_label"]).insert(
                db.Text(net, db.Trans(round(trunk_x[net] * 1000), round((low + high) / 2 * 1000))))


# SCRIPT
def junction_cards(devices, junctions, key=None):
    lines = []
    for name in sorted(junctions, key=key):
        entry = junctions[name]
        lines.append(f"{name} nf={devices[name].nf} " + " ".join(f"{key}={entry[key]:.6g}" for key in ("ad", "as", "pd", "ps")))
    return lines


def run(argv, cell, out, read_devices, build, key=None):
    """Draw a cell from its netlists into out, printing the drawn junctions on request."""
    parser = argparse.ArgumentParser(description=f"Draw {cell} from its netlists.")
    parser.add_argument("--out", type=Path, default=out)
    parser.add_argument("--junctions", action="store_true", help="print the drawn ad, as, pd and ps of every MOS device")
    args = parser.parse_args(argv)
    devices = read_devices()
    canvas, junctions = build(devices)
    if args.junctions:
        print("\n".join(junction_cards(devices, junctions, key)))
    canvas.write(args.out)
    box = canvas.cell.bbox()
    print(f"wrote {args.out}: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
    return 0
