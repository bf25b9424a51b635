import klayout.db as db

from geometry import snap

# stacked capacitor units: cap_mim_m3_1 (met3 to met4) with cap_mim_m3_2 (met4 to met5)
# over it. They are drawn from raw layers because each generator ties a strip beside its
# plate to its bottom plate, and in a stack those strips would short VDDF to VSS.
UNIT = 27.0
UNIT_GAP = 1.2
COLUMNS = ROWS = 4
SPAN = COLUMNS * UNIT + (COLUMNS - 1) * UNIT_GAP
CAP2M = (97, 44)

# VDDF comes down to met1 in the left margin. Its met3 strip keeps 1.34 um from every
# capm shape (capm.11 in Magic's rules) and the VSS met4 strip at the right keeps the same
# from every cap2m shape.
RISER = 2.0
CLEARANCE = 1.34
LEFT = 0.0
ARRAY_X = LEFT + RISER + CLEARANCE
STRIP = 2.0
RIGHT = ARRAY_X + SPAN + CLEARANCE + STRIP

# MOS capacitance under the array: rows of nfet_01v8 whose gates are VDDF and whose
# diffusion is VSS, with a p-tap strip between rows
MOS_LEFT = LEFT + RISER + 0.5
ROW_PITCH = 12.01
MOS_ROWS = 9

# from a row's centre: the generator's gate pads start at PAD_EDGE, the VDDF bars reach BAR_EDGE
PAD_EDGE = 5.16
BAR_EDGE = 5.6
TAP_OFFSET = 6.005
TAP_WIDTH = 0.41

# the series resistor takes the left part of the bottom row
RESISTOR_GAP = 1.0

BOTTOM = 0.0
BOTTOM_MARGIN = 1.2


def draw(drawing):
    array_y = BOTTOM + BOTTOM_MARGIN
    first_row = array_y + SPAN / 2 - (MOS_ROWS - 1) * ROW_PITCH / 2

    unit = stacked_unit(drawing)
    for column in range(COLUMNS):
        for row in range(ROWS):
            x = ARRAY_X + column * (UNIT + UNIT_GAP)
            y = array_y + row * (UNIT + UNIT_GAP)
            drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))

    supply = mos_rows(drawing, first_row)
    plates(drawing, array_y, first_row, supply)


def stacked_unit(drawing):
    """One capm and one cap2m of side UNIT over each other, with their plates and contacts."""
    cell = drawing.layout.create_cell("filter_unit")

    def box(layer, x1, y1, x2, y2):
        index = drawing.layout.layer(*CAP2M) if layer == "cap2m" else drawing.layer(layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def cuts(layer, size, pitch, margin):
        count = int((UNIT - 2 * margin - size) / pitch) + 1
        start = snap((UNIT - (count - 1) * pitch - size) / 2)
        for column in range(count):
            for row in range(count):
                x, y = start + column * pitch, start + row * pitch
                box(layer, x, y, snap(x + size), snap(y + size))

    box("met3", -0.14, -0.14, UNIT + 0.14, UNIT + 0.14)
    box("capm", 0, 0, UNIT, UNIT)
    cuts("via3", 0.2, 0.4, 0.3)
    box("met4", -0.14, -0.14, UNIT + 0.14, UNIT + 0.14)
    box("cap2m", 0, 0, UNIT, UNIT)
    cuts("via4", 0.8, 1.6, 0.4)
    box("met5", -0.31, -0.31, UNIT + 0.31, UNIT + 0.31)
    return cell


def mos_rows(drawing, first_row):
    """The MOS rows and the resistor, their VDDF bars and spine on met1, VSS straps on met2.

    Returns the resistor's VDD end.
    """
    rows = [first_row + index * ROW_PITCH for index in range(MOS_ROWS)]
    spine = (LEFT, LEFT + RISER)
    right = 0.0

    # resistor on its side in the bottom row, VDDF at the left beside the riser
    body = drawing.device("filter_resistor").dbbox_per_layer(drawing.layer("poly"))
    resistor = drawing.place("filter_resistor", MOS_LEFT + body.height() / 2, rows[0], rotation=90)
    ends = sorted(drawing.shapes(resistor, "met1"), key=lambda box: box.left)
    filtered, supply = ends[0], ends[-1]
    drawing.rect("met1", spine[0], filtered.bottom, filtered.right, rows[0] + BAR_EDGE)
    short_left = resistor.dbbox().right + RESISTOR_GAP

    devices = [("filter_mos_short", short_left, rows[0])]
    devices += [("filter_mos", MOS_LEFT, y) for y in rows[1:]]
    for name, left, y in devices:
        diff = drawing.device(name).dbbox_per_layer(drawing.layer("diff"))
        instance = drawing.place(name, left - diff.left, y)
        strips = [box for box in drawing.shapes(instance, "met1") if box.height() > 3]
        right = max(right, instance.dbbox().right)

        # source and drain strips up to the VSS straps
        for strip in strips:
            middle = strip.center().x
            drawing.cuts("met1", "met2", middle - 0.25, y - 4.5, middle + 0.25, y + 4.5)

        # gate bars, joined to the spine
        if name == "filter_mos":
            bar_left, bar_right = spine[0], instance.dbbox().right
        else:
            link = max(strip.right for strip in strips) + 0.35
            bar_left, bar_right = left - 0.3, link + 0.4
        drawing.rect("met1", bar_left, y + PAD_EDGE, bar_right, y + BAR_EDGE)
        drawing.rect("met1", bar_left, y - BAR_EDGE, bar_right, y - PAD_EDGE)

    # The bottom row's upper bar runs over the resistor to the spine, and a link at the
    # row's right end brings VDDF to its lower bar.
    drawing.rect("met1", spine[0], rows[0] + PAD_EDGE, link + 0.4, rows[0] + BAR_EDGE)
    drawing.rect("met1", link, rows[0] - BAR_EDGE, link + 0.4, rows[0] + BAR_EDGE)

    # p-taps between and round the rows
    # The bottom strip passes under VDD's drop, so it has no vias there, and the strip above
    # the resistor starts clear of the wide metal at its VDDF end.
    tap_left = spine[1] + 0.45
    tap_right = right + 0.5
    for y in [rows[0] - TAP_OFFSET] + [row + TAP_OFFSET for row in rows]:
        start = filtered.right + 0.5 if y == rows[0] + TAP_OFFSET else tap_left
        drawing.ptap(start, y - TAP_WIDTH / 2, tap_right, y + TAP_WIDTH / 2)
        spans = [(start, tap_right)]
        if y < rows[0]:
            spans = [(start, supply.left - 0.6), (supply.right + 0.6, tap_right)]
        for left, stop in spans:
            drawing.cuts("met1", "met2", left, y - TAP_WIDTH / 2, stop, y + TAP_WIDTH / 2)

    # VDDF spine on met1
    drawing.rect("met1", spine[0], rows[0] + PAD_EDGE, spine[1], rows[-1] + BAR_EDGE)

    # VSS straps on met2 over the rows, clear of the spine and of VDD's drop
    sheet = box_region(drawing, tap_left, rows[0] - TAP_OFFSET - TAP_WIDTH / 2, tap_right, rows[-1] + TAP_OFFSET + TAP_WIDTH / 2)
    sheet -= box_region(drawing, supply.left - 0.4, BOTTOM, supply.right + 0.4, supply.top + 0.4)
    drawing.top.shapes(drawing.layer("met2")).insert(sheet)
    drawing.cuts("met1", "met2", supply.left, supply.bottom, supply.right, supply.top)
    return supply


def plates(drawing, array_y, first_row, supply):
    """Sheets joining the units: VSS on met3 and met5, VDDF on met4, the risers and the pins."""
    array_right = ARRAY_X + SPAN
    array_top = array_y + SPAN
    rows_bottom = first_row - TAP_OFFSET - TAP_WIDTH / 2
    rows_top = first_row + (MOS_ROWS - 1) * ROW_PITCH + TAP_OFFSET + TAP_WIDTH / 2

    # VSS on met3, down to the bottom edge
    drawing.rect("met3", ARRAY_X - 0.14, BOTTOM, RIGHT, array_top + 0.14)

    # VDDF on met4, over the riser
    drawing.rect("met4", LEFT, array_y - 0.14, array_right + 0.14, array_top + 0.14)

    # VSS on met5, out to the right strip
    drawing.rect("met5", ARRAY_X - 0.31, array_y - 0.31, RIGHT, array_top + 0.31)

    # VDDF riser from the met1 spine to met4
    drawing.stack("met1", "met4", LEFT, first_row - 4.5, LEFT + RISER, rows_top - 1.0)

    # VSS strip: met3 sheet up to met5
    strip_left = RIGHT - STRIP
    drawing.cuts("met3", "met4", strip_left, array_y, RIGHT, array_top)
    drawing.cuts("met4", "met5", strip_left, array_y, RIGHT, array_top)

    # MOS VSS straps up to the met3 sheet in the gaps between units and beside the array
    gaps = [ARRAY_X + column * (UNIT + UNIT_GAP) - UNIT_GAP / 2 for column in range(1, COLUMNS)]
    for x in gaps:
        drawing.cuts("met2", "met3", x - 0.3, rows_bottom, x + 0.3, rows_top)
    drawing.cuts("met2", "met3", array_right + 0.3, rows_bottom, array_right + 1.0, rows_top)

    # pins: VDD at the bottom edge under the resistor's end, VDDF at the left edge beside
    # the other end, VSS at the bottom edge
    drawing.rect("met2", supply.left, BOTTOM, supply.right, supply.top)
    drawing.pin("met2", "VDD", supply.left, BOTTOM, supply.right, BOTTOM + 1.0)
    drawing.pin("met3", "VDDF", LEFT, first_row - 2.0, LEFT + RISER, first_row + 2.0)
    drawing.pin("met3", "VSS", supply.right + 4.0, BOTTOM, supply.right + 8.0, BOTTOM + 1.0)


def box_region(drawing, x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(drawing.layout.dbu))
