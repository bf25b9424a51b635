import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lna_core", "bias_ref", "bias_mirror", "rail_filter", "detector", "test_bus", "coexist_lna"]
WIDTH = 640

# interconnect and device layers only, so that implants and markers do not hide the wiring
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def render(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    path = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(path), WIDTH, height)
    print(f"{path.relative_to(ROOT)}: {box.width():.1f} um by {box.height():.1f} um")


def main(cells):
    for cell in cells or CELLS:
        render(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
