import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import geometry

CELLS = ["lna_core", "bias_ref", "bias_mirror", "rail_filter", "detector", "test_bus"]


def write_stress(name, drawing):
    """The cell's stressed devices into build/layout/stress/CELL.spice, then every cell's into stress.spice."""
    folder = geometry.BUILD / "stress"
    folder.mkdir(parents=True, exist_ok=True)
    fragment = folder / f"{name}.spice"
    if drawing.stress:
        fragment.write_text(drawing.stress_netlist("layout/draw.py"))
    else:
        fragment.unlink(missing_ok=True)
    parts = [(folder / f"{cell}.spice") for cell in CELLS]
    text = "".join(part.read_text() for part in parts if part.exists())
    (geometry.BUILD / "stress.spice").write_text(text)


def main(names):
    names = names or CELLS
    geometry.run_device_batch(names)
    for name in names:
        drawing = geometry.Drawing(name)
        importlib.import_module(name).draw(drawing)
        drawing.write(geometry.ROOT / "build" / "gds" / f"{name}.gds")
        write_stress(name, drawing)
        box = drawing.top.dbbox()
        print(f"{name}: {box.width():.2f} um by {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
