import klayout.db as db

from geometry import snap

ROW_PITCH = 6.8
MIM_PITCH = 31.7
MIM_ROWS = (0.0, 33.1)
BLOCK = (2 * MIM_PITCH - 1.9, 0.0)
BOTTOM, RIGHT = -15.93, 2 * MIM_PITCH + 15.2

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

    ring_x, ring_top = 9.41, top_row + 3.61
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
    block.rect("met2", -10.9, -BAR, span([top[index] for index in gate_right])[1], -2.45)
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

    # cascode row: dummy, 10 of M2, the replica pair, 10 of M2, dummy
    # The generator interleaves gate contacts below 0.26 um, so each M2 finger is contacted
    # at one end only. The dummies stand apart because M2's end strips are not on VSS.
    cascode = [
        block.place("core_m2_dummy", -7.75, top_row),
        block.place("core_m2_group", -4.07, top_row),
        block.place("core_m2r_pair", 0, top_row),
        block.place("core_m2_group", 4.07, top_row),
        block.place("core_m2_dummy", 7.75, top_row),
    ]
    group_left, pair, group_right = cascode[1][0], cascode[2][0], cascode[3][0]
    for group in (group_left, group_right):
        for index, strip in enumerate(group):
            block.strip_cuts(strip, LOWER if index % 2 == 0 else UPPER, top_row)
    block.strip_cuts(pair[0], LOWER, top_row)
    block.strip_cuts(pair[1], UPPER, top_row)
    block.strip_cuts(pair[2], LOWER, top_row)

    source_left = (group_left[0].center().x - 0.165, group_left[10].center().x + 0.165)
    source_right = (group_right[0].center().x - 0.165, group_right[10].center().x + 0.165)
    out_left = (group_left[1].center().x - 0.165, group_left[9].center().x + 0.165)
    out_right = (group_right[1].center().x - 0.165, group_right[9].center().x + 0.165)
    for x1, x2 in (source_left, source_right):
        block.rect("met2", x1, top_row + LOWER[0], x2, top_row + LOWER[1])
        block.cuts("met2", "met3", x1, top_row + LOWER[0], x2, top_row + LOWER[1])
    for x1, x2 in (out_left, out_right):
        block.rect("met2", x1, top_row + UPPER[0], x2, top_row + UPPER[1])
        block.cuts("met2", "met3", x1, top_row + UPPER[0], x2, top_row + UPPER[1])

    # M1's drains to M2's sources, the replica's pair apart
    block.rect("met2", max(drain_left[0], source_left[0]), UPPER[1], min(drain_left[1], source_left[1]),
               top_row + LOWER[0])
    block.rect("met2", max(drain_right[0], source_right[0]), UPPER[1], min(drain_right[1], source_right[1]),
               top_row + LOWER[0])
    block.rect("met3", source_left[0], top_row + LOWER[0], source_right[1], top_row + LOWER[1])
    block.rect("met2", pair[0].center().x - 0.165, top_row + LOWER[0], pair[2].center().x + 0.165,
               top_row + LOWER[1])
    block.rect("met2", -0.55, UPPER[1], -0.15, top_row + LOWER[0])

    # cascode gate bars, joined at the row's ends
    bar = 7.2
    block.rect("met1", -bar, top_row + 2.41, bar, top_row + 2.9)
    block.rect("met1", -bar, top_row - 2.9, bar, top_row - 2.41)
    for side in (-1, 1):
        block.rect("met1", side * bar, top_row - 2.9, side * (bar - 0.4), top_row + 2.9)

    # cascode dummies to the ring
    for (strips_dummy, top_dummy, bottom_dummy), side in ((cascode[0], -1), (cascode[4], 1)):
        left, right = span(strips_dummy)
        for y1, y2 in ((top_row + 1.9, top_dummy[0].top), (bottom_dummy[0].bottom, top_row - 1.9)):
            block.rect("met1", left, y1, right, y2)
            block.rect("met1", -ring_x if side < 0 else right, y1, left if side < 0 else ring_x, y2)

    # outputs: the replica's drain up, M2's drains across to the load
    block.rect("met2", -0.3, top_row + UPPER[0], 0.3, 11.6)
    block.cuts("met2", "met3", -0.3, 11.0, 0.3, 11.6)
    block.rect("met3", -0.3, 11.0, 16.5, 11.6)
    block.rect("met3", out_left[0], top_row + UPPER[0], 15.9, top_row + UPPER[1])

    block.cuts("met1", "met2", 2.8, top_row + 2.41, 3.4, top_row + 2.9)
    block.rect("met2", 2.8, top_row + 2.41, 3.4, 15.4)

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
    return block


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
    drawing.rect("met1", ring[2] - 0.41, 6.0, bx - 9.0, 7.0)
    drawing.rect("met4", MIM_PITCH + 12.5, -6.0, bx - 6.9, 0.0)

    # gate bias resistor, two halves in series
    first, second = bx - 12.9, bx - 10.7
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

    # load
    drawing.place("core_rload", bx + 13.1, by + 5.5)
    drawing.rect("met1", bx + 10.5, by + 2.2, bx + 15.7, by + 3.8)
    drawing.stack("met1", "met3", bx + 10.5, by + 7.2, bx + 15.7, by + 8.7)

    # cascode gate decoupling, top plates on VB2
    for index in range(3):
        drawing.place("core_mim", index * MIM_PITCH, MIM_ROWS[1], rotation=90)
    top = MIM_ROWS[1]
    drawing.rect("met4", -15.14, top + 15.43, 2 * MIM_PITCH + 15.14, top + 15.91)
    for index in range(2):
        middle = (index + 0.5) * MIM_PITCH
        drawing.rect("met3", middle - 1.0, top - 15.93, middle + 1.0, top + 15.93)
        drawing.rect("met4", middle - 2.0, top - 6.0, middle + 2.0, top + 6.0)
    block.stack("met2", "met4", 2.7, 14.4, 3.5, 15.4)
    block.rect("met4", 2.7, 14.4, 3.5, MIM_ROWS[1] - 15.0)

    # ground from the decoupling's bottom plates to the ring
    block.rect("met1", -7.5, 10.0, -5.5, 10.8)
    block.stack("met1", "met3", -7.5, 10.0, -5.5, 10.8)
    block.rect("met3", -7.5, 10.0, -5.5, MIM_ROWS[1] - 15.5)

    # ports at the cell's edges
    drawing.pin("met4", "RFIN", MIM_PITCH - 2.0, BOTTOM, MIM_PITCH + 2.0, -14.0)
    drawing.pin("met3", "VBG", bx + 0.15, BOTTOM, bx + 0.6, -14.0)
    drawing.pin("met4", "VB2", 2 * MIM_PITCH + 14.0, top - 2.0, RIGHT, top + 2.0)
    drawing.pin("met1", "VDDF", bx + 15.0, by + 2.2, RIGHT, by + 3.8)
    drawing.pin("met3", "OUT", bx + 15.0, by + 7.2, RIGHT, by + 8.7)
    drawing.pin("met3", "REP", bx + 15.5, by + 11.0, RIGHT, by + 11.6)
    drawing.pin("met2", "VSS", RIGHT - 2.0, by + BUS[0], RIGHT, by + BUS[1])
