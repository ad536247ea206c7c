import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gauvra_rc import read_devices  # noqa: E402
from merge_fingers import merge  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build" / "extracted" / "gauvra_rc.spice"
TARGET = ROOT / "build" / "extracted" / "gauvra_rc_named.spice"


def name_devices(kept, merged, devices):
    """The merged MOS devices under their schematic names, so that probes such as
    @m.xrc.xswitch_c1p_1.msky130_fd_pr__pfet_01v8[gds] reach them. Dummies keep a
    made-up name, and a schematic device with no drawn match is an error."""
    used = set()
    for at, nets, model, values, length, width in merged:
        kind = "n" if "nfet" in model else "p"
        drain, gate, source, _ = nets
        found = None
        for name, device in devices.items():
            if name in used or device.kind != kind:
                continue
            own_drain, own_gate, own_source = device.nets
            if gate != own_gate or sorted((drain, source)) != sorted((own_drain, own_source)):
                continue
            if abs(device.l / length - 1) < 0.01 and abs(device.finger / width - 1) < 0.01:
                found = name
                break
        if found:
            used.add(found)
        kept[at] = f"{found or 'XD' + str(at)} {' '.join(nets)} {model} {values}"
    missing = sorted(name for name, device in devices.items() if device.kind in "np" and name not in used)
    if missing:
        raise SystemExit(f"name: no extracted device for {', '.join(missing)}")
    return "\n".join(line for line in kept if line is not None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of the extracted RC network and name its devices.")
    parser.add_argument("source", type=Path, nargs="?", default=SOURCE)
    parser.add_argument("target", type=Path, nargs="?", default=TARGET)
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
    except OSError as error:
        print(f"name: cannot read {args.source} ({error.strerror})", file=sys.stderr)
        return 1
    kept, merged, fingers = merge(text)
    if not merged:
        print(f"name: no MOS device in {args.source}", file=sys.stderr)
        return 1
    args.target.write_text(name_devices(kept, merged, read_devices()))
    print(f"wrote {args.target}: {fingers} fingers as {len(merged)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
