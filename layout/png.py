# Datasheet picture of the drawn core

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "henmo_core.gds"
IMAGE = ROOT / "doc" / "henmo_core.png"
TOP = "henmo_core"
HEIGHT = 900
MARGIN = 1.0


def main():
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for path in (LAYOUT, properties):
        if not path.is_file():
            print(f"error: {path} not found", file=sys.stderr)
            sys.exit(1)

    # Load the core with the kit's colours, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(LAYOUT), False)
    view.load_layer_props(str(properties))
    view.active_cellview().set_cell_name(TOP)
    view.max_hier()

    # Frame the outline and keep the core's aspect
    box = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(box)
    width = int(round(HEIGHT * box.width() / box.height()))
    view.save_image(str(IMAGE), width, HEIGHT)
    print(f"wrote {IMAGE}: {width} x {HEIGHT} px, {IMAGE.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
