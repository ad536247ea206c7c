import os
import sys
import tomllib
from pathlib import Path

from gauvra.sizer import SizerError
from gauvra.sizer.netlist import CMFB, IN_PLACE, ROOT, cards
from gauvra.sizer.ngspice import PRINT_CHUNK, run_batch
from gauvra.sizer.sequence import NODESET, vector

RESULT = ROOT / "sizing" / "ota_result.toml"
TIMEOUT = 300  # s


def deck(header, netlist, names, output):
    """The sizer's own operating-point bench around the signed-off OTA."""
    prints = [f"print {' '.join(names[start:start + PRINT_CHUNK])} {'>' if start == 0 else '>>'} {output}"
              for start in range(0, len(names), PRINT_CHUNK)]
    return "\n".join([
        "* Gauvra sizer bench: the OTA at its in-place bias, one operating point",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        *IN_PLACE,
        ".nodeset " + " ".join(f"v({node})={value}" for node, value in NODESET.items()),
        ".control",
        "set num_threads=1",
        "op",
        *prints,
        ".endc",
        ".end",
    ]) + "\n"


def measure(folder, header, netlist):
    """Largest error of the predicted gm of sizing/ota_result.toml against one ngspice operating point."""
    try:
        result = tomllib.loads(RESULT.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizerError(f"{RESULT.name}: cannot read ({error})") from None
    devices = [device for device in result.get("device", []) if "gm_predicted_s" in device]
    if not devices:
        raise SizerError(f"{RESULT.name}: no device carries a predicted gm")
    cmfb = set(cards(CMFB.read_text()))
    names = [vector(device["name"], "gm", cmfb) for device in devices]

    output = folder / "sizer_gm.txt"
    path = folder / "sizer.sp"
    path.write_text(deck(header, netlist, names, output))
    simulated = run_batch(path, output, names, "operating point", TIMEOUT, log=folder / "sizer.log")
    return max(abs(device["gm_predicted_s"] / simulated[name.lower()] - 1)
               for device, name in zip(devices, names)) * 100


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        error = measure(folder, header, netlist)
    except KeyError as missing:
        print(f"sizer bench: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except SizerError as failure:
        print(f"sizer bench: {failure}", file=sys.stderr)
        return 1
    print(f"gm_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
