import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import geometry

CELLS = ["lna_core", "bias_mirror", "rail_filter"]


def main(names):
    names = names or CELLS
    geometry.run_device_batch(names)
    for name in names:
        drawing = geometry.Drawing(name)
        importlib.import_module(name).draw(drawing)
        drawing.write(geometry.ROOT / "build" / "gds" / f"{name}.gds")
        box = drawing.top.dbbox()
        print(f"{name}: {box.width():.2f} um by {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
