import argparse
import sys
from pathlib import Path

from gauvra.sizer import SizerError
from gauvra.sizer.netlist import ROOT
from gauvra.sizer.result import GENERATOR, write, write_history
from gauvra.sizer.sequence import WORK, size, write_case

DEFAULT_OUT = ROOT / "sizing" / "ota_result.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Size the Gauvra OTA by sequential geometric programming.")
    parser.add_argument("--iterations", type=int, default=40, help="largest number of iterations (default 40)")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="result file (default sizing/ota_result.toml)")
    parser.add_argument("--case", type=Path, help="also write the final point as a JSON test case")
    parser.add_argument("--work", type=Path, default=WORK, help="work folder for benches and history (default build/sizer)")
    args = parser.parse_args(argv)
    command = GENERATOR + (f" --iterations {args.iterations}" if args.iterations != 40 else "")
    try:
        outcome = size(args.iterations, folder=args.work, log=lambda line: print(line, flush=True))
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
