import argparse
import sys
import tomllib
from pathlib import Path

from gauvra.sizer import SizerError, check_arithmetic
from gauvra.sizer.netlist import ROOT
from gauvra.sizer.result import GENERATOR, write, write_history
from gauvra.sizer.sequence import WORK, size, whole_finger_free, write_case
from gauvra.sizer.settle import perturbed

DEFAULT_OUT = ROOT / "sizing" / "ota_result.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Size the Gauvra OTA by sequential geometric programming.")
    parser.add_argument("--iterations", type=int, default=40, help="largest number of iterations (default 40)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="result file (default sizing/ota_result.toml)")
    parser.add_argument("--case", type=Path, help="also write the final point as a JSON test case")
    parser.add_argument("--work", type=Path, default=WORK, help="work folder for benches and history (default build/sizer)")
    parser.add_argument("--end-game", type=Path, metavar="RESULT",
                        help="run only the whole-finger phase, from the point and last trust of this result file")
    parser.add_argument("--perturb", type=float, default=0.0,
                        help="with --end-game, move every size by this relative amount, alternately up and down")
    args = parser.parse_args(argv)
    command = GENERATOR + (f" --iterations {args.iterations}" if args.iterations != 40 else "")
    log = lambda line: print(line, flush=True)
    try:
        check_arithmetic()
        if args.end_game:
            try:
                result = tomllib.loads(args.end_game.read_text())
                start, trust = result["point"], float(result["run"]["final_trust"])
            except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
                raise SizerError(f"{args.end_game}: no point or final trust to start from ({error})") from None
            command += f" --end-game {args.end_game} --perturb {args.perturb:g}"
            outcome = size(args.iterations, folder=args.work, log=log, start=perturbed(start, args.perturb, whole_finger_free()),
                           trust=trust)
        else:
            outcome = size(args.iterations, folder=args.work, log=log)
        path = write(outcome, args.out, command)
        write_history(outcome["history"], args.work / "history.csv")
        if args.case:
            write_case(outcome, args.case)
    except SizerError as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
