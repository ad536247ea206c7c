import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("gauvra_ota", "gauvra_bias")
PARAMETER = re.compile(r"(\w+)=(\S+)")
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise SystemExit(f"merge: {text} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def merge(text):
    """Parallel fingers of every MOS device in Magic's flat netlist, as one device of nf fingers.

    Fingers join when drain and source (either way round), gate, bulk, model, L and
    finger width agree. Junction areas and perimeters add up. Every other line is kept.
    """
    kept, groups, order = [], {}, []
    for line in text.split("\n"):
        words = line.split()
        is_mos = len(words) > 5 and words[0][0] in "Xx" and "fet" in words[5]
        if not is_mos:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        values = {key.lower(): number(value) for key, value in PARAMETER.findall(line)}
        if not {"w", "l", "ad", "as", "pd", "ps"} <= set(values):
            raise SystemExit(f"merge: {name} lacks w, l or a junction value")
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, bulk, model, round(values["l"], 4), round(values["w"], 4))
        if key not in groups:
            groups[key] = {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(kept)}
            order.append(key)
            kept.append(None)
        group = groups[key]
        group["nf"] += 1
        for item in ("ad", "as", "pd", "ps"):
            group[item] += values[item]

    merged = []
    for key in order:
        drain, gate, source, bulk, model, length, width = key
        group = groups[key]
        merged.append((group["at"], [drain, gate, source, bulk], model,
                       f"w={width * group['nf']:.6g} l={length:.6g} nf={group['nf']} ad={group['ad']:.6g} "
                       f"as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}", length, width))
    return kept, merged, sum(group["nf"] for group in groups.values())


def schematic(cell="gauvra_ota"):
    """Every schematic device as (name, in the CMFB, nets as Magic names them, model, L, finger width)."""
    sys.path.insert(0, str(ROOT / "layout"))
    if cell == "gauvra_bias":
        from gauvra_bias import read_devices as read_bias
        return [(name, False, device.nets, device.kind, device.l, device.w / device.nf)
                for name, device in read_bias().items()]
    from gauvra_ota import CMFB, read_cards, read_devices
    inside = set(read_cards(CMFB))
    outer = {"vdd", "vss", "sensep", "sensen", "vcm", "foldp", "foldn", "ibias_n"}
    found = []
    for name, device in read_devices().items():
        nets = tuple(net if name not in inside or net in outer else f"xcmfb_{net}" for net in device.nets)
        found.append((name, name in inside, nets, device.kind, device.l, device.w / device.nf))
    return found


def rename(kept, merged, cell="gauvra_ota"):
    """The netlist with each merged device named after its schematic instance, and the CMFB's
    devices in a subcircuit of their own, so that probes reach x1.xcmfb.NAME as on the schematic."""
    devices = schematic(cell)
    internal = sorted({net for _, cmfb, nets, *_ in devices if cmfb for net in nets if net.startswith("xcmfb_")})
    ports = ["vdd", "vss", "sensep", "sensen", "vcm", "foldp", "foldn", "ibias_n"] + internal
    used, cmfb_lines = set(), []

    def find(nets, kind, length, width, ordered):
        for name, cmfb, own, own_kind, own_length, own_width in devices:
            if name in used or own_kind != kind:
                continue
            if ordered:
                same = tuple(nets) == tuple(own) or tuple(nets) == tuple(own[::-1])
            else:
                same = (nets[1] == own[1] and sorted((nets[0], nets[2])) == sorted((own[0], own[2])))
            if same and abs(own_length / length - 1) < 0.01 and abs(own_width / width - 1) < 0.01:
                used.add(name)
                return name, cmfb
        return None, False

    def place(at, line, cmfb):
        """A CMFB device moves into the CMFB's subcircuit, any other stays where it was."""
        if cmfb:
            cmfb_lines.append(line)
        kept[at] = None if cmfb else line

    for at, nets, model, values, length, width in merged:
        name, cmfb = find(nets, "n" if "nfet" in model else "p", length, width, False)
        place(at, f"{name or 'XD' + str(at)} {' '.join(nets)} {model} {values}", cmfb)
    for index, line in enumerate(kept):
        words = (line or "").split()
        if len(words) > 3 and words[0][0] in "Xx" and ("res_high_po" in line or "cap_mim" in line):
            kind = "r" if "res_high_po" in line else "c"
            model_at = 4 if kind == "r" else 3
            values = {key.lower(): number(value) for key, value in PARAMETER.findall(line)}
            name, cmfb = find(words[1:3], kind, values["l"], values["w"], True)
            place(index, f"{name or words[0]} {' '.join(words[1:])}", cmfb)
    missing = sorted(name for name, *_ in devices if name not in used)
    if missing:
        raise SystemExit(f"merge: no extracted device for {', '.join(missing)}")

    text = [line for line in kept if line is not None]
    if not any(cmfb for _, cmfb, *_ in devices):
        return "\n".join(text)
    head = next(index for index, line in enumerate(text) if line.lower().startswith(".subckt"))
    block = [f".subckt gauvra_ota_cmfb {' '.join(ports)}", *cmfb_lines, ".ends gauvra_ota_cmfb", ""]
    text = text[:head] + block + text[:head + 1][head:] + [f"XCMFB {' '.join(ports)} gauvra_ota_cmfb"] + text[head + 1:]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("source", type=Path, nargs="?")
    parser.add_argument("target", type=Path, nargs="?")
    parser.add_argument("--cell", choices=CELLS, default="gauvra_ota")
    args = parser.parse_args(argv)
    args.source = args.source or EXTRACTED / f"{args.cell}.spice"
    args.target = args.target or EXTRACTED / f"{args.cell}_merged.spice"
    try:
        text = args.source.read_text()
    except OSError as error:
        print(f"merge: cannot read {args.source} ({error.strerror})", file=sys.stderr)
        return 1
    kept, merged, fingers = merge(text)
    if not merged:
        print(f"merge: no MOS device in {args.source}", file=sys.stderr)
        return 1
    args.target.write_text(rename(kept, merged, args.cell))
    print(f"wrote {args.target}: {fingers} fingers as {len(merged)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
