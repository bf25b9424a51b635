import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "psdm": (94, 20), "nsdm": (93, 44), "npc": (95, 20),
    "boundary": (235, 4),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# metal stack from li1 up: cut layer, cut size, cut spacing, enclosure below, enclosure above
# The enclosures are the larger of each rule pair on all four sides, which is always legal.
CUTS = {
    ("li1", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
    ("met4", "met5"): ("via4", 0.80, 0.80, 0.19, 0.31),
}
STACK = ["li1", "met1", "met2", "met3", "met4", "met5"]


def run_device_batch(cells):
    """Writes one GDS per device of the named cells with Magic's own sky130 generators, in one batch call."""
    BUILD.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    done = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout/devices.tcl")],
        cwd=BUILD, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        env={**os.environ, "LAYOUT_CELLS": " ".join(cells)},
    )
    if done.returncode != 0:
        raise RuntimeError(f"magic failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


class Drawing:
    """One top cell in its own layout, drawn in micrometres."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {}
        self.stress = []

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def label(self, layer, text, x, y):
        number, datatype = LABELS[layer]
        self.top.shapes(self.layout.layer(number, datatype)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pin(self, layer, text, x1, y1, x2, y2):
        """A port: metal, a pin shape over it and the label at its centre."""
        box = self.rect(layer, x1, y1, x2, y2)
        number, datatype = PINS[layer]
        self.top.shapes(self.layout.layer(number, datatype)).insert(box)
        self.label(layer, text, box.center().x, box.center().y)
        return box

    def device(self, name):
        """The generator's cell for a device of layout/devices.tcl, copied once into this layout."""
        if name not in self.devices:
            source = db.Layout()
            source.read(str(BUILD / f"{name}.gds"))
            wrapper = source.cell(name)
            children = [source.cell(index) for index in wrapper.each_child_cell()]
            if len(children) != 1:
                raise RuntimeError(f"{name}.gds holds {len(children)} devices")
            cell = self.layout.create_cell(children[0].name)
            cell.copy_tree(children[0])
            self.devices[name] = cell
        return self.devices[name]

    def place(self, name, x, y, rotation=0, mirror=False):
        """An instance of a device with its origin (the device's centre) at x, y."""
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return self.top.insert(db.DCellInstArray(self.device(name).cell_index(), trans))

    def shapes(self, instance, layer):
        """Boxes of one layer of a placed device, in the top cell's micrometres."""
        index = self.layer(layer)
        boxes = []
        iterator = instance.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                boxes.append((instance.dcplx_trans * iterator.dtrans() * shape.dbox).bbox())
            iterator.next()
        return boxes

    def cuts(self, lower, upper, x1, y1, x2, y2):
        """An array of cuts between two adjacent layers over a rectangle, with both metals drawn."""
        cut, size, space, below, above = CUTS[(lower, upper)]
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        margin = max(below, above)
        pitch = size + space
        columns = max(1, int((box.width() - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((box.height() - 2 * margin - size) / pitch + 1e-6) + 1)
        if box.width() < size + 2 * margin - 1e-6 or box.height() < size + 2 * margin - 1e-6:
            raise ValueError(f"{lower}-{upper} cut does not fit in {box}")
        left = snap(box.center().x - (columns * size + (columns - 1) * space) / 2)
        bottom = snap(box.center().y - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(cut, x, y, x + size, y + size)
        self.rect(lower, box.left, box.bottom, box.right, box.top)
        self.rect(upper, box.left, box.bottom, box.right, box.top)

    def column(self, lower, upper, x, y1, y2, width=0.33):
        """Cuts from lower to upper in a column of the given width centred on x."""
        self.stack(lower, upper, x - width / 2, y1, x + width / 2, y2)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Cuts through every layer from lower to upper over one rectangle."""
        levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for below, above in zip(levels, levels[1:]):
            self.cuts(below, above, x1, y1, x2, y2)

    def ptap(self, x1, y1, x2, y2):
        """A p-tap strip with li1 and met1 over it. The shorter side must be 0.41 um or more."""
        self.tap("psdm", x1, y1, x2, y2)

    def ntap(self, x1, y1, x2, y2):
        """An n-tap strip with li1 and met1 over it, to be drawn inside an n-well."""
        self.tap("nsdm", x1, y1, x2, y2)

    def tap(self, implant, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.rect("tap", box.left, box.bottom, box.right, box.top)
        self.rect(implant, box.left - 0.125, box.bottom - 0.125, box.right + 0.125, box.top + 0.125)
        size, pitch, margin = 0.17, 0.34, 0.12
        along_x = box.width() >= box.height()
        length = box.width() if along_x else box.height()
        count = max(1, int((length - 2 * margin - size) / pitch) + 1)
        start = snap((length - (count * size + (count - 1) * (pitch - size))) / 2)
        for index in range(count):
            offset = start + index * pitch
            if along_x:
                x, y = box.left + offset, snap(box.center().y - size / 2)
            else:
                x, y = snap(box.center().x - size / 2), box.bottom + offset
            self.rect("licon", x, y, x + size, y + size)
        self.cuts("li1", "met1", box.left, box.bottom, box.right, box.top)

    def ptap_ring(self, x1, y1, x2, y2, width=0.41):
        """Four p-tap strips round a rectangle, outer edge on it."""
        self.ptap(x1, y1, x2, y1 + width)
        self.ptap(x1, y2 - width, x2, y2)
        self.ptap(x1, y1 + width, x1 + width, y2 - width)
        self.ptap(x2 - width, y1 + width, x2, y2 - width)

    def stressed(self, name, model, drain, gate, source, w, l, sa, sb, body="VSS"):
        """A ratio device whose drawn diffusion lengths, in um from each gate edge, go into the stress netlist."""
        self.stress.append((name, model, drain, gate, source, body, w, l, snap(sa), snap(sb)))

    def stress_netlist(self, source):
        """The stressed devices as one subcircuit, stress_CELL, with its nets in sorted order as ports.

        Its parameter on (1 or 0) keeps or drops the drawn sa and sb, so that one deck can set
        the drawn devices beside the same devices with no stress.
        """
        nets = sorted({net for entry in self.stress for net in entry[2:6]})
        name = self.top.name
        lines = [f"* drawn sa and sb of {name}'s ratio devices, written by {source}", f".subckt stress_{name} {' '.join(nets)} on=1"]
        for device, model, drain, gate, source_net, body, w, l, sa, sb in self.stress:
            lines.append(f"X{device} {drain} {gate} {source_net} {body} {model} W={w} L={l} nf=1 sa={{on*{sa}}} sb={{on*{sb}}}")
        lines += [".ends", ""]
        return "\n".join(lines)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)
