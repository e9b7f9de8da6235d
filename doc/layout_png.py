"""Picture of the drawn core for the datasheet, from the GDS that make layout writes."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, target):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no {gds}; run make layout first")
    if not os.path.isfile(LAYERS):
        sys.exit(f"layout_png: no layer properties at {LAYERS}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(target, 450, 800)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "nz_core.gds"),
         sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "nz_core_layout.png"))
