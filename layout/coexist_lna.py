import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import geometry

ROOT = geometry.ROOT
DECODER = ROOT / "build/flow/results/sky130hd/test_decoder/base/6_final.gds"
DECODER_NETLIST = ROOT / "build/flow/test_decoder_lvs.spice"
GDS = ROOT / "build/gds/coexist_lna.gds"
LEF = ROOT / "build/lef/coexist_lna.lef"
NETLIST = ROOT / "build/macro/coexist_lna.spice"
LABEL_PURPOSE, PIN_PURPOSE = 5, 16
SIGNAL_WIDTH = 0.5
VIA_PAD = 0.5
METALS = {number: name for name, (number, _) in geometry.LAYERS.items() if name in geometry.LABELS}


class Block:
    """A drawn cell or the routed decoder placed in the macro, with its pins in the macro's micrometres.

    The block's own labels and pin shapes are dropped from the copy, so that only the macro's
    labels name nets in the extraction (the flow's labels name none, and a cell's inner labels
    would clash between cells).
    """

    def __init__(self, drawing, path, x, y, rotation=0, mirror=False):
        source = db.Layout()
        source.read(str(path))
        top = source.top_cell()
        self.name = top.name
        self.pins = read_pins(source, top)

        cell = drawing.layout.create_cell(f"{top.name}_block")
        cell.copy_tree(top)
        for index in drawing.layout.layer_indexes():
            if drawing.layout.get_info(index).datatype in (LABEL_PURPOSE, PIN_PURPOSE):
                cell.shapes(index).clear()

        turn = db.DCplxTrans(1.0, rotation, mirror, 0, 0)
        box = turn * top.dbbox()
        self.trans = db.DCplxTrans(x - box.left, y - box.bottom) * turn
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = self.trans * top.dbbox()
        self.pins = {name: [(layer, self.trans * pin) for layer, pin in boxes] for name, boxes in self.pins.items()}

    def pin(self, name, index=0):
        """Layer and box of one of the block's pins."""
        if name not in self.pins:
            raise KeyError(f"{self.name} has no pin {name}")
        return self.pins[name][index]


def read_pins(layout, top):
    """Every pin shape of the top cell with the label that lies on it, by label."""
    pins = {}
    for number, layer in METALS.items():
        shapes = layout.layer(number, PIN_PURPOSE)
        texts = layout.layer(number, LABEL_PURPOSE)
        labels = [(shape.text_string, shape.dtext.trans.disp) for shape in top.shapes(texts).each() if shape.is_text()]
        for shape in top.shapes(shapes).each():
            box = shape.dbbox()
            names = {text for text, point in labels if box.enlarged(0.001, 0.001).contains(db.DPoint(point.x, point.y))}
            if len(names) != 1:
                raise RuntimeError(f"{top.name}: pin shape {box} on {layer} carries labels {sorted(names)}")
            pins.setdefault(names.pop(), []).append((layer, box))
    return pins


class Macro(geometry.Drawing):
    """The top cell, wired with straps drawn here."""

    def strap(self, layer, points, width):
        """A Manhattan strap through points, each segment a rectangle with square ends."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"strap segment {x1, y1} to {x2, y2} is not Manhattan")
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, lower, upper, x, y, width, height=None):
        """A stack of cuts from lower to upper, centred on x, y."""
        if geometry.STACK.index(lower) > geometry.STACK.index(upper):
            lower, upper = upper, lower
        if lower == upper:
            return
        height = width if height is None else height
        self.stack(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def route(self, points, start, end, width=SIGNAL_WIDTH, horizontal="met3", vertical="met2"):
        """A strap through points with horizontal runs on one layer and vertical runs on another.

        start and end are the layers of the pins under the first and last points, and each
        bend and each pin gets its stack of cuts.
        """
        layers = []
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2 and x1 != x2:
                layers.append(horizontal)
            elif x1 == x2 and y1 != y2:
                layers.append(vertical)
            else:
                raise ValueError(f"route segment {x1, y1} to {x2, y2} is not Manhattan")
        for layer, first, second in zip(layers, points, points[1:]):
            self.strap(layer, [first, second], width)
        pad = max(width, VIA_PAD)
        for layer, other, point in zip(layers, layers[1:], points[1:]):
            if layer != other:
                self.via(layer, other, *point, pad)
        self.via(start, layers[0], *points[0], pad)
        self.via(layers[-1], end, *points[-1], pad)


def lvs_netlist():
    """cells/coexist_lna.spice with its includes written out and the routed decoder without wire capacitance."""
    folder = ROOT / "cells"
    text = (folder / "coexist_lna.spice").read_text()
    lines = [f"* coexist_lna for LVS, written by layout/coexist_lna.py from cells/coexist_lna.spice", ""]
    for line in text.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = (folder / match.group(1)).resolve()
        if path.name == "test_decoder.spice":
            path = DECODER_NETLIST
        if not path.exists():
            raise FileNotFoundError(f"{path} is not built")
        lines += path.read_text().splitlines()
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    NETLIST.write_text("\n".join(lines) + "\n")


def write_lef():
    """The macro's LEF, written by Magic from the GDS, with every shape but the pins hidden."""
    LEF.parent.mkdir(parents=True, exist_ok=True)
    script = LEF.parent / "lef.tcl"
    script.write_text(f"gds read {GDS}\nload coexist_lna\nlef write {LEF} -hide\nquit -noprompt\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=LEF.parent, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0 or not LEF.exists():
        raise RuntimeError(f"magic did not write the LEF:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def main():
    for path in [DECODER, DECODER_NETLIST]:
        if not path.exists():
            sys.exit(f"{path} is not built; run the flow first")
    macro = Macro("coexist_lna")
    draw(macro)
    macro.write(GDS)
    box = macro.top.dbbox()
    print(f"coexist_lna: {box.width():.2f} um by {box.height():.2f} um, {box.area() * 1e-6:.4f} mm2")
    lvs_netlist()
    write_lef()


def draw(macro):
    raise NotImplementedError


if __name__ == "__main__":
    main()
