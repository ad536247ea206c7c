import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from gauvra.sizer import SizerError
from gauvra.sizer.netlist import MODELS, ROOT
from gauvra.sizer.ngspice import run_batch

EXTRACTED = ROOT / "build" / "extracted" / "gauvra_ota_merged.spice"
WIRING = ROOT / "sizing" / "ota_wiring.toml"
RC_EXTRACTED = ROOT / "build" / "extracted" / "gauvra_rc.spice"
RC_WIRING = ROOT / "sizing" / "rc_wiring.toml"
GENERATOR = "python3 -m gauvra.sizer.wiring"
TIMEOUT = 120  # s
PROBE_FREQUENCY = 1e6  # Hz

# Half-circuit node of each signal net, p side and n side. Every other net is
# an AC ground for the differential loop (rails, bias lines, tail, vcm).
SIDE_P = {"inp": "p", "foldp": "x", "firstn": "y", "zp": "z", "outp": "o", "sensep": "o", "sinkp": "k",
          "xcmfb_sa1": "a", "xcmfb_sa2": "a"}
SIDE_N = {"inn": "p", "foldn": "x", "firstp": "y", "zn": "z", "outn": "o", "sensen": "o", "sinkn": "k",
          "xcmfb_sb1": "a", "xcmfb_sb2": "a"}
# DC level of each signal net at rest, from the sizer's node guides
LEVEL = {"p": 1.1, "x": 1.24, "y": 0.74, "z": 0.74, "o": 1.1, "k": 0.42, "a": 0.5}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)=(\S+)")


# Nets of the drawn RC network that the loop model loads, p side and n side
RC_NODES = {"vg1": ("vg1p", "vg1n"), "out1": ("out1p", "out1n"), "vg2": ("vg2p", "vg2n"), "out2": ("outp", "outn")}


def half(net):
    """Half-circuit node and side (+1 p, -1 n) of a net, or (None, 0) for an AC ground."""
    if net in SIDE_P:
        return SIDE_P[net], 1
    if net in SIDE_N:
        return SIDE_N[net], -1
    return None, 0


def read_capacitors(text, source="extracted netlist"):
    """Every capacitor card of a flat extracted netlist as (net, net, F)."""
    capacitors = []
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise SizerError(f"{source}:{number}: capacitor card '{line[:60]}' is cut short")
        match = VALUE.match(words[3])
        if not match:
            raise SizerError(f"{source}:{number}: capacitance '{words[3]}' is not a number")
        capacitors.append((words[1], words[2], float(match[1]) * SUFFIX[match[2].lower()]))
    if not capacitors:
        raise SizerError(f"{source}: no capacitor, not a capacitance extraction")
    return capacitors


def read_extraction(text, source="extracted netlist"):
    """Capacitors and shorted dummies of an extracted OTA netlist."""
    capacitors, dummies = read_capacitors(text, source), []
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) <= 5 or "fet_01v8" not in words[5]:
            continue
        drain, gate, source_net, bulk = words[1:5]
        if drain == gate == source_net and half(drain)[0] is not None:
            sizes = {key.lower(): float(value) for key, value in ASSIGNMENT.findall(line)}
            missing = [key for key in ("w", "l", "nf", "ad", "as", "pd", "ps") if key not in sizes]
            if missing:
                raise SizerError(f"{source}:{number}: dummy {words[0]} has no {', '.join(missing)}")
            dummies.append({"name": words[0], "net": drain, "bulk": bulk, "model": words[5], **sizes})
    return capacitors, dummies


def dummy_deck(dummies, output):
    """Each dummy on its own source at its net's level, read in AC at one frequency."""
    lines = ["* Gauvra wiring estimate: shorted dummies of the drawn OTA", f".lib {MODELS} tt", ".temp 27",
             "Vdd vdd 0 1.8"]
    names = []
    for index, dummy in enumerate(dummies):
        node, _ = half(dummy["net"])
        bulk = "vdd" if dummy["bulk"] == "vdd" else "0"
        lines += [f"V{index} n{index} 0 dc {LEVEL[node]} ac 1",
                  f"X{index} n{index} n{index} n{index} {bulk} {dummy['model']} W={dummy['w']:g} L={dummy['l']:g} "
                  f"nf={int(dummy['nf'])} ad={dummy['ad']:g} as={dummy['as']:g} pd={dummy['pd']:g} ps={dummy['ps']:g}"]
        names.append(f"imag(i(v{index}))")
    lines += [".control", "set num_threads=1", "set numdgt=10", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
    lines += [f"print {name} {'>' if index == 0 else '>>'} {output}" for index, name in enumerate(names)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def dummy_capacitance(dummies, folder):
    if not dummies:
        return []
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "wiring_dummies.txt"
    deck, names = dummy_deck(dummies, output)
    path = folder / "wiring_dummies.sp"
    path.write_text(deck)
    values = run_batch(path, output, names, "dummy run", TIMEOUT)
    return [abs(values[name.lower()]) / (2 * math.pi * PROBE_FREQUENCY) for name in names]


def estimate(text, folder, source="extracted netlist"):
    """Half-circuit capacitances of an extraction, summed by node pair."""
    capacitors, dummies = read_extraction(text, source)
    table = {}

    def add(first, second, relation, farad, origin):
        key = (first, second or "", relation, origin)
        table[key] = table.get(key, 0.0) + farad

    for net_a, net_b, farad in capacitors:
        (a, side_a), (b, side_b) = half(net_a), half(net_b)
        if a is None and b is None:
            continue
        if a is None:
            a, side_a, b, side_b = b, side_b, None, 0
        if b is None:
            add(a, None, "ground", farad, "wire")
        else:
            first, second = sorted((a, b))
            add(first, second, "same" if side_a == side_b else "mirror", farad, "wire")
    for dummy, farad in zip(dummies, dummy_capacitance(dummies, folder)):
        add(half(dummy["net"])[0], None, "ground", farad, "dummy")
    return [{"a": a, "b": b, "relation": relation, "origin": origin, "farad": farad}
            for (a, b, relation, origin), farad in sorted(table.items())]


def write(entries, path, source):
    lines = [f"# Generated by {GENERATOR} from {source}. Do not edit.",
             "# Wiring and shorted-dummy capacitance of the drawn OTA on the half-circuit nodes of the loop model.",
             "# Each capacitor counts half, for the p side and the n side alike.", ""]
    for entry in entries:
        lines += ["[[capacitance]]", f'a = "{entry["a"]}"', f'b = "{entry["b"]}"', f'relation = "{entry["relation"]}"',
                  f'origin = "{entry["origin"]}"', f"farad = {float(format(entry['farad'], '.5g'))!r}", ""]
    path.write_text("\n".join(lines))


def load(path=WIRING):
    """The committed wiring estimate, as (a, b, sign, farad) with b None for ground."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizerError(f"{Path(path).name}: cannot read the wiring estimate ({error})") from None
    entries = data.get("capacitance", [])
    if not entries:
        raise SizerError(f"{Path(path).name}: no capacitance entries")
    table = []
    for entry in entries:
        try:
            relation, farad = entry["relation"], float(entry["farad"])
            a, b = entry["a"], entry["b"] or None
        except (KeyError, TypeError, ValueError):
            raise SizerError(f"{Path(path).name}: entry {entry} lacks a, b, relation or farad") from None
        if relation not in ("ground", "same", "mirror") or not 0 <= farad < 1e-10 or a not in LEVEL:
            raise SizerError(f"{Path(path).name}: entry {entry} is out of range")
        table.append((a, b, {"ground": 0, "same": 1, "mirror": -1}[relation], farad))
    return table


# RC NETWORK
def rc_ground(net):
    """Rails and the static trim lines, which are AC grounds for the loop."""
    return net in ("vdd", "vss") or re.fullmatch(r"(gate|trim)\d(_b)?", net) is not None


def rc_estimate(text, source="extracted netlist"):
    """Wiring of the drawn RC network from each node of the loop model to AC ground, the mean
    of the p and n sides. Capacitors between signal nets lie across the network's own
    branches, mostly beside the integrating capacitors, and the trim code takes them up."""
    capacitors, _ = read_extraction(text, source)
    total = {}
    for first, second, farad in capacitors:
        for net, other in ((first, second), (second, first)):
            if rc_ground(other) and not rc_ground(net):
                total[net] = total.get(net, 0.0) + farad
    missing = [net for pair in RC_NODES.values() for net in pair if net not in total]
    if missing:
        raise SizerError(f"{source}: no wiring on {', '.join(missing)}")
    return {node: (total[p] + total[n]) / 2 for node, (p, n) in RC_NODES.items()}


def write_rc(values, path, source):
    lines = [f"# Generated by {GENERATOR} --rc from {source}. Do not edit.",
             "# Wiring of the drawn RC network to AC ground on the nodes that the loop model loads, mean of both sides.", "",
             "[farad]"]
    lines += [f"{node} = {float(format(values[node], '.5g'))!r}" for node in RC_NODES]
    path.write_text("\n".join(lines) + "\n")


def load_rc(path=RC_WIRING):
    """The committed wiring of the drawn RC network, in F by node."""
    try:
        values = tomllib.loads(Path(path).read_text()).get("farad", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizerError(f"{Path(path).name}: cannot read the RC network's wiring ({error})") from None
    for node in RC_NODES:
        if not isinstance(values.get(node), float) or not 0 <= values[node] < 1e-10:
            raise SizerError(f"{Path(path).name}: no wiring for {node}, or out of range")
    return {node: values[node] for node in RC_NODES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the sizer's wiring estimate from Magic's extraction.")
    parser.add_argument("netlist", type=Path, nargs="?")
    parser.add_argument("--rc", action="store_true", help="the RC network's wiring on the loop's nodes, into sizing/rc_wiring.toml")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--drawing", help="the drawing that was extracted, for the file's header (default the netlist's path)")
    args = parser.parse_args(argv)
    netlist = args.netlist or (RC_EXTRACTED if args.rc else EXTRACTED)
    out = args.out or (RC_WIRING if args.rc else WIRING)
    try:
        text = netlist.read_text()
        source = netlist.resolve().relative_to(ROOT) if netlist.resolve().is_relative_to(ROOT) else netlist
        if args.rc:
            entries = rc_estimate(text, str(netlist))
            write_rc(entries, out, args.drawing or source)
        else:
            entries = estimate(text, ROOT / "build" / "sizer", str(netlist))
            write(entries, out, args.drawing or source)
    except OSError as error:
        print(f"wiring: cannot read {netlist} ({error.strerror})", file=sys.stderr)
        return 1
    except SizerError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {len(entries)} entries")
    return 0


if __name__ == "__main__":
    sys.exit(main())
