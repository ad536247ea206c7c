import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "gauvra_ota.gds"
PNG = ROOT / "doc" / "layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Drawing layers only: implants, markers and cuts hide the devices at this scale
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Picture of the drawn OTA.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=PNG)
    parser.add_argument("--height", type=int, default=1400, help="pixels")
    args = parser.parse_args(argv)
    if not args.gds.exists():
        print(f"picture: {args.gds} is missing, run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    box = view.cellview(0).cell.dbbox()
    width = round(args.height * box.width() / box.height())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(str(args.out), width, args.height)
    print(f"wrote {args.out}: {width} x {args.height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
