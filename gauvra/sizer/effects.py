import argparse
import json
import sys

from gauvra.sizer import SizerError, check_arithmetic, sequence
from gauvra.sizer.devices import GROUPS, L_EDGES, W_EDGES, geometry
from gauvra.sizer.netlist import ROOT
from gauvra.sizer.result import GENERATOR, write

WORK = ROOT / "build" / "sizer_effects"

# Each variant runs the whole sizer with one effect left out of its fits, so
# the sizes it writes are those that a fit blind to that effect would give.
EFFECTS = {
    "bins": "every width and length free over the whole BSIM4 range, not held in its start bin",
    "body": "gmbs left out of every device fit, so alpha = 1",
    "mim": "MIM capacitance taken as plate density times drawn area, with no side offset",
    "lead": "res_high_po taken as ohms per micron of length, with no head resistance",
}


def _no_bins():
    bins = {}
    for name, group in GROUPS.items():
        bins[group.length] = (L_EDGES[0], L_EDGES[-1])
        bins[(name, "w")] = (W_EDGES[0], W_EDGES[-1])
    return bins


def _no_body(fit_device):
    def fit(name, kind, width, length, op):
        return fit_device(name, kind, width, length, {**op, "gmbs": 0.0})
    return fit


def _passives(characterize, effect):
    def kit(session, folder):
        figures = characterize(session, folder)
        if effect == "mim":
            figures["mim"] = {**figures["mim"], "side_offset": 0.0}
        else:
            resistor = figures["resistor"]
            figures["resistor"] = {**resistor, "ohm_at_zero_length": 0.0}
        return figures
    return kit


def _traced(fit_all, points):
    def fit(op, x, kit):
        points.append(geometry(x))
        return fit_all(op, x, kit)
    return fit


def leave_out(effect):
    """Patch the sizer's sequence so that its fits ignore one effect."""
    if effect == "bins":
        sequence.start_bins = _no_bins
    elif effect == "body":
        sequence.fit_device = _no_body(sequence.fit_device)
    elif effect in ("mim", "lead"):
        sequence.characterize = _passives(sequence.characterize, effect)
    else:
        raise SizerError(f"no effect '{effect}'; choose one of {', '.join(EFFECTS)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gauvra.sizer.effects",
                                     description="Size the OTA again with one effect left out of the fits.")
    parser.add_argument("effect", choices=sorted(EFFECTS))
    parser.add_argument("--iterations", type=int, default=40)
    args = parser.parse_args(argv)
    try:
        check_arithmetic()
    except SizerError as error:
        print(f"effects: {error}", file=sys.stderr)
        return 1
    folder = WORK / args.effect
    for old in ("ota_result.toml", "stopped.json"):
        (folder / old).unlink(missing_ok=True)
    points = []
    sequence.fit_all = _traced(sequence.fit_all, points)
    try:
        leave_out(args.effect)
        outcome = sequence.size(args.iterations, folder=folder, log=lambda line: print(line, flush=True))
        path = write(outcome, folder / "ota_result.toml", f"{GENERATOR}.effects {args.effect}")
    except SizerError as error:
        print(f"effects: {args.effect}: {error}", file=sys.stderr)
        # The point where the run stopped is itself the answer for that effect
        stopped = {"error": str(error), "iteration": len(points),
                   "size": {name: list(size) for name, size in points[-1].items()} if points else {}}
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stopped.json").write_text(json.dumps(stopped, indent=1) + "\n")
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
