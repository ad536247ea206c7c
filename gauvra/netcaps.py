import argparse
import sys
from collections import Counter
from pathlib import Path

from gauvra.errors import MeasureError
from gauvra.sizer import SizerError
from gauvra.sizer.wiring import read_capacitors

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "gauvra_ota.spice"
RC_EXTRACTED = ROOT / "build" / "extracted" / "gauvra_rc.spice"
LIMIT_PCT = 3.0  # largest spread of a pair's wiring capacitance

# Each pair as (p half, n half): inp drives foldp, firstn, zp and outp
OTA_PAIRS = (("inp", "inn"), ("foldp", "foldn"), ("firstn", "firstp"), ("sinkp", "sinkn"), ("zp", "zn"),
             ("outp", "outn"), ("sensep", "sensen"), ("xcmfb_sa1", "xcmfb_sb1"), ("xcmfb_sa2", "xcmfb_sb2"))


def capacitance(text):
    """Wiring capacitance of every net in F: each capacitor of a flat extracted netlist counted on both its nets."""
    try:
        capacitors = read_capacitors(text)
    except SizerError as error:
        raise MeasureError(str(error)) from None
    total = Counter()
    for first, second, value in capacitors:
        if value < 0:
            raise MeasureError(f"negative capacitance {value:g} F between {first} and {second}")
        total[first] += value
        total[second] += value
    return total


def spread(first, second):
    """Difference of the two nets' capacitance over the smaller, in percent."""
    return 100 * (first - second) / min(first, second)


def partner(net, nets):
    """The net that differs from net in one p for n, if there is one."""
    for index, letter in enumerate(net):
        if letter == "p" and net[:index] + "n" + net[index + 1:] in nets:
            return net[:index] + "n" + net[index + 1:]
    return None


def named_pairs(total):
    """Every pair of nets whose names differ in one p for n, as the RC network names them."""
    return tuple((net, partner(net, total)) for net in sorted(total) if partner(net, total))


def pair_table(total, pairs):
    rows = []
    for first, second in pairs:
        missing = [net for net in (first, second) if net not in total]
        if missing:
            raise MeasureError(f"no wiring on {', '.join(missing)}")
        rows.append((first, second, total[first] * 1e15, total[second] * 1e15, spread(total[first], total[second])))
    return rows


def rst(rows):
    header = ("Pair", "p half (fF)", "n half (fF)", "Spread (%)")
    body = [(f"{first} / {second}", f"{a:.1f}", f"{b:.1f}", f"{value:+.2f}") for first, second, a, b, value in rows]
    widths = [max(len(row[index]) for row in (header, *body)) for index in range(4)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, body), rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gauvra.netcaps",
                                     description="Wiring capacitance of each differential pair of nets of an extraction.")
    parser.add_argument("netlist", type=Path, nargs="?")
    parser.add_argument("--rc", action="store_true",
                        help="the RC network, its pairs found by name (default the OTA and its own pairs)")
    args = parser.parse_args(argv)
    netlist = args.netlist or (RC_EXTRACTED if args.rc else EXTRACTED)
    try:
        total = capacitance(netlist.read_text())
        rows = pair_table(total, named_pairs(total) if args.rc else OTA_PAIRS)
        if not rows:
            raise MeasureError("no pair of nets")
    except (OSError, MeasureError) as error:
        print(f"netcaps: {error}", file=sys.stderr)
        return 1
    print(rst(rows))
    worst = max(rows, key=lambda row: abs(row[4]))
    print(f"largest spread {worst[4]:+.2f} % on {worst[0]} / {worst[1]}, limit {LIMIT_PCT:g} %")
    return 0 if abs(worst[4]) <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
