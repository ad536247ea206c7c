import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from gauvra.sizer import SizerError
from gauvra.sizer.netlist import CMFB, OTA, ROOT, cards, size_of

RESULT = ROOT / "sizing" / "ota_result.toml"
WORK = ROOT / "build" / "size_check"
TOLERANCE = 1e-9  # um, the files hold the sizes as decimals on the 0.01 um grid
TIMEOUT = 600  # s


def result_sizes(text, source="result"):
    """W, L and nf of every sized instance of a result file, the Miller capacitors and lead resistors too."""
    try:
        result = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{source}: not a result file ({error})") from None
    sizes = {}
    for device in result.get("device", []):
        if "w" not in device:
            continue
        try:
            sizes[device["name"]] = (float(device["w"]), float(device["l"]), int(device["nf"]))
        except (KeyError, TypeError, ValueError):
            raise SizerError(f"{source}: device {device.get('name', '?')} lacks W, L or nf") from None
    compensation = result.get("compensation")
    if not sizes or not compensation:
        raise SizerError(f"{source}: no devices or no compensation table")
    try:
        for name in compensation["cc_instances"]:
            sizes[name] = (float(compensation["cc_w"]), float(compensation["cc_w"]), 1)
        for name in compensation["rz_instances"]:
            sizes[name] = (float(compensation["rz_w"]), float(compensation["rz_l"]), 1)
    except (KeyError, TypeError, ValueError):
        raise SizerError(f"{source}: compensation table lacks its instances or sizes") from None
    return sizes


def netlist_sizes(names, texts):
    """W, L and nf of the named instances in the given netlists, nf 1 where a card has none."""
    found = {}
    for text in texts:
        found.update(cards(text))
    return {name: size_of(found[name], name) for name in names if name in found}


def differences(expected, actual, label):
    """One line for every instance whose W, L or nf differs, or that is missing on either side."""
    lines = []
    for name in sorted(set(expected) | set(actual)):
        if name not in actual:
            lines.append(f"{name}: missing in {label}")
        elif name not in expected:
            lines.append(f"{name}: in {label} only")
        else:
            (w0, l0, n0), (w1, l1, n1) = expected[name], actual[name]
            if abs(w0 - w1) > TOLERANCE or abs(l0 - l1) > TOLERANCE or n0 != n1:
                lines.append(f"{name}: committed W={w0:g} L={l0:g} nf={n0}, {label} W={w1:g} L={l1:g} nf={n1}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gauvra.sizer.check",
                                     description="Rerun the sizer into build/ and compare its sizes with the committed ones.")
    parser.add_argument("--rerun", type=Path, help="compare this result file instead of running the sizer")
    args = parser.parse_args(argv)
    try:
        committed = result_sizes(RESULT.read_text(), RESULT.name)
        problems = differences(committed, netlist_sizes(committed, (OTA.read_text(), CMFB.read_text())),
                               "circuits/ota.spice and circuits/cmfb.spice")
        rerun = args.rerun
        if rerun is None:
            rerun = WORK / "ota_result.toml"
            rerun.unlink(missing_ok=True)
            command = [sys.executable, "-m", "gauvra.sizer", "--out", str(rerun), "--work", str(WORK)]
            try:
                run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                raise SizerError(f"the sizer did not finish in {TIMEOUT} s") from None
            (WORK / "sizer.log").write_text(run.stdout + run.stderr)
            if run.returncode != 0:
                raise SizerError(f"the sizer failed: {(run.stderr or run.stdout).strip().splitlines()[-1:]}")
        problems += differences(committed, result_sizes(rerun.read_text(), str(rerun)), "the rerun")
    except OSError as error:
        print(f"size check: cannot read {error.filename} ({error.strerror})", file=sys.stderr)
        return 1
    except SizerError as error:
        print(f"size check: {error}", file=sys.stderr)
        return 1
    if problems:
        print("size check: the sizes differ from sizing/ota_result.toml", file=sys.stderr)
        print("\n".join(problems), file=sys.stderr)
        return 1
    print(f"size check: {len(committed)} instances agree in the rerun and in the netlists")
    return 0


if __name__ == "__main__":
    sys.exit(main())
