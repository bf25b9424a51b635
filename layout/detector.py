from geometry import snap

# the coupling capacitor at the left edge, where OUT arrives, and the hold capacitor at
# the right with the resistor segments under it
TOP = 22.8
HOLD_LEFT = 13.5

# rows of res_high_po segments (w = 0.35, l = 20) from the top: RBIAS in five, then RHOLD in two
BANK_LEFT = 14.5
ROWS = (21.9, 19.7, 17.5, 15.3, 13.1, 10.9, 8.7)

# the detector device between the capacitors, its p-tap beside it
DEVICE_LEFT = 11.2
DEVICE_BOTTOM = 14.8
TAP = (13.0, 13.41)

# GATE on met2 along the top, DET on met1 below the device
GATE_BAND = (21.0, 22.4)
DET_LINE = (10.7, 11.1)

# DET rises to met4 where no capm lies within 1.34 um (capm.11 in Magic's rules)
RISER = (8.5, 10.5)
RISER_SPAN = (8.6, 11.4)


def draw(drawing):
    coupling = place_by_plate(drawing, "detector_coupling", 0.0, TOP, top=True)
    hold = place_by_plate(drawing, "detector_hold", HOLD_LEFT, 0.0)
    hold_plate = max(drawing.shapes(hold, "met4"), key=lambda box: box.width())
    pads = bank(drawing)
    right = max(pad.right for pad in pads[-1]) + 0.5

    # detector device, gate contact at the top
    device = drawing.device("detector_device")
    diff = device.dbbox_per_layer(drawing.layer("diff"))
    instance = drawing.place("detector_device", DEVICE_LEFT - diff.left, DEVICE_BOTTOM - diff.bottom)
    boxes = drawing.shapes(instance, "met1")
    strips = sorted((box for box in boxes if box.height() > 3), key=lambda box: box.left)
    gate = next(box for box in boxes if box.height() <= 3)
    drain, source = strips

    # GATE: the coupling capacitor's bottom plate, the device's gate and RBIAS's first segment
    drawing.cuts("met2", "met3", 9.1, GATE_BAND[0], 10.4, GATE_BAND[1])
    first = pads[0][0]
    drawing.rect("met2", 9.1, GATE_BAND[0], first.right, GATE_BAND[1])
    drawing.cuts("met1", "met2", gate.left - 0.1, gate.bottom, gate.right + 0.1, gate.bottom + 0.5)
    drawing.cuts("met1", "met2", first.left + 0.1, first.center().y - 0.2, first.right - 0.1, first.center().y + 0.2)
    drawing.label("met2", "GATE", 12.5, sum(GATE_BAND) / 2)

    # DET: the device's source, RHOLD's first segment and the riser to the hold capacitor's plate
    held = pads[5][0]
    drawing.rect("met1", source.left, DET_LINE[0], source.right, source.bottom)
    drawing.rect("met1", RISER[0], DET_LINE[0], held.right, DET_LINE[1])
    drawing.stack("met1", "met4", RISER[0], RISER_SPAN[0], RISER[1], RISER_SPAN[1])
    drawing.rect("met4", RISER[0], RISER_SPAN[0], hold_plate.left + 0.5, RISER_SPAN[1])
    drawing.rect("met3", RISER[0], 0.0, RISER[1], RISER_SPAN[1])

    # VDD: the device's drain down to the bottom edge
    drop = (drain.left - 0.23, drain.right)
    drawing.cuts("met1", "met2", drop[0], drain.bottom + 0.3, drop[1], drain.bottom + 2.0)
    drawing.rect("met2", drop[0], 1.5, drop[1], drain.bottom + 2.0)
    drawing.rect("met2", 10.9, 0.0, 12.9, 1.5)

    # p-tap beside the device and along the bottom, both up to the hold capacitor's VSS plate
    # (via2 stays 0.3 um or more from capm)
    drawing.rect("met3", 12.9, 0.0, HOLD_LEFT + 0.2, TOP)
    drawing.ptap(TAP[0], DEVICE_BOTTOM - 0.2, TAP[1], 20.6)
    drawing.stack("met1", "met3", TAP[0], DEVICE_BOTTOM - 0.2, TAP[1], 20.6)
    drawing.ptap(0.5, 0.3, right - 0.5, 0.71)
    capm_right = hold.dbbox_per_layer(drawing.layer("capm")).right
    drawing.stack("met1", "met3", capm_right + 0.3, 0.3, capm_right + 1.2, 0.71)

    # RHOLD's VSS end down to the bottom strip
    ground = pads[6][0]
    drawing.rect("met1", ground.left + 0.5, 0.3, ground.left + 1.0, ground.top)

    # VBD from RBIAS's last segment to the right edge
    bias = pads[4][1]
    drawing.cuts("met1", "met2", bias.left + 0.1, bias.center().y - 0.2, bias.right, bias.center().y + 0.2)
    drawing.rect("met2", bias.left + 0.1, bias.center().y - 0.2, right, bias.center().y + 0.2)

    # VSS plate out to the right edge
    drawing.rect("met3", HOLD_LEFT, 0.0, right, TOP)

    # pins: IN at the left edge on the coupling capacitor's top plate, DET and VDD at the
    # bottom edge, VBD and VSS at the right edge
    plate = max(drawing.shapes(coupling, "met4"), key=lambda box: box.width())
    middle = plate.center().y
    drawing.pin("met4", "IN", 0.0, middle - 2.0, 2.0, middle + 2.0)
    drawing.pin("met3", "DET", RISER[0], 0.0, RISER[1], 1.5)
    drawing.pin("met2", "VDD", 10.9, 0.0, 12.9, 1.5)
    y = bias.center().y
    drawing.pin("met2", "VBD", right - 2.0, y - 1.0, right, y + 1.0)
    drawing.pin("met3", "VSS", right - 2.0, 2.0, right, 5.0)


def place_by_plate(drawing, name, left, y, top=False):
    """A MIM unit with its met3 plate's left edge at left and its bottom (or top) edge at y."""
    plate = drawing.device(name).dbbox_per_layer(drawing.layer("met3"))
    offset = y - plate.top if top else y - plate.bottom
    return drawing.place(name, left - plate.left, offset)


def bank(drawing):
    """The resistor segments on their sides and their series joints; each row's end pads, left and right."""
    pads = []
    body = drawing.device("detector_segment").dbbox_per_layer(drawing.layer("poly"))
    for y in ROWS:
        instance = drawing.place("detector_segment", BANK_LEFT + body.height() / 2, y, rotation=90)
        ends = sorted(drawing.shapes(instance, "met1"), key=lambda box: box.left)
        pads.append((ends[0], ends[-1]))

    # RBIAS joins alternately at the right and left, RHOLD at the right
    for upper, lower, side in ((0, 1, 1), (1, 2, 0), (2, 3, 1), (3, 4, 0), (5, 6, 1)):
        top, bottom = pads[upper][side], pads[lower][side]
        x = snap(top.center().x)
        drawing.rect("met1", x - 0.2, bottom.bottom, x + 0.2, top.top)
    return pads
