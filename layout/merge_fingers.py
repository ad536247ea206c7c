import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build" / "extracted" / "gauvra_ota.spice"
TARGET = ROOT / "build" / "extracted" / "gauvra_ota_merged.spice"
PARAMETER = re.compile(r"(\w+)=(\S+)")
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise SystemExit(f"merge: {text} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def merge(text):
    """Magic's flat netlist with the parallel fingers of every MOS device as one device of nf fingers.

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

    for index, key in enumerate(order):
        drain, gate, source, bulk, model, length, width = key
        group = groups[key]
        kept[group["at"]] = (f"XF{index} {drain} {gate} {source} {bulk} {model} w={width * group['nf']:.6g} "
                             f"l={length:.6g} nf={group['nf']} ad={group['ad']:.6g} as={group['as']:.6g} "
                             f"pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return "\n".join(kept), sum(group["nf"] for group in groups.values()), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("source", type=Path, nargs="?", default=SOURCE)
    parser.add_argument("target", type=Path, nargs="?", default=TARGET)
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
    except OSError as error:
        print(f"merge: cannot read {args.source} ({error.strerror})", file=sys.stderr)
        return 1
    merged, fingers, devices = merge(text)
    if not devices:
        print(f"merge: no MOS device in {args.source}", file=sys.stderr)
        return 1
    args.target.write_text(merged)
    print(f"wrote {args.target}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
