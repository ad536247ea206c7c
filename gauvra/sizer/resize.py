import argparse
import re
import sys
from pathlib import Path

from gauvra.sizer import SizerError
from gauvra.sizer.check import RESULT, result_sizes
from gauvra.sizer.netlist import CMFB, OTA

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
                if not pattern.search(body):
                    raise SizerError(f"{name}: no {key}= to set")
                body = pattern.sub(lambda match: match[0].split("=")[0] + "=" + value, body, count=1)
            line = body + marker + comment
        lines.append(line)
    return "\n".join(lines), seen


def apply(values, paths=(OTA, CMFB)):
    """Write values {instance: {parameter: text}} into the netlists; every instance must be found."""
    found = set()
    for path in paths:
        text, seen = rewrite(path.read_text(), values)
        path.write_text(text)
        found |= seen
    missing = sorted(set(values) - found)
    if missing:
        raise SizerError(f"no card for {', '.join(missing)} in the netlists")


def sizes(result_text):
    return {name: {"W": number(width), "L": number(length), **({"nf": str(fingers)} if fingers > 1 else {})}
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
