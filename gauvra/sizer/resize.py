import argparse
import re
import sys
from pathlib import Path

from gauvra.sizer import SizerError
from gauvra.sizer.check import RESULT, result_sizes
from gauvra.sizer.netlist import CMFB, OTA

# The bias bench loads each bias output with copies of the OTA's devices,
# named after the device with the OTA's number (xmn9_1, xmnb2)
BIAS_BENCH = Path(__file__).resolve().parents[2] / "benches" / "bias.spice"

JUNCTION = re.compile(r"^(X\S+) nf=(\d+) ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)$")


def number(value):
    return f"{value:.6g}"


def rewrite(text, values):
    """The netlist text with the named parameters of each instance set, comments and order kept."""
    lines = []
    seen = set()
    for line in text.split("\n"):
        body, marker, comment = line.partition("$")
        words = body.split()
        name = words[0].upper() if words else ""
        if name in values:
            seen.add(name)
            for key, value in values[name].items():
                pattern = re.compile(rf"(?<=\s){key}=\S+", re.IGNORECASE)
                if value is None:
                    body = re.sub(rf"\s{key}=\S+", "", body, flags=re.IGNORECASE)
                    continue
                if not pattern.search(body):
                    if key.lower() == "nf":
                        body = re.sub(r"(?<=\s)(L=\S+)", lambda match: f"{match[1]} nf={value}", body, count=1,
                                      flags=re.IGNORECASE)
                        continue
                    raise SizerError(f"{name}: no {key}= to set")
                body = pattern.sub(lambda match: match[0].split("=")[0] + "=" + value, body, count=1)
            line = body + marker + comment
        lines.append(line)
    return "\n".join(lines), seen


def copies(text, values):
    """values for the bench's copies of the OTA's devices, keyed by the copies' names."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        name = words[0].upper()
        base = name.rsplit("_", 1)[0] if "_" in name else name[:-1]
        if base in values:
            found[name] = values[base]
    return found


def apply(values, paths=(OTA, CMFB), bench=BIAS_BENCH):
    """Write values {instance: {parameter: text}} into the netlists and the bias bench's copies;
    every instance must be found in the netlists."""
    found = set()
    for path in paths:
        text, seen = rewrite(path.read_text(), values)
        path.write_text(text)
        found |= seen
    missing = sorted(set(values) - found)
    if missing:
        raise SizerError(f"no card for {', '.join(missing)} in the netlists")
    if bench is not None:
        text = bench.read_text()
        bench.write_text(rewrite(text, copies(text, values))[0])


def sizes(result_text):
    # a single finger carries no nf
    return {name: {"W": number(width), "L": number(length), "nf": str(fingers) if fingers > 1 else None}
            for name, (width, length, fingers) in result_sizes(result_text).items()}


def junctions(text):
    """ad, as, pd and ps of every MOS instance from the layout script's --junctions lines."""
    values = {}
    for line in text.split("\n"):
        match = JUNCTION.match(line.strip())
        if match:
            name, _, *numbers = match.groups()
            values[name] = dict(zip(("ad", "as", "pd", "ps"), (number(float(value)) for value in numbers)))
    if not values:
        raise SizerError("no junction lines")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gauvra.sizer.resize",
                                     description="Write the committed sizes, or the drawn junctions, into the OTA's netlists.")
    parser.add_argument("what", choices=("sizes", "junctions"))
    parser.add_argument("source", type=Path, nargs="?", default=RESULT,
                        help="the result file for sizes, the layout script's --junctions output for junctions")
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        apply(sizes(text) if args.what == "sizes" else junctions(text))
    except (OSError, SizerError) as error:
        print(f"resize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
