import argparse
import re
import sys
from pathlib import Path

from gauvra.errors import MeasureError

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "gauvra_rc.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def capacitance(text):
    """Wiring capacitance of every net in Magic's netlist, in F. A coupling capacitor counts
    in full on both of its nets, as each side sees it with the other held."""
    total = {}
    found = False
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) < 4:
            raise MeasureError(f"wiring: unreadable capacitor line: {line}")
        match = re.fullmatch(r"([-+0-9.e]+)([fpnu]?)", words[3].lower())
        if not match:
            raise MeasureError(f"wiring: {words[3]} is not a capacitance")
        value = float(match[1]) * SCALE.get(match[2], 1.0)
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
        found = True
    if not found:
        raise MeasureError("wiring: no capacitor in the netlist")
    return total


def partner(net, nets):
    for match in re.finditer("p", net):
        other = net[:match.start()] + "n" + net[match.end():]
        if other in nets:
            return other
    return None


def pairs(total):
    """(p net, its C, n net, its C, p over n less one) for every differential pair of nets."""
    rows = []
    for net in sorted(total):
        other = partner(net, total)
        if other:
            rows.append((net, total[net], other, total[other], total[net] / total[other] - 1))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of each differential pair of nets.")
    parser.add_argument("netlist", type=Path, nargs="?", default=EXTRACTED)
    parser.add_argument("--limit", type=float, default=3.0, help="largest imbalance, %%")
    args = parser.parse_args(argv)
    try:
        rows = pairs(capacitance(args.netlist.read_text()))
    except OSError as error:
        print(f"wiring: cannot read {args.netlist} ({error.strerror})", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    worst = 0.0
    print("| p net | fF | n net | fF | imbalance |")
    print("|---|---|---|---|---|")
    for net, value, other, other_value, imbalance in rows:
        print(f"| {net} | {value * 1e15:.1f} | {other} | {other_value * 1e15:.1f} | {100 * imbalance:+.2f} % |")
        worst = max(worst, abs(imbalance))
    print(f"largest imbalance {100 * worst:.2f} %")
    return 0 if 100 * worst <= args.limit else 1


if __name__ == "__main__":
    sys.exit(main())
