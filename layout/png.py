"""Pictures of the drawn cells for the README: build/layout/CELL.gds -> doc/img/CELL.png."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def render(gds, png, width=900):
    if not os.path.exists(gds):
        raise SystemExit(f"png.py: {gds} is missing: run make layout first")
    if not os.path.exists(LYP):
        raise SystemExit(f"png.py: the kit's layer table {LYP} is missing")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(png, width, min(height, 1400), 0, 0, 0, box, False)


def main(cells):
    for cell in cells:
        render(f"build/layout/{cell}.gds", f"doc/img/{cell}.png")
        print(f"doc/img/{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["ota", "integ1"]))
