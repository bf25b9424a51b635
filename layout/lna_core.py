import klayout.db as db

from geometry import snap

# M2's row sits 7.2 um above M1's, so that its poly bars clear M1's gate heads
ROW_PITCH = 7.2
MIM_PITCH = 31.7
MIM_ROWS = (0.0, 35.6)
BLOCK = (2 * MIM_PITCH + 1.3, 0.0)
BOTTOM, RIGHT = -15.93, 2 * MIM_PITCH + 21.6

# gate heads of M1, from the row's centre: poly from the generator's head out to HEAD,
# with three rows of contacts beyond the generator's own, and the metal bar to BAR
HEAD, BAR = 3.71, 3.75
CONTACT_ROWS = (2.78, 3.12, 3.46)

# VSS bus below the rows and the met3 links from M1's source strap down to it
BUS = (-7.0, -5.0)
LINKS = (-5.6, -3.6, -1.6, 1.6, 3.6, 5.6, 7.6)

# strap zones over a row's diffusion, from its centre
LOWER = (-2.0, -0.25)
UPPER = (0.25, 2.0)

# the rows' p-tap ring, from the rows' centre
RING_X = 12.4

# M2's row: from the replica pair outwards, the left device holds 2 fixed, 8 switched
# output and 7 steering fingers and the right device 3 fixed, 7 switched output and 8
# steering fingers, each group split across the pair as evenly as its count allows
M2_LEFT, M2_RIGHT, M2_DUMMY = -5.45, 5.69, (-10.64, 11.12)
GROUPS_LEFT = (("steer", range(0, 7)), ("out", range(7, 15)), ("fixed", range(15, 17)))
GROUPS_RIGHT = (("fixed", range(0, 3)), ("out", range(3, 10)), ("steer", range(10, 18)))

# M2's gate bars above and below the row, from its centre: met1 from 2.41 to 3.03 over a
# poly bar that joins a group's heads and carries one more row of contacts
M2_BAR = (2.41, 3.03)

# x of the via stacks from each gate group's bars up to met4, and of the drain risers
GATE_STACKS = {"steer_left": -8.09, "out_left": -4.25, "fixed": 0.73, "out_right": 4.25, "steer_right": 8.09}
OUT_RISERS = (-5.69, -2.81, 2.81, 5.69)
VDDF_RISERS = (-9.53, -6.65, 6.65, 9.53)

# above the rows (absolute y): OUT and VDDF straps on met3, REP on met2, then the channel
# to the gate-line capacitors with the two gate lines and VDDF's n-well feed on met2
OUT_STRAP = (10.6, 11.7)
VDDF_STRAP = (12.1, 13.2)
REP_LINE = (13.6, 14.0)
LINE_OUT = (15.9, 16.5)
LINE_STEER = (16.9, 17.5)
WELL_FEED = (17.9, 18.3)

# gate-line capacitors left of Cdc, their switches in a column left of them
LINE_CAPS = (-11.79, 7.07)
LINE_CAP_Y = BOTTOM + 15.2
SWITCH_X = -23.6
SWITCHES = {"steer_p": 12.9, "out_p": 8.1, "out_n": 4.3, "steer_n": 1.2}


def device_metal(drawing, instance):
    """Source and drain strips in x order, and gate pads above and below, of a placed transistor."""
    boxes = drawing.shapes(instance, "met1")
    strips = sorted((box for box in boxes if box.height() > 3), key=lambda box: box.left)
    middle = instance.dbbox().center().y
    pads = [box for box in boxes if box.height() <= 3]
    top = sorted((box for box in pads if box.center().y > middle), key=lambda box: box.left)
    bottom = sorted((box for box in pads if box.center().y < middle), key=lambda box: box.left)
    return strips, top, bottom


class Block:
    """Drawing in the transistor block's own coordinates, M1's row centred on its origin."""

    def __init__(self, drawing, x, y):
        self.drawing = drawing
        self.x, self.y = x, y

    def rect(self, layer, x1, y1, x2, y2):
        return self.drawing.rect(layer, x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)

    def cuts(self, lower, upper, x1, y1, x2, y2):
        self.drawing.cuts(lower, upper, x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)

    def stack(self, lower, upper, x1, y1, x2, y2):
        self.drawing.stack(lower, upper, x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)

    def ptap(self, x1, y1, x2, y2):
        self.drawing.ptap(x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)

    def place(self, name, x, y):
        instance = self.drawing.place(name, x + self.x, y + self.y)
        self.last = instance
        strips, top, bottom = device_metal(self.drawing, instance)
        local = lambda boxes: [box.moved(db.DVector(-self.x, -self.y)) for box in boxes]
        return local(strips), local(top), local(bottom)

    def strip_cuts(self, strip, zone, row_y):
        middle = strip.center().x
        self.cuts("met1", "met2", middle - 0.165, row_y + zone[0], middle + 0.165, row_y + zone[1])


def span(boxes):
    return min(box.left for box in boxes), max(box.right for box in boxes)


def draw_transistors(drawing):
    block = Block(drawing, *BLOCK)
    top_row = ROW_PITCH

    # input row: dummy, 10 of M1, the replica pair, 10 of M1, dummy
    # The row is one 24-finger device, so the dummies share M1's source strips and the
    # gate nets are set only by the bars drawn below.
    strips, top, bottom = block.place("core_m1_row", 0, 0)
    gate_left, replica, gate_right = range(1, 11), range(11, 13), range(13, 23)
    for index in [0] + list(range(1, 25, 2)) + [24]:
        block.strip_cuts(strips[index], LOWER, 0)
    for index in list(range(2, 11, 2)) + [12] + list(range(14, 23, 2)):
        block.strip_cuts(strips[index], UPPER, 0)

    ring_x, ring_top = RING_X, top_row + 3.61
    block.rect("met2", -ring_x, LOWER[0], ring_x, LOWER[1])
    block.cuts("met1", "met2", -ring_x, LOWER[0], -ring_x + 0.41, LOWER[1])
    block.cuts("met1", "met2", ring_x - 0.41, LOWER[0], ring_x, LOWER[1])

    drain_left = (strips[2].center().x - 0.165, strips[10].center().x + 0.165)
    drain_right = (strips[14].center().x - 0.165, strips[22].center().x + 0.165)
    block.rect("met2", drain_left[0], UPPER[0], drain_left[1], UPPER[1])
    block.rect("met2", drain_right[0], UPPER[0], drain_right[1], UPPER[1])
    block.rect("met2", -0.55, UPPER[0], 0.2, UPPER[1])

    # dummy gates tied to their outer strips
    for pads, sign in ((top, 1), (bottom, -1)):
        for finger, strip in ((0, strips[0]), (23, strips[24])):
            pad = pads[finger]
            y1, y2 = (pad.bottom, pad.top)
            block.rect("met1", min(strip.left, pad.left), y1, max(strip.right, pad.right), y2)
            block.rect("met1", strip.left, min(y1, sign * 2.0), strip.right, max(y2, sign * 2.0))

    # gate bars at both ends of every finger, joined round the row's ends
    pad_top, pad_bottom = top[0].bottom, bottom[0].top
    for fingers, outer in ((gate_left, -8.1), (gate_right, 8.1)):
        left, right = span([top[index] for index in fingers])
        for sign in (1, -1):
            gate_head(block, left, right, sign)
        block.rect("met1", left, pad_top, right, BAR)
        block.rect("met1", left, -BAR, right, pad_bottom)
        inner = left if outer < 0 else right
        block.rect("met1", min(outer, inner), BAR - 0.91, max(outer, inner), BAR)
        block.rect("met1", min(outer, inner), -BAR, max(outer, inner), 0.91 - BAR)
        block.rect("met1", outer - 0.65, -BAR, outer + 0.65, BAR)
        block.cuts("met1", "met2", left, -BAR, right, -2.45)
    block.rect("met2", -14.1, -BAR, span([top[index] for index in gate_right])[1], -2.45)
    block.stack("met2", "met4", -10.9, -4.3, -6.9, -2.45)

    # replica gates up and down to one met3 line
    left, right = span([top[index] for index in replica])
    block.rect("met1", left, pad_top, right, top[11].top)
    block.rect("met1", left, bottom[11].bottom, right, pad_bottom)
    block.rect("met1", 0.2, pad_top, 0.53, 3.07)
    block.rect("met1", 0.2, -4.6, 0.53, pad_bottom)
    block.cuts("met1", "met2", 0.2, 2.74, 0.53, 3.07)
    block.cuts("met2", "met3", 0.15, 3.05, 0.6, 3.5)
    block.cuts("met1", "met2", 0.2, -4.6, 0.53, -4.27)
    block.cuts("met2", "met3", 0.15, -4.6, 0.6, -4.15)
    block.rect("met3", 0.15, MIM_ROWS[0] - 15.9 - BLOCK[1], 0.6, 3.5)

    # M1's and M1R's fingers with their drawn distances to the ends of the row's diffusion
    row = block.last
    diffusion = drawing.shapes(row, "diff")[0]
    gates = sorted((box for box in drawing.shapes(row, "poly") if box.height() > 4), key=lambda box: box.left)
    names = ["dummy"] + [f"M1_{n}" for n in range(1, 11)] + ["M1R_1", "M1R_2"] + [f"M1_{n}" for n in range(11, 21)] + ["dummy"]
    for name, gate in zip(names, gates):
        if name == "dummy":
            continue
        nets = ("DRAIN1R", "VBG") if name.startswith("M1R") else ("DRAIN1", "GATE")
        drawing.stressed(name, "sky130_fd_pr__nfet_01v8", nets[0], nets[1], "VSS", 4.5, 0.3,
                         gate.left - diffusion.left, diffusion.right - gate.right)

    # cascode row: dummy, the left device, the replica pair, the right device, dummy
    # The dummies stand apart because M2's end strips are not on VSS.
    dummy_left = block.place("core_m2_dummy", M2_DUMMY[0], top_row)
    left_strips, left_top, left_bottom = block.place("core_m2_left", M2_LEFT, top_row)
    pair, pair_top, pair_bottom = block.place("core_m2r_pair", 0, top_row)
    right_strips, right_top, right_bottom = block.place("core_m2_right", M2_RIGHT, top_row)
    dummy_right = block.place("core_m2_dummy", M2_DUMMY[1], top_row)
    block.rect("nsdm", M2_DUMMY[0] - 0.49, top_row - 2.375, M2_DUMMY[1] + 0.49, top_row + 2.375)

    # strips: DRAIN1 at the odd strips of the left device and the even ones of the right,
    # so that both devices end on DRAIN1 beside the pair; the drains between on OUT or VDDF
    zones = {"drain1": [], "out": [], "vddf": []}
    for strips, groups, parity in ((left_strips, GROUPS_LEFT, 1), (right_strips, GROUPS_RIGHT, 0)):
        for index, strip in enumerate(strips):
            if index % 2 == parity:
                block.strip_cuts(strip, LOWER, top_row)
                zones["drain1"].append(strip)
                continue
            finger = min(index, len(strips) - 2)
            group = next(name for name, fingers in groups if finger in fingers)
            block.strip_cuts(strip, UPPER, top_row)
            zones["vddf" if group == "steer" else "out"].append(strip)
    block.strip_cuts(pair[0], LOWER, top_row)
    block.strip_cuts(pair[1], UPPER, top_row)
    block.strip_cuts(pair[2], LOWER, top_row)

    def strap(strips, zone, side):
        chosen = [strip for strip in strips if (strip.center().x < 0) == (side < 0)]
        x1 = min(strip.center().x for strip in chosen) - 0.165
        x2 = max(strip.center().x for strip in chosen) + 0.165
        block.rect("met2", x1, top_row + zone[0], x2, top_row + zone[1])
        return x1, x2

    source_left, source_right = strap(zones["drain1"], LOWER, -1), strap(zones["drain1"], LOWER, 1)
    for net in ("out", "vddf"):
        for side in (-1, 1):
            strap(zones[net], UPPER, side)

    # M1's drains to M2's sources in met2 links, which leave room for the gate stacks under
    # the row, the replica's pair apart; DRAIN1's halves joined on met3 over the pair only,
    # so that no DRAIN1 strap runs beside OUT's
    stack_x = GATE_STACKS["out_right"]
    links = ((drain_left[0], -stack_x - 0.45), (-stack_x + 0.45, source_left[1]),
             (source_right[0], stack_x - 0.45), (stack_x + 0.45, drain_right[1]))
    for x1, x2 in links:
        block.rect("met2", x1, UPPER[1], x2, top_row + LOWER[0])
    block.cuts("met2", "met3", -3.0, top_row + LOWER[0], source_left[1], top_row + LOWER[1])
    block.cuts("met2", "met3", source_right[0], top_row + LOWER[0], 3.0, top_row + LOWER[1])
    block.rect("met3", -3.0, top_row + LOWER[0], 3.0, top_row + LOWER[1])
    block.rect("met2", pair[0].center().x - 0.165, top_row + LOWER[0], pair[2].center().x + 0.165,
               top_row + LOWER[1])
    block.rect("met2", -0.55, UPPER[1], -0.15, top_row + LOWER[0])

    # gate bars at both ends of every finger, one for each group and end
    def centres(strips):
        return [(a.center().x + b.center().x) / 2 for a, b in zip(strips, strips[1:])]

    def headed(pads, x):
        return any(abs(pad.center().x - x) < 0.1 for pad in pads)

    fixed_bars = []
    for strips, top_pads, bottom_pads, groups in ((left_strips, left_top, left_bottom, GROUPS_LEFT),
                                                   (right_strips, right_top, right_bottom, GROUPS_RIGHT)):
        fingers_x = centres(strips)
        for group, fingers in groups:
            first, last = fingers_x[fingers[0]], fingers_x[fingers[-1]]
            for sign, pads in ((1, top_pads), (-1, bottom_pads)):
                left = first - (0.165 if headed(pads, first) else 0.075)
                right = last + (0.165 if headed(pads, last) else 0.075)
                cascode_head(block, left, right, top_row, sign)
                if group == "fixed":
                    fixed_bars.append((left, right, sign))
    for sign in (1, -1):
        y1, y2 = sorted((top_row + sign * 2.34, top_row + sign * 3.1))
        block.rect("npc", left_strips[0].center().x, y1, right_strips[-1].center().x, y2)

    # the fixed group's bars run across the pair, whose gates are on VB2 too
    for sign in (1, -1):
        ends = [bar for bar in fixed_bars if bar[2] == sign]
        y1, y2 = sorted((top_row + sign * M2_BAR[0], top_row + sign * M2_BAR[1]))
        block.rect("met1", min(bar[0] for bar in ends), y1, max(bar[1] for bar in ends), y2)

    # each group's bars up to met4 at both ends, joined by a met4 line that runs on up to
    # the group's gate line in the channel, or for the fixed group to the VB2 decoupling
    feeds = {"steer_left": LINE_STEER, "out_left": LINE_OUT, "out_right": LINE_OUT, "steer_right": LINE_STEER}
    for key, x in GATE_STACKS.items():
        for sign in (1, -1):
            y1, y2 = sorted((top_row + sign * M2_BAR[0], top_row + sign * M2_BAR[1]))
            block.stack("met1", "met4", x - 0.23, y1, x + 0.23, y2)
        top = MIM_ROWS[1] - 15.3 if key == "fixed" else feeds[key][1]
        block.rect("met4", x - 0.23, top_row - M2_BAR[1], x + 0.23, top)
        if key != "fixed":
            block.stack("met2", "met4", x - 0.23, feeds[key][0], x + 0.23, feeds[key][1])

    # drains up: OUT's and VDDF's risers on met2 to their met3 straps
    for xs, strap_y in ((OUT_RISERS, OUT_STRAP), (VDDF_RISERS, VDDF_STRAP)):
        for x in xs:
            block.rect("met2", x - 0.25, top_row + UPPER[0], x + 0.25, strap_y[1])
            block.cuts("met2", "met3", x - 0.5, strap_y[0], x + 0.5, strap_y[1])
    block.rect("met3", OUT_RISERS[0] - 0.5, OUT_STRAP[0], 13.9, OUT_STRAP[1])
    block.rect("met3", 12.9, 6.7, 13.9, OUT_STRAP[1])
    block.rect("met3", -11.5, VDDF_STRAP[0], RIGHT - BLOCK[0], VDDF_STRAP[1])
    block.rect("met3", -11.5, VDDF_STRAP[0], -11.0, WELL_FEED[1])
    block.cuts("met2", "met3", -11.5, WELL_FEED[0], -11.0, WELL_FEED[1])

    # cascode dummies to the ring
    for (strips_dummy, top_dummy, bottom_dummy), side in ((dummy_left, -1), (dummy_right, 1)):
        left, right = span(strips_dummy)
        for y1, y2 in ((top_row + 1.9, top_dummy[0].top), (bottom_dummy[0].bottom, top_row - 1.9)):
            block.rect("met1", left, y1, right, y2)
            block.rect("met1", -ring_x if side < 0 else right, y1, left if side < 0 else ring_x, y2)

    # the replica's drain up to REP's line
    block.rect("met2", -0.3, top_row + UPPER[0], 0.3, REP_LINE[1])
    block.rect("met2", -0.3, REP_LINE[0], RIGHT - BLOCK[0], REP_LINE[1])

    # p-taps round the rows, open at the bottom where the bus runs
    width = 0.41
    block.ptap(-ring_x, ring_top - width, ring_x, ring_top)
    for x in (-ring_x, ring_x - width):
        block.ptap(x, BUS[1] + 0.4, x + width, ring_top - width)
        block.rect("psdm", x - 0.125, BUS[1], x + width + 0.125, BUS[1] + 0.4)

    # VSS bus, a tapped strip on met1 and met2 out to the right edge
    block.ptap(-ring_x, BUS[0], RIGHT - BLOCK[0] - 0.2, BUS[1])
    block.cuts("met1", "met2", -ring_x, BUS[0], RIGHT - BLOCK[0], BUS[1])
    for middle in LINKS:
        block.cuts("met2", "met3", middle - 0.5, LOWER[0], middle + 0.5, LOWER[1])
        block.cuts("met2", "met3", middle - 0.5, BUS[0], middle + 0.5, BUS[1])
        block.rect("met3", middle - 0.5, BUS[0], middle + 0.5, LOWER[1])

    # the ring up to the decoupling's bottom plates, left of the rows
    block.rect("met1", -14.6, ring_top - 1.81, -ring_x, ring_top - 0.81)
    block.stack("met1", "met3", -14.6, ring_top - 1.81, -12.6, ring_top - 0.81)
    block.rect("met3", -14.6, ring_top - 1.81, -12.6, MIM_ROWS[1] - 15.5)
    return block


def cascode_head(block, left, right, row, sign):
    """A poly bar over the heads of one group of M2 at one end, with a row of contacts up to met1."""
    block.rect("poly", left, row + sign * 2.36, right, row + sign * 3.0)
    size, pitch = 0.17, 0.34
    count = max(1, int((right - left - 0.16 - size) / pitch + 1e-6) + 1)
    start = snap((left + right) / 2 - (count * pitch - (pitch - size)) / 2)
    y = row + (2.78 if sign > 0 else -2.95)
    for index in range(count):
        x = start + index * pitch
        block.rect("licon", x, y, x + size, y + size)
    block.rect("li1", left, row + sign * 2.44, right, row + sign * 2.74)
    block.cuts("li1", "met1", left, row + sign * 2.74, right, row + sign * M2_BAR[1])
    block.rect("met1", left, row + sign * M2_BAR[0], right, row + sign * M2_BAR[1])


def gate_head(block, left, right, sign):
    """A poly bar over one group's gate heads, with rows of contacts up to met1."""
    near, far = sign * 2.36, sign * HEAD
    block.rect("poly", left, near, right, far)
    block.rect("npc", left - 0.1, sign * 2.34, right + 0.1, far + sign * 0.1)
    size, pitch = 0.17, 0.34
    count = int((right - left - 0.16 - size) / pitch + 1e-6) + 1
    start = snap((left + right) / 2 - (count * pitch - (pitch - size)) / 2)
    for row in CONTACT_ROWS:
        y = row if sign > 0 else -row - size
        for index in range(count):
            x = start + index * pitch
            block.rect("licon", x, y, x + size, y + size)
    block.rect("li1", left, sign * 2.44, right, sign * (CONTACT_ROWS[-1] + size))
    block.cuts("li1", "met1", left, sign * 2.74, right, sign * (CONTACT_ROWS[-1] + size + 0.06))


def switch(drawing, name, x, y):
    """A gate switch, its guard ring tied on met1 along the ring's upper side.

    Returns its left and right strips, its lower gate pad and its ring's upper side.
    """
    instance = drawing.place(name, x, y)
    boxes = drawing.shapes(instance, "met1")
    strips = sorted((box for box in boxes if box.height() > 0.3), key=lambda box: box.left)
    pads = sorted((box for box in boxes if box.height() < 0.3), key=lambda box: box.center().y)
    rings = sorted((box for box in drawing.shapes(instance, "li1") if box.width() > 1.0), key=lambda box: box.top)
    ring = rings[-1]
    drawing.cuts("li1", "met1", ring.left, ring.bottom - 0.06, ring.right, ring.top + 0.06)
    upper = pads[-1]
    drawing.rect("met1", upper.left, upper.bottom, upper.right, upper.top + 0.1)
    return strips, pads[0], ring, rings[0].bottom


def draw_switches(drawing):
    """The four gate switches in a column left of the gate-line capacitors.

    Each line is an inverter supplied from VB2: the PMOS (VB2 on its left strip) and the
    NMOS (VSS on its left strip) share the line on their right strips, and LOW or LOW_B
    comes up from a pin at the lower edge to both gates.
    """
    x = SWITCH_X
    parts = {}
    for key, y in SWITCHES.items():
        parts[key] = switch(drawing, "core_switch_p" if key.endswith("_p") else "core_switch_n", x, y)
    wells = [drawing.shapes(instance, "nwell")[0] for instance in drawing.top.each_inst()
             if instance.cell.name.startswith("sky130_fd_pr__pfet")]
    drawing.rect("nwell", min(w.left for w in wells), min(w.bottom for w in wells),
                 max(w.right for w in wells), max(w.top for w in wells))

    # drains out to the lines' met2 verticals and up to the channel
    out_x, steer_x = -21.7, -22.5
    for key, line_x in (("out_p", out_x), ("out_n", out_x), ("steer_p", steer_x), ("steer_n", steer_x)):
        strip = parts[key][0][1]
        drawing.rect("met1", strip.left, strip.bottom, line_x + 0.2, strip.top)
        drawing.cuts("met1", "met2", line_x - 0.2, strip.bottom - 0.05, line_x + 0.2, strip.top + 0.05)
    drawing.rect("met2", out_x - 0.2, SWITCHES["out_n"] - 0.3, out_x + 0.2, LINE_OUT[1])
    drawing.rect("met2", steer_x - 0.2, SWITCHES["steer_n"] - 0.3, steer_x + 0.2, LINE_STEER[1])
    drawing.rect("met2", out_x - 0.2, LINE_OUT[0], BLOCK[0] + GATE_STACKS["out_right"] + 0.23, LINE_OUT[1])
    drawing.rect("met2", steer_x - 0.2, LINE_STEER[0], BLOCK[0] + GATE_STACKS["steer_right"] + 0.23,
                 LINE_STEER[1])

    # the PMOS sources on VB2, from the first decoupling unit's top plate on met4
    vb2_x = -25.4
    for key in ("steer_p", "out_p"):
        strip = parts[key][0][0]
        drawing.rect("met1", vb2_x - 0.23, strip.bottom, strip.right, strip.top)
        drawing.stack("met1", "met4", vb2_x - 0.23, strip.bottom - 0.08, vb2_x + 0.23, strip.top + 0.08)
    drawing.rect("met4", vb2_x - 0.23, SWITCHES["out_p"] - 0.3, vb2_x + 0.23, WELL_FEED[1] + 1.3)
    drawing.rect("met4", vb2_x - 0.23, WELL_FEED[1] + 0.5, -13.5, MIM_ROWS[1] - 15.3)

    # the NMOS sources and rings on VSS, into the left gate-line capacitor's bottom plate
    vss = (-25.6, -25.0)
    for key in ("steer_n", "out_n"):
        strip, ring = parts[key][0][0], parts[key][2]
        drawing.rect("met1", vss[0], strip.bottom, strip.right, strip.top)
        drawing.rect("met1", vss[0], ring.bottom - 0.06, ring.left + 0.2, ring.top + 0.06)
    low = SWITCHES["steer_n"] - 1.3
    drawing.rect("met1", vss[0], low, vss[1], SWITCHES["out_n"] + 1.2)
    drawing.stack("met1", "met3", vss[0], low, vss[1], low + 0.6)
    drawing.rect("met3", vss[0], low, LINE_CAPS[0] - 8.83, low + 0.6)

    # the PMOS rings on VDDF, fed along the channel from the VDDF strap
    well = (-26.4, -26.0)
    for key in ("steer_p", "out_p"):
        ring = parts[key][2]
        drawing.rect("met1", well[0], ring.bottom - 0.06, ring.left + 0.2, ring.top + 0.06)
        drawing.cuts("met1", "met2", well[0], ring.bottom - 0.11, well[1], ring.top + 0.11)
    drawing.rect("met2", well[0], SWITCHES["out_p"] + 0.7, well[1], WELL_FEED[1])
    drawing.rect("met2", well[0], WELL_FEED[0], BLOCK[0] - 11.0, WELL_FEED[1])

    # gates from their lower pads to LOW's or LOW_B's met2 line; both lines run from their
    # pins at the lower edge up past all four switches
    gate_lines = {"LOW": x - 0.4, "LOW_B": x + 0.4}
    phases = {"out_p": "LOW", "out_n": "LOW", "steer_p": "LOW_B", "steer_n": "LOW_B"}
    for key, name in phases.items():
        line_x = gate_lines[name]
        pad, below = parts[key][1], parts[key][3] - 0.15
        drawing.rect("met1", pad.left, below - 0.4, pad.right, pad.top)
        drawing.rect("met1", min(pad.left, line_x - 0.2), below - 0.4, max(pad.right, line_x + 0.2), below)
        drawing.cuts("met1", "met2", line_x - 0.2, below - 0.4, line_x + 0.2, below)
    for name, line_x in gate_lines.items():
        drawing.rect("met2", line_x - 0.2, BOTTOM, line_x + 0.2, parts["steer_p"][3] - 0.15)
        drawing.pin("met2", name, line_x - 0.2, BOTTOM, line_x + 0.2, BOTTOM + 0.6)

def draw(drawing):
    block = draw_transistors(drawing)
    bx, by = BLOCK

    # input coupling, top plate on GATE, bottom plate over a tapped li shield on VSS
    # The shield is li rather than met2, which would put about 125 fF more on RFIN.
    drawing.place("core_cdc", MIM_PITCH, MIM_ROWS[0], rotation=270)
    plate = (MIM_PITCH - 13.7, -14.43, MIM_PITCH + 13.7, 14.43)
    ring = (plate[0] - 1.0, plate[1] - 1.0, plate[2] + 1.0, plate[3] + 1.0)
    drawing.ptap_ring(*ring)
    drawing.rect("li1", ring[0] + 0.2, ring[1] + 0.2, ring[2] - 0.2, ring[3] - 0.2)
    drawing.rect("met1", ring[2] - 0.41, 6.0, bx - RING_X + 0.41, 7.0)
    drawing.rect("met4", MIM_PITCH + 12.5, -6.0, bx - 6.9, 0.0)

    # gate bias resistor, two halves in series
    first, second = bx - 16.1, bx - 13.9
    halves = [drawing.place("core_rgb_half", x, by - 4.5) for x in (first, second)]
    pads = [sorted(drawing.shapes(half, "met1"), key=lambda box: box.bottom) for half in halves]
    jumper_bottom = min(pad[1].bottom for pad in pads)
    drawing.rect("met1", first - 0.2, jumper_bottom, second + 0.2, jumper_bottom + 0.8)
    low = pads[0][0]
    drawing.stack("met1", "met3", first - 0.2, low.bottom + 0.15, first + 0.2, low.top - 0.15)
    drawing.rect("met3", first - 0.2, low.bottom + 0.15, bx + 0.6, low.bottom + 0.75)
    low = pads[1][0]
    drawing.cuts("met1", "met2", second - 0.2, low.bottom + 0.15, second + 0.2, low.top - 0.15)
    drawing.rect("met2", second - 0.2, low.bottom + 0.15, second + 0.2, by - 2.45)

    # load, VDDF at its upper end on the VDDF strap, OUT at its lower end
    load_x, load_y = bx + 17.0, 9.9
    drawing.place("core_rload", load_x, load_y)
    drawing.stack("met1", "met3", load_x - 2.845, VDDF_STRAP[0], load_x + 2.845, VDDF_STRAP[1])
    drawing.stack("met1", "met3", load_x - 2.845, 6.7, load_x + 2.845, 8.2)
    drawing.rect("met3", bx + 12.9, 6.7, RIGHT, 8.2)

    # cascode gate decoupling, top plates on VB2
    for index in range(3):
        drawing.place("core_mim", index * MIM_PITCH, MIM_ROWS[1], rotation=90)
    top = MIM_ROWS[1]
    drawing.rect("met4", -15.14, top + 15.43, 2 * MIM_PITCH + 15.14, top + 15.91)
    for index in range(2):
        middle = (index + 0.5) * MIM_PITCH
        drawing.rect("met3", middle - 1.0, top - 15.93, middle + 1.0, top + 15.93)
        drawing.rect("met4", middle - 2.0, top - 6.0, middle + 2.0, top + 6.0)

    # gate-line capacitors, top plates on the lines, bottom plates joined to the
    # decoupling's bottom plates on VSS
    for x, line in zip(LINE_CAPS, (LINE_OUT, LINE_STEER)):
        drawing.place("core_line_cap", x, LINE_CAP_Y)
        drawing.rect("met4", x - 0.5, LINE_CAP_Y + 14.0, x + 0.5, line[1])
        drawing.stack("met2", "met4", x - 0.5, line[0], x + 0.5, line[1])
    drawing.rect("met3", LINE_CAPS[0] + 8.0, BOTTOM, LINE_CAPS[1] - 8.0, LINE_CAP_Y + 15.2)
    drawing.rect("met3", 1.0, LINE_CAP_Y + 15.0, 4.0, MIM_ROWS[1] - 15.5)
    draw_switches(drawing)

    # ports at the cell's edges
    drawing.pin("met4", "RFIN", MIM_PITCH - 2.0, BOTTOM, MIM_PITCH + 2.0, -14.0)
    drawing.pin("met3", "VBG", bx + 0.15, BOTTOM, bx + 0.6, -14.0)
    drawing.pin("met4", "VB2", 2 * MIM_PITCH + 14.0, top - 2.0, RIGHT, top + 2.0)
    drawing.pin("met3", "VDDF", RIGHT - 1.0, VDDF_STRAP[0], RIGHT, VDDF_STRAP[1])
    drawing.pin("met3", "OUT", RIGHT - 1.0, 6.7, RIGHT, 8.2)
    drawing.pin("met2", "REP", RIGHT - 1.0, REP_LINE[0], RIGHT, REP_LINE[1])
    drawing.pin("met2", "VSS", RIGHT - 2.0, by + BUS[0], RIGHT, by + BUS[1])
