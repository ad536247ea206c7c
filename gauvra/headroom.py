import os
import re
import sys
from pathlib import Path

from gauvra.benchdeck import deck
from gauvra.errors import MeasureError
from gauvra.sizer import SizerError
from gauvra.sizer.ngspice import Ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota_headroom.spice"
OTAS = ("xdut.xcore.xota1.", "xdut.xcore.xota2.")
BODY = re.compile(r"^\s*(m\.(\S+)\.msky130_fd_pr__([np])fet_01v8)#body\s*:", re.M)
DUMMY_V = 1e-3  # V, a drawn dummy has gate, drain and source on one net


def devices(listing):
    """Every MOS device of both OTAs, as (vector stem, type), from ngspice's own vector list."""
    found = sorted({(stem, kind) for stem, path, kind in BODY.findall(listing)
                    if path.lower().startswith(OTAS)})
    for ota in OTAS:
        if not any(stem.lower().startswith("m." + ota) for stem, _ in found):
            raise MeasureError(f"no MOS device found under {ota.rstrip('.')}")
    return found


def margins(values, found):
    """vds minus vdsat of each device in mV, drawn dummies left out."""
    values = {name.lower(): value for name, value in values.items()}
    result = {}
    for stem, _ in found:
        try:
            vds, vgs, vdsat = (values[f"@{stem}[{name}]".lower()] for name in ("vds", "vgs", "vdsat"))
        except KeyError as missing:
            raise MeasureError(f"no value for {missing.args[0]}") from None
        if abs(vds) < DUMMY_V and abs(vgs) < DUMMY_V:
            continue
        result[stem] = (abs(vds) - abs(vdsat)) * 1e3
    if not result:
        raise MeasureError("every OTA device reads as a dummy")
    return result


def measure(folder, header, netlist):
    path = folder / "ota_headroom.sp"
    path.write_text(deck(DECK, header, netlist))
    spice = Ngspice(folder)
    try:
        spice.load(path)
        spice.op()
        found = devices(spice.command("display"))
        names = [f"@{stem}[{parameter}]" for stem, _ in found for parameter in ("vds", "vgs", "vdsat")]
        return margins(spice.values(names, "headroom"), found)
    finally:
        (folder / "ngspice.log").write_text("\n".join(spice.log) + "\n")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        result = measure(folder, header, netlist)
    except KeyError as missing:
        print(f"ota_headroom: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    except (MeasureError, SizerError) as failure:
        print(f"ota_headroom: {failure}", file=sys.stderr)
        return 1
    for stem, margin in sorted(result.items(), key=lambda item: item[1]):
        print(f"{stem[2:]} vds - vdsat: {margin:.1f} mV", file=sys.stderr)
    print(f"devices = {len(result)}")
    print(f"min_headroom_mv = {min(result.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
