"""Renders the drawn slice to doc/slice01_layout.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "aladroop_slice_01.gds"
PNG = ROOT / "doc" / "slice01_layout.png"
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    if not GDS.is_file():
        sys.exit(f"picture: {GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    if COLOURS.is_file():
        view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(PNG), 460, 1150)
    print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
