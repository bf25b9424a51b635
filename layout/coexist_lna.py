import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import geometry
from geometry import snap

ROOT = geometry.ROOT
DECODER = ROOT / "build/flow/results/sky130hd/test_decoder/base/6_final.gds"
DECODER_NETLIST = ROOT / "build/flow/test_decoder_lvs.spice"
GDS = ROOT / "build/gds/coexist_lna.gds"
LEF = ROOT / "build/lef/coexist_lna.lef"
NETLIST = ROOT / "build/macro/coexist_lna.spice"
LABEL_PURPOSE, PIN_PURPOSE = 5, 16
SIGNAL_WIDTH = 0.5
STUB = 1.0

# a cut stack next to a cell's MIM keeps its met3 1.34 um from the plate (capm.11)
MIM_CLEARANCE = 2.0

# outline and lower-left corners of the blocks, in um
WIDTH, HEIGHT = 239.0, 202.0
CORE = (2.0, 9.0)
RAIL = (2.0, 86.0)
DETECTOR = (131.0, 27.83)
TEST_BUS = (180.0, 9.0)
MIRROR = (131.0, 140.8)
REFERENCE = (131.0, 95.0)
DECODER_AT = (183.0, 86.0)

# vertical tracks (met2) of the spine between the core and filter and the blocks on the right
SPINE = {"VDDF": 122.5, "VB2": 124.5, "REP": 125.5, "VBG": 126.5, "VSS": 128.5}

# vertical tracks right of the decoder, one a decoder output
DECODER_TRACKS = {"ON": 229.0, "ON_B": 230.0, "LOW": 231.0, "LOW_B": 232.0, "EN_REP": 233.0,
                  "EN_CLAMP": 234.0, "EN_DET": 235.0, "EN_REP_B": 236.0}

# other vertical tracks
VERTICAL = {"ATEST": 177.0, "DET": 172.0, "ON": 171.5, "ON_B": 172.5, "VBD": 174.0, "DETECTOR_VSS": 176.0,
            "DECODER_VDD": 179.5, "DECODER_VSS": 181.5, "BUS_VDD": 213.0, "BUS_VSS": 215.0}

# horizontal tracks (met3); VBG and EN_CLAMP share a height at opposite ends of the lower edge
BOTTOM_TRACKS = {"LOW": 2.0, "LOW_B": 3.0, "EN_REP": 4.0, "VBG": 5.0, "EN_CLAMP": 5.0, "EN_DET": 6.0, "BUS_VSS": 7.75}
TRUNKS = {"VDD": 79.5, "VSS": 84.0}
LOWER_TRACKS = {"DET": 52.63, "EN_REP_B": 57.5}
UPPER_TRACKS = {"VBD": 132.0, "PB": 134.0, "ON": 136.0, "ON_B": 137.0, "VB2": 138.5}
TOP_TRACK = 198.5
POWER_WIDTH = 2.0
VDD_END, VSS_END = 214.0, 216.0
OUT_PIN_X = 117.0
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

    def stub(self, macro, name, reach=STUB, index=0):
        """The pin's metal carried straight out of the block by reach, and the point where it ends.

        Cuts onto a pin inside the block could land on a plate or a cut of the block's own, so
        every route starts outside. The strap covers the whole pin shape, because the flow draws
        the last stretch of its pins on the pin purpose alone, which the copy drops.
        """
        layer, box = self.pin(name, index)
        side = min((box.left - self.box.left, "west"), (self.box.right - box.right, "east"),
                   (box.bottom - self.box.bottom, "south"), (self.box.top - box.top, "north"))[1]
        thick = max(SIGNAL_WIDTH, min(box.width(), box.height()))
        x, y = box.center().x, box.center().y
        macro.rect(layer, box.left, box.bottom, box.right, box.top)
        if side in ("west", "east"):
            edge = self.box.left if side == "west" else self.box.right
            end = edge - reach if side == "west" else edge + reach
            macro.rect(layer, snap(min(edge, end)), snap(y - thick / 2), snap(max(edge, end)), snap(y + thick / 2))
            return layer, (snap(end), snap(y))
        edge = self.box.bottom if side == "south" else self.box.top
        end = edge - reach if side == "south" else edge + reach
        macro.rect(layer, snap(x - thick / 2), snap(min(edge, end)), snap(x + thick / 2), snap(max(edge, end)))
        return layer, (snap(x), snap(end))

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
            self.rect(layer, snap(min(x1, x2) - half), snap(min(y1, y2) - half),
                      snap(max(x1, x2) + half), snap(max(y1, y2) + half))

    def via(self, lower, upper, x, y, width, height=None):
        """A stack of cuts from lower to upper, centred on x, y."""
        if geometry.STACK.index(lower) > geometry.STACK.index(upper):
            lower, upper = upper, lower
        if lower == upper:
            return
        height = width if height is None else height
        self.stack(lower, upper, snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))

    def route(self, points, start, end, width=SIGNAL_WIDTH, horizontal="met3", vertical="met2"):
        """A strap through points with horizontal runs on one layer and vertical runs on another.

        start and end are the layers of the pins under the first and last points, and each
        bend and each pin gets its stack of cuts.
        """
        snapped = [(snap(x), snap(y)) for x, y in points]
        points = [point for index, point in enumerate(snapped) if index == 0 or point != snapped[index - 1]]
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


def cell_gds(name):
    path = ROOT / "build/gds" / f"{name}.gds"
    if not path.exists():
        raise FileNotFoundError(f"{path} is not drawn")
    return path


def centre(box):
    return box.center().x, box.center().y


def draw(macro):
    # blocks: core under the rail filter on the left, the rest right of a spine of straps
    blocks = {
        "core": Block(macro, cell_gds("lna_core"), *CORE),
        "rail": Block(macro, cell_gds("rail_filter"), *RAIL, rotation=180, mirror=True),
        "detector": Block(macro, cell_gds("detector"), *DETECTOR, mirror=True),
        "bus": Block(macro, cell_gds("test_bus"), *TEST_BUS),
        "mirror": Block(macro, cell_gds("bias_mirror"), *MIRROR),
        "reference": Block(macro, cell_gds("bias_ref"), *REFERENCE),
        "decoder": Block(macro, DECODER, *DECODER_AT),
    }
    macro.rect("boundary", 0, 0, WIDTH, HEIGHT)

    rf_lines(macro, **blocks)
    supplies(macro, **blocks)
    bias_lines(macro, **blocks)
    test_lines(macro, **blocks)
    decoder_lines(macro, **blocks)


def rf_lines(macro, core, detector, **others):
    # RFIN straight down to the lower edge
    _, box = core.pin("RFIN")
    macro.rect("met4", box.left, 0, box.right, box.bottom)
    macro.pin("met4", "RFIN", box.left, 0, box.right, 1.0)

    # OUT across to the detector's coupling plate, and down to the lower edge
    _, out = core.pin("OUT")
    _, plate = detector.pin("IN")
    left = core.box.right + STUB
    macro.rect("met3", out.left, out.bottom, left + out.height(), out.top)
    macro.via("met3", "met4", left + out.height() / 2, out.center().y, out.height())
    macro.rect("met4", left, out.bottom, plate.right, out.top)
    half = out.height() / 2
    macro.rect("met4", OUT_PIN_X - half, 0, OUT_PIN_X + half, out.top)
    macro.pin("met4", "OUT", OUT_PIN_X - half, 0, OUT_PIN_X + half, 1.0)


def supplies(macro, core, rail, detector, bus, mirror, reference, decoder):
    vdd, vss = TRUNKS["VDD"], TRUNKS["VSS"]
    half = POWER_WIDTH / 2

    # trunks between the core and the filter, from their pins at the left edge
    macro.strap("met3", [(half, vdd), (VDD_END, vdd)], POWER_WIDTH)
    macro.strap("met3", [(half, vss), (VSS_END, vss)], POWER_WIDTH)
    macro.pin("met3", "VDD", 0, vdd - half, 1.0, vdd + half)
    macro.pin("met3", "VSS", 0, vss - half, 1.0, vss + half)

    # filter: VDD down on met2, VSS pin stretched onto its trunk
    layer, point = rail.stub(macro, "VDD", reach=rail.box.bottom - vdd)
    _, box = rail.pin("VDD")
    macro.via(layer, "met3", *point, box.width(), POWER_WIDTH)
    rail.stub(macro, "VSS", reach=rail.box.bottom - vss)

    # core VSS along the spine's own strap, which also feeds the mirror
    x = SPINE["VSS"]
    layer, point = core.stub(macro, "VSS")
    macro.route([point, (x, point[1]), (x, vss)], layer, "met3", POWER_WIDTH)
    layer, point = mirror.stub(macro, "VSS", reach=mirror.box.left - x)
    macro.route([(x, vss), point], "met3", layer, POWER_WIDTH)

    # detector
    layer, point = detector.stub(macro, "VDD")
    macro.route([point, (point[0], vdd)], layer, "met3", 1.0)
    x = VERTICAL["DETECTOR_VSS"]
    layer, point = detector.stub(macro, "VSS")
    macro.route([point, (x, point[1]), (x, vss)], layer, "met3", 1.0)

    # mirror and reference
    layer, point = mirror.stub(macro, "VDD")
    macro.route([point, (point[0], vdd)], layer, "met3", 1.0)
    layer, point = reference.stub(macro, "VDD")
    macro.route([(point[0], vdd), point], "met3", layer, POWER_WIDTH, vertical="met2")
    layer, point = reference.stub(macro, "VSS")
    macro.route([(point[0], vss), point], "met3", layer, POWER_WIDTH)

    # test bus: VDD up its right side, VSS under it and up
    x = VERTICAL["BUS_VDD"]
    layer, point = bus.stub(macro, "VDD")
    macro.route([point, (x, point[1]), (x, vdd)], layer, "met3", 1.0)
    x, y = VERTICAL["BUS_VSS"], BOTTOM_TRACKS["BUS_VSS"]
    layer, point = bus.stub(macro, "VSS", reach=bus.box.bottom - y)
    macro.route([point, (x, y), (x, vss)], layer, "met3", 1.0)

    # decoder straps on met5, carried out past its left edge and down to the trunks
    for net in ("VDD", "VSS"):
        x = VERTICAL[f"DECODER_{net}"]
        _, box = decoder.pin(net)
        macro.rect("met5", x - 1.0, box.bottom, box.left + 1.0, box.top)
        macro.via("met2", "met5", x, box.center().y, 1.6)
        macro.route([(x, box.center().y), (x, TRUNKS[net])], "met2", "met3", 1.0)


def bias_lines(macro, core, rail, detector, mirror, reference, **others):
    # VDDF from the filter down the spine to the core, narrowed to the core's pin
    x = SPINE["VDDF"]
    layer, source = rail.stub(macro, "VDDF")
    _, sink = core.pin("VDDF")
    macro.route([source, (x, source[1]), (x, sink.center().y)], layer, "met2", POWER_WIDTH)
    macro.route([(x, sink.center().y), (sink.left, sink.center().y)], "met2", "met3", sink.height())

    # VB2 from the mirror's lower edge down the spine to the core's upper right
    y, x = UPPER_TRACKS["VB2"], SPINE["VB2"]
    layer, source = mirror.stub(macro, "VB2", reach=mirror.box.bottom - y)
    end, sink = core.stub(macro, "VB2")
    macro.route([source, (x, y), (x, sink[1]), sink], layer, end)

    # VBG from the mirror's upper edge, over the top and down the spine to the core's lower edge
    x = SPINE["VBG"]
    layer, source = mirror.stub(macro, "VBG", reach=TOP_TRACK - mirror.box.top)
    end, sink = core.stub(macro, "VBG", reach=core.box.bottom - BOTTOM_TRACKS["VBG"])
    macro.route([source, (x, TOP_TRACK), (x, sink[1]), sink], layer, end)

    # VBD from the mirror down to the detector's right edge
    y, x = UPPER_TRACKS["VBD"], VERTICAL["VBD"]
    layer, source = mirror.stub(macro, "VBD", reach=mirror.box.bottom - y)
    end, sink = detector.stub(macro, "VBD")
    macro.route([source, (x, y), (x, sink[1]), sink], layer, end)

    # PB from the mirror to the reference's upper edge
    y = UPPER_TRACKS["PB"]
    layer, source = mirror.stub(macro, "PB", reach=mirror.box.bottom - y)
    end, sink = reference.stub(macro, "PB", reach=MIM_CLEARANCE)
    macro.route([source, (sink[0], y), sink], layer, end)


def test_lines(macro, core, detector, bus, **others):
    # REP down the spine and under the detector to the bus's left edge
    x = SPINE["REP"]
    layer, source = core.stub(macro, "REP")
    end, sink = bus.stub(macro, "REP")
    macro.route([source, (x, source[1]), (x, sink[1]), sink], layer, end)

    # DET over the detector and down to the bus's left edge
    x, y = VERTICAL["DET"], LOWER_TRACKS["DET"]
    layer, source = detector.stub(macro, "DET")
    end, sink = bus.stub(macro, "DET")
    macro.route([source, (source[0], y), (x, y), (x, sink[1]), sink], layer, end)

    # ATEST down to the lower edge
    x = VERTICAL["ATEST"]
    layer, source = bus.stub(macro, "ATEST", reach=bus.box.left - x)
    macro.route([source, (x, 0.5)], layer, "met2", 1.0)
    macro.pin("met2", "ATEST", x - 0.5, 0, x + 0.5, 1.0)


def decoder_lines(macro, core, bus, mirror, reference, decoder, **others):
    # inputs straight out to the right edge
    for net in ("TEST0", "TEST1", "EN", "LOW_GAIN"):
        _, box = decoder.pin(net)
        macro.rect("met3", box.left, box.bottom, WIDTH, box.top)
        macro.pin("met3", net, WIDTH - 1.0, box.bottom, WIDTH, box.top)

    # ON and ON_B up the channel to the mirror's lower edge, with a branch down to the reference
    for net in ("ON", "ON_B"):
        x, y = DECODER_TRACKS[net], UPPER_TRACKS[net]
        layer, source = decoder.stub(macro, net, reach=x - decoder.box.right)
        end, at_mirror = mirror.stub(macro, net, reach=mirror.box.bottom - y)
        macro.route([source, (x, y), (at_mirror[0], y), at_mirror], layer, end)
        branch = VERTICAL[net]
        end, at_reference = reference.stub(macro, net)
        macro.route([(branch, y), (branch, at_reference[1]), at_reference], "met3", end)

    # LOW and LOW_B down the channel and along the lower edge to the core's lower left
    for net in ("LOW", "LOW_B"):
        x, y = DECODER_TRACKS[net], BOTTOM_TRACKS[net]
        layer, source = decoder.stub(macro, net, reach=x - decoder.box.right)
        end, sink = core.stub(macro, net, reach=core.box.bottom - y)
        macro.route([source, (x, y), sink], layer, end)

    # bus enables: three along the lower edge to the bus's lower edge, EN_REP_B over its top
    for net in ("EN_REP", "EN_CLAMP", "EN_DET"):
        x, y = DECODER_TRACKS[net], BOTTOM_TRACKS[net]
        layer, source = decoder.stub(macro, net, reach=x - decoder.box.right)
        end, sink = bus.stub(macro, net, reach=bus.box.bottom - y)
        macro.route([source, (x, y), sink], layer, end)
    x, y = DECODER_TRACKS["EN_REP_B"], LOWER_TRACKS["EN_REP_B"]
    layer, source = decoder.stub(macro, "EN_REP_B", reach=x - decoder.box.right)
    end, sink = bus.stub(macro, "EN_REP_B", reach=y - bus.box.top)
    macro.route([source, (x, y), sink], layer, end)


if __name__ == "__main__":
    main()
