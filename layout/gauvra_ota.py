import sys
from pathlib import Path

from primitives import (POWER, TRUNK, TRUNK_GAP, TRUNK_POWER, Canvas, Device, centroid, draw_capacitor,
                        draw_resistor_row, draw_shielded_tracks, draw_trunks, nwell_over, read_cards, run,
                        split, stack_rows, units, via2)

ROOT = Path(__file__).resolve().parents[1]
OTA = ROOT / "circuits" / "ota.spice"
CMFB = ROOT / "circuits" / "cmfb.spice"
OUT = ROOT / "build" / "layout" / "gauvra_ota.gds"

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "sensep", "sensen", "vcm", "ibias_n", "ibias_p")

# Differential pairs of nets, each drawn on neighbouring trunks and tracks between vss shields
PAIRS = (("inp", "inn"), ("foldp", "foldn"), ("firstn", "firstp"), ("sinkp", "sinkn"), ("zp", "zn"),
         ("outp", "outn"), ("sensep", "sensen"), ("sa1", "sb1"), ("sa2", "sb2"))
PARTNER = {**dict(PAIRS), **{second: first for first, second in PAIRS}}


def read_devices():
    ota, cmfb = read_cards(OTA), read_cards(CMFB)
    nodes, model, _ = ota["XCMFB"]
    cmfb_ports = ("vdd", "vss", "sensep", "sensen", "vcm", "ctrlp", "ctrln", "vbn")
    rename = dict(zip(cmfb_ports, nodes))
    devices = {}
    for cards, mapping in ((ota, {}), (cmfb, rename)):
        for name, (nets, model, params) in cards.items():
            if name == "XCMFB" or not model.startswith("sky130_fd_pr__"):
                continue
            nets = tuple(mapping.get(net, net) for net in nets)
            kind = {"nfet_01v8": "n", "pfet_01v8": "p", "res_high_po": "r", "cap_mim_m3_1": "c"}[model[14:]]
            devices[name] = Device(name, kind, nets[:3] if kind in "np" else nets[:2], float(params["w"]),
                                   float(params["l"]), int(params.get("nf", 1)))
    return devices


# FINGER ORDER
def finger_rows(devices):
    """The rows, bottom to top: (kind, bulk, fingers or resistor names)."""
    nf = {name: device.nf for name, device in devices.items()}
    for name in ("XM1", "XMT", "XMN9", "XMTA1", "XMP3", "XMP13"):
        if name in ("XMT", "XMN9", "XMTA1", "XMP3") and nf[name] % 2:
            raise SystemExit(f"layout: {name} needs an even finger count, not nf={nf[name]}")

    # NMOS mirror family: tail, sinks, DDA tails and references share gate and source
    tails = ["XMTA1", "XMTA2", "XMTB1", "XMTB2"]
    tail_units = nf["XMTA1"] // 2
    upper = tail_units // 2
    lower = tail_units - upper
    cycle = tails + tails[::-1]
    tails_low = [cycle[index % 8] for index in range(4 * lower)]
    tails_high = [cycle[(index + 4) % 8] for index in range(4 * upper)]
    others = [2 * nf["XMN9"], nf["XMNB"] + nf["XMNF"], 2 * len(tails_low), 2 * len(tails_high)]
    target = (nf["XMT"] + sum(others)) / 4
    tail_fingers = [max(0, round((target - other) / 2) * 2) for other in others]
    tail_fingers[1] += nf["XMT"] - sum(tail_fingers)
    middles = [centroid("XMN9", "XMN10", nf["XMN9"], ends=True),
               units("XMNB", nf["XMNB"]) + units("XMNF", nf["XMNF"]),
               [name for name in tails_low for _ in range(2)],
               [name for name in tails_high for _ in range(2)]]
    bias = []
    for count, middle in zip(tail_fingers, middles):
        left, right = split(count // 2, 2)
        bias.append(("n", "vss", [units("XMT", 2 * left) + middle + units("XMT", 2 * right)]))

    # input pair, two rows of opposite order
    half = nf["XM1"] // 2
    pair_low = centroid("XM1", "XM2", half)
    pair_high = centroid("XM1", "XM2", nf["XM1"] - half, True)

    # NMOS second stage, cascodes and the cascode bias
    second = centroid("XMN11", "XMN12", nf["XMN11"])
    cascodes_n = []
    for name in ("XMN7", "XMN8", "XMNBC", "XMNFC", "XMNC"):
        cascodes_n += units(name, nf[name])

    # DDA pairs and start-up helpers
    # Read backwards the DDA row is the same row with A and B swapped, so that both halves
    # see one set of neighbours. Each half keeps its sense and vcm sides on one centroid.
    dda = []
    for name in ("XMA1", "XMB1", "XMA2P", "XMB2N", "XMA2N", "XMB2P", "XMA1", "XMB1"):
        share = nf[name] // 2 if name in ("XMA1", "XMB1") else nf[name]
        dda += units(name, share)
    helpers = centroid("XM1H", "XM2H", nf["XM1H"])

    # PMOS
    cascodes_p = centroid("XMP5", "XMP6", nf["XMP5"])
    cascode_bias = units("XMPFC", nf["XMPFC"]) + units("XMPBC", nf["XMPBC"])
    loads = centroid("XMP13", "XMP14", nf["XMP13"])
    middle = len(loads) // 2 // 2 * 2
    loads = loads[:middle] + units("XMPB", nf["XMPB"]) + units("XMPC", nf["XMPC"]) + loads[middle:]
    half = nf["XMP3"] // 2
    fold_low = centroid("XMP3", "XMP4", half)
    fold_high = centroid("XMP3", "XMP4", nf["XMP3"] - half, True)
    middle = len(fold_high) // 2 // 2 * 2
    fold_high = fold_high[:middle] + units("XMPF", nf["XMPF"]) + fold_high[middle:]

    resistors = [name for name, device in devices.items() if device.kind == "r"]
    return bias + [("n", "vss", [pair_low, second, cascodes_n, helpers]), ("n", "vss", [pair_high, dda]),
                   ("r", "vss", resistors), ("p", "vdd", [cascodes_p, cascode_bias, loads]),
                   ("p", "vdd", [fold_low]), ("p", "vdd", [fold_high])]


# ASSEMBLY
def trunk_plan(devices):
    """x of every net's met3 trunk and of the vss shields: power, single nets, then the pairs,
    each pair between two shields."""
    nets = set(PORTS)
    for device in devices.values():
        nets.update(device.nets)
    missing = sorted(net for pair in PAIRS for net in pair if net not in nets)
    if missing:
        raise SystemExit(f"layout: no device on {', '.join(missing)}")
    singles = sorted(nets - set(POWER) - set(PARTNER))
    trunk_x, shields, x = {}, [], 0.0
    for net in list(POWER) + singles:
        width = TRUNK_POWER if net in POWER else TRUNK
        trunk_x[net] = x + width / 2
        x += width + TRUNK_GAP
    for pair in PAIRS:
        for net in (None, *pair):
            if net is None:
                shields.append(x + TRUNK / 2)
            else:
                trunk_x[net] = x + TRUNK / 2
            x += TRUNK + TRUNK_GAP
    shields.append(x + TRUNK / 2)
    x += TRUNK + TRUNK_GAP
    return list(POWER) + singles + [net for pair in PAIRS for net in pair], trunk_x, shields, x


def build(devices):
    canvas = Canvas("gauvra_ota")
    order, trunk_x, shields, x = trunk_plan(devices)
    rows_x = x + 2.0
    trunks = {}
    junctions = {}
    rows, level = stack_rows(canvas, finger_rows(devices), rows_x, draw_resistor_row,
                             lambda view, row: draw_shielded_tracks(view, row, trunk_x, PARTNER), devices, junctions,
                             trunks)
    nwell_over(canvas, rows, rows_x)

    # MILLER CAPACITORS
    # One above the other, so that both pairs of lines to the trunks have one length
    y = level + 2.0
    for device in sorted((device for device in devices.values() if device.kind == "c"), key=lambda device: device.name,
                         reverse=True):
        line = y + device.w + 5.0
        draw_capacitor(canvas, device, rows_x + 1.0, y, (line, line + 3.0), trunk_x, trunks)
        y = line + 3.0 + 6.0

    # TRUNKS
    # The two trunks of a pair span the same rows
    span = {net: (min(trunks[net]) - 1.0, max(trunks[net]) + 1.0) for net in order if net in trunks}
    for first, second in PAIRS:
        if first in span and second in span:
            span[first] = span[second] = (min(span[first][0], span[second][0]), max(span[first][1], span[second][1]))
    draw_trunks(canvas, [net for net in order if net in trunks], trunk_x, trunks, PORTS, span)

    # SHIELDS
    # Joined to every vss track that crosses them
    low = min(low for low, _ in span.values())
    high = max(high for _, high in span.values())
    for shield in shields:
        canvas.box("met3", shield - TRUNK / 2, low, shield + TRUNK / 2, high)
        for centre in trunks["vss"]:
            via2(canvas, shield, centre, TRUNK)
    canvas.cell.flatten(True)
    canvas.merge()
    return canvas, junctions


def main(argv=None):
    return run(argv, "gauvra_ota", OUT, read_devices, build)


if __name__ == "__main__":
    sys.exit(main())
