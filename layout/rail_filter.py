PITCH = 33.0
COLUMNS = 7
ROWS = 10
RING_WIDTH = 1.0
MARGIN = 1.5
BAR_WIDTH = 3.0


def draw(drawing):
    # capacitor array
    units = [drawing.place("filter_unit", column * PITCH, row * PITCH)
             for column in range(COLUMNS) for row in range(ROWS)]
    first = units[0]
    bottom_plate = first.dbbox()
    top_plate, contact = sorted(drawing.shapes(first, "met4"), key=lambda box: -box.width())
    span_x = (COLUMNS - 1) * PITCH
    span_y = (ROWS - 1) * PITCH

    # VDDF bar and resistor below the array
    # The bar is wide met4, so it keeps 0.6 um from the bottom-plate contacts (0.4 um rule).
    body = drawing.device("filter_resistor").dbbox()
    half_length, half_width = body.top, body.right
    bar_top = contact.bottom - 0.6
    bar_bottom = bar_top - BAR_WIDTH
    resistor_y = bar_bottom - 1.0 - half_width

    # substrate ring
    left = bottom_plate.left - MARGIN - RING_WIDTH
    right = span_x + bottom_plate.right + MARGIN + RING_WIDTH
    top = span_y + bottom_plate.top + MARGIN + RING_WIDTH
    bottom = resistor_y - half_width - MARGIN - RING_WIDTH
    drawing.ptap_ring(left, bottom, right, top, RING_WIDTH)

    # VSS plane on met3, tied to the ring on three sides
    plane_bottom = bottom_plate.bottom
    drawing.rect("met3", left, plane_bottom, right, top)
    drawing.stack("met1", "met3", left, top - RING_WIDTH, right, top)
    drawing.stack("met1", "met3", left, plane_bottom, left + RING_WIDTH, top - RING_WIDTH)
    drawing.stack("met1", "met3", right - RING_WIDTH, plane_bottom, right, top - RING_WIDTH)
    drawing.label("met3", "VSS", span_x / 2, span_y / 2)
    drawing.label("met1", "VSS", (left + right) / 2, bottom + RING_WIDTH / 2)

    # VDDF on met4, top plates joined by columns and the bar
    for column in range(COLUMNS):
        x = column * PITCH
        drawing.rect("met4", x + top_plate.left, bar_bottom, x + top_plate.right, span_y + top_plate.top)
    drawing.rect("met4", top_plate.left, bar_bottom, span_x + top_plate.right, bar_top)
    drawing.label("met4", "VDDF", span_x / 2, (bar_bottom + bar_top) / 2)

    # series resistor, VDD end on the left
    resistor_x = left + RING_WIDTH + MARGIN + half_length
    resistor = drawing.place("filter_resistor", resistor_x, resistor_y, rotation=90)
    ends = sorted(drawing.shapes(resistor, "met1"), key=lambda box: box.left)
    supply, filtered = ends[0], ends[-1]
    drawing.stack("met1", "met4", supply.left, supply.bottom, supply.right, supply.top)
    drawing.stack("met1", "met4", filtered.left, filtered.bottom, filtered.right, filtered.top)
    drawing.rect("met4", left + RING_WIDTH, supply.bottom, supply.right, supply.top)
    drawing.label("met4", "VDD", left + RING_WIDTH + 1.0, resistor_y)
    drawing.rect("met4", filtered.left, filtered.top, filtered.right, bar_bottom)
