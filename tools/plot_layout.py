"""Layout pictures of the drawn blocks"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["rf_switch", "ant_esd", "rail_clamp"]
PIXELS = 900


def render(gds, png, layers):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(200, round(PIXELS * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, PIXELS, height)
    print(f"wrote {png} ({PIXELS} x {height}) from {gds}", flush=True)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        print(f"error: no layer properties {layers}", file=sys.stderr)
        return 1
    for cell in CELLS:
        gds = os.path.join(root, "build", "extracted", f"{cell}.gds")
        if not os.path.isfile(gds):
            print(f"error: no {gds}; run make layout-png", file=sys.stderr)
            return 1
        layout = db.Layout()
        layout.read(gds)
        if layout.top_cell() is None:
            print(f"error: {gds} has no top cell", file=sys.stderr)
            return 1
        render(gds, os.path.join(root, "doc", f"{cell}_layout.png"), layers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
