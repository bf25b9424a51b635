import klayout.db as db

# capacitor rows
# The devices sit under the lower row. Every top plate reaches the channel between the rows,
# where its via stack comes down, and the bottom plates form one VSS sheet on met3.
ROW_GAP = 2.0
LOWER_ROW = ["replica_gate_cap", "replica_gate_cap", "decoupling_cap", "decoupling_cap"]
UPPER_ROW = ["cascode_line_cap", "gate_line_cap", "gate_line_cap"]
ROW_LEFT = 1.5
LOWER_BOTTOM = 0.6
CHANNEL = 3.6
ISLAND_BOTTOM = 24.6
ISLAND_TOP = 25.4

# pmos row, common-centroid order of replica (r), cascode diode (c) and detector (d) fingers
FINGER_ORDER = "rcrrdcrrcr"
FINGER_LEFT = 24.5
FINGER_PITCH = 2.2
FINGER_Y = 13.5

# met2 tracks through the pmos row
VBD_TRACK = (9.0, 9.8)
CASCODE_TRACK = (12.0, 12.8)
REPLICA_TRACK = (14.4, 15.2)
NTAP = (7.3, 7.71)


def draw(drawing):
    lower, upper = place_capacitors(drawing)
    sheet(drawing, lower, upper)
    anchors = {}
    mirror_row(drawing, anchors)
    replica(drawing, anchors)
    cascode_bias(drawing, anchors)
    detector_bias(drawing, anchors)
    filters(drawing, anchors)
    channel(drawing, lower, upper, anchors)


def place_capacitors(drawing):
    """Both rows of MIM units, as lists of (instance, capm box, top-plate box)."""
    rows = []
    for names, bottom in ((LOWER_ROW, LOWER_BOTTOM), (UPPER_ROW, None)):
        if bottom is None:
            bottom = max(capm.top for _, capm, _ in rows[0]) + CHANNEL
        row = []
        left = ROW_LEFT
        for name in names:
            cell = drawing.device(name)
            capm = cell.dbbox_per_layer(drawing.layer("capm"))
            instance = drawing.place(name, left - capm.left, bottom - capm.bottom)
            placed = instance.dbbox_per_layer(drawing.layer("capm"))
            plate = max(drawing.shapes(instance, "met4"), key=lambda box: box.width())
            row.append((instance, placed, plate))
            left = placed.right + ROW_GAP
        rows.append(row)
    return rows


def sheet(drawing, lower, upper):
    """The VSS bottom-plate sheet on met3, with the bridges across the channel."""
    lower_box = bounding(instance.dbbox_per_layer(drawing.layer("met3")) for instance, _, _ in lower)
    upper_box = bounding(instance.dbbox_per_layer(drawing.layer("met3")) for instance, _, _ in upper)
    drawing.rect("met3", lower_box.left, lower_box.bottom, lower_box.right, lower_box.top)
    drawing.rect("met3", upper_box.left, upper_box.bottom, upper_box.right, upper_box.top)
    for left, right in ((6.0, 21.3), (23.3, 31.0), (33.0, 51.0), (53.0, 79.0), (81.0, 91.0)):
        drawing.rect("met3", left, lower_box.top, right, upper_box.bottom)
    drawing.label("met3", "VSS", 15.0, 25.0)


def mirror_row(drawing, anchors):
    fingers = []
    for index, kind in enumerate(FINGER_ORDER):
        x = FINGER_LEFT + index * FINGER_PITCH
        if kind == "d":
            # The detector finger is aligned to the row's bottom edge. Its gate contact is then
            # mid-row and is strapped up to the PB bar over the finger.
            offset = drawing.device("detector_source").dbbox_per_layer(drawing.layer("diff")).bottom
            full = drawing.device("mirror_finger").dbbox_per_layer(drawing.layer("diff")).bottom
            instance = drawing.place("detector_source", x, FINGER_Y + full - offset)
        else:
            instance = drawing.place("mirror_finger", x, FINGER_Y)
        fingers.append((kind, instance))

    diff = bounding(box for _, instance in fingers for box in drawing.shapes(instance, "diff"))

    # well, implant and tap
    drawing.rect("nwell", diff.left - 1.4, NTAP[0] - 0.4, diff.right + 1.4, diff.top + 0.68)
    drawing.rect("psdm", diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125)
    drawing.ntap(diff.left - 0.9, NTAP[0], diff.right + 0.9, NTAP[1])
    anchors["ntap_left"] = diff.left - 0.9
    drawing.label("met1", "VDD", (diff.left + diff.right) / 2, sum(NTAP) / 2)

    # sources to the tap, drains to their tracks
    pads = []
    for kind, instance in fingers:
        source, drain, pad = mos_terminals(drawing, instance)
        pads.append(pad)
        drawing.rect("met1", source.left, NTAP[0], source.right, source.bottom)
        track = {"r": REPLICA_TRACK, "c": CASCODE_TRACK, "d": VBD_TRACK}[kind]
        via(drawing, "met1", "met2", drain.center().x, track[0], track[1])

    # PB bar over the gate contacts
    bar_bottom = max(pad.bottom for pad in pads)
    bar_top = bar_bottom + 0.3
    drawing.rect("met1", pads[0].left, bar_bottom, pads[-1].right, bar_top)
    for pad in pads:
        if pad.bottom < bar_bottom:
            drawing.rect("met1", pad.left, pad.bottom, pad.right, bar_top)
    drawing.label("met1", "PB", (pads[0].left + pads[-1].right) / 2, (bar_bottom + bar_top) / 2)

    # track ends: the replica track leaves to the left, the others to the right
    drains = {kind: [mos_terminals(drawing, instance)[1].center().x for k, instance in fingers if k == kind]
              for kind in "rcd"}
    anchors["replica_right"] = drains["r"][-1] + 0.165
    anchors["cascode_left"] = drains["c"][0] - 0.165
    anchors["vbd_left"] = drains["d"][0] - 0.165
    anchors["row_right"] = diff.right
    drawing.label("met2", "REPLICA_GATE", drains["r"][-1], sum(REPLICA_TRACK) / 2)


def replica(drawing, anchors):
    """MDR and MCR side by side, MBOOST beside them, all on the replica track."""
    diode = drawing.place("replica_diode", 14.0, 11.6)
    diode_diff = drawing.shapes(diode, "diff")[0]
    cascode_flipped_bottom = -drawing.device("replica_cascode").dbbox_per_layer(drawing.layer("diff")).top
    cascode = drawing.place("replica_cascode", 15.3, diode_diff.bottom - cascode_flipped_bottom, mirror=True)
    boost = drawing.place("boost", 20.5, 13.3)

    diode_source, diode_drain, diode_gate = mos_terminals(drawing, diode)
    cascode_source, cascode_drain, cascode_gate = mos_terminals(drawing, cascode)
    boost_source, boost_drain, boost_gate = mos_terminals(drawing, boost)

    # implant between the pair
    implant = bounding(box for instance in (diode, cascode) for box in drawing.shapes(instance, "nsdm"))
    drawing.rect("nsdm", implant.left, implant.bottom, implant.right, implant.top)

    # replica track from the mirror row
    drawing.rect("met2", diode_gate.center().x - 0.165, REPLICA_TRACK[0], anchors["replica_right"], REPLICA_TRACK[1])

    # MDR gate and MCR drain on the track
    gate_x = diode_gate.center().x
    drawing.rect("met1", gate_x - 0.16, diode_gate.bottom, gate_x + 0.16, REPLICA_TRACK[1])
    via(drawing, "met1", "met2", gate_x, REPLICA_TRACK[0], REPLICA_TRACK[1])
    drawing.rect("met1", cascode_drain.left, cascode_drain.top, cascode_drain.right, REPLICA_TRACK[1])
    via(drawing, "met1", "met2", cascode_drain.center().x, REPLICA_TRACK[0], REPLICA_TRACK[1])

    # REPLICA_DRAIN
    middle = diode_drain.center().y
    drawing.rect("met1", diode_drain.left, middle - 0.2, cascode_source.right, middle + 0.2)
    drawing.label("met1", "REPLICA_DRAIN", (diode_drain.left + cascode_source.right) / 2, middle)

    # MDR source to its tap
    tap_bottom = 7.0
    drawing.ptap(diode_source.left - 1.2, tap_bottom, diode_source.right + 0.18, tap_bottom + 0.41)
    drawing.rect("met1", diode_source.left, tap_bottom, diode_source.right, diode_source.bottom)
    riser = diode_source.left - 1.0
    drawing.rect("met1", riser, tap_bottom, riser + 0.3, 25.3)
    drawing.stack("met1", "met3", riser - 0.15, 24.7, riser + 0.45, 25.3)

    # VB2 line from MCR gate and MBOOST source to the riser at the left edge
    line = (8.6, 9.1)
    gate_x = cascode_gate.center().x
    drawing.cuts("met1", "met2", gate_x - 0.165, cascode_gate.top - 0.345, gate_x + 0.165, cascode_gate.top - 0.015)
    via(drawing, "met1", "met2", boost_source.center().x, line[0], line[1])
    drawing.rect("met2", 4.6, line[0], boost_source.center().x + 0.165, line[1])
    drawing.label("met2", "VB2", 8.0, sum(line) / 2)
    anchors["vb2_riser"] = (4.6, 5.4)

    # MBOOST drain to VDD, gate up to the replica riser
    drawing.rect("met1", boost_drain.left, NTAP[0], anchors["ntap_left"], NTAP[1])
    drawing.rect("met1", boost_drain.left, NTAP[0], boost_drain.right, boost_drain.bottom)
    gate_x = boost_gate.center().x
    drawing.cuts("met1", "met2", gate_x - 0.165, boost_gate.bottom, gate_x + 0.165, boost_gate.bottom + 0.33)
    riser = (21.9, 22.7)
    drawing.rect("met2", gate_x - 0.165, boost_gate.bottom, riser[1], boost_gate.bottom + 0.33)
    drawing.rect("met2", riser[0], REPLICA_TRACK[0], riser[1], ISLAND_TOP)
    anchors["replica_riser"] = riser


def cascode_bias(drawing, anchors):
    """MDC on the cascode track, its source to RC."""
    diode = drawing.place("cascode_diode", 50.0, 12.0)
    source, drain, gate = mos_terminals(drawing, diode)
    via(drawing, "met1", "met2", drain.center().x, CASCODE_TRACK[0], CASCODE_TRACK[1])
    drawing.rect("met1", drain.left, drain.top, drain.right, gate.top)
    riser = (51.6, 52.4)
    drawing.rect("met2", anchors["cascode_left"], CASCODE_TRACK[0], riser[1], CASCODE_TRACK[1])
    drawing.rect("met2", riser[0], CASCODE_TRACK[0], riser[1], ISLAND_TOP)
    anchors["cascode_riser"] = riser
    anchors["cascode_source"] = source

    # tap beside MDC, tied up to the sheet
    tap = (51.0, 10.3, 52.9, 10.71)
    drawing.ptap(*tap)
    drawing.rect("met1", 52.6, tap[1], 52.9, 25.3)
    drawing.rect("met1", 52.6, 24.7, 53.9, 25.3)
    drawing.stack("met1", "met3", 53.3, 24.7, 53.9, 25.3)

    # CASCODE_DIODE down to RFC
    drop = anchors["row_right"] + 1.7
    via(drawing, "met1", "met2", drop + 0.15, CASCODE_TRACK[0], CASCODE_TRACK[1])
    anchors["cascode_drop"] = drop


def detector_bias(drawing, anchors):
    """MDD on the VBD track."""
    diode = drawing.place("detector_diode", 77.5, 10.5)
    source, drain, gate = mos_terminals(drawing, diode)
    via(drawing, "met1", "met2", drain.center().x, VBD_TRACK[0], VBD_TRACK[1])
    drawing.rect("met1", drain.left, drain.top, drain.right, gate.top)
    drawing.rect("met1", gate.left, gate.bottom, drain.right, gate.top)
    riser = (79.6, 80.4)
    drawing.rect("met2", anchors["vbd_left"], VBD_TRACK[0], riser[1], VBD_TRACK[1])
    drawing.rect("met2", riser[0], VBD_TRACK[0], riser[1], ISLAND_TOP)
    drawing.label("met2", "VBD", 60.0, sum(VBD_TRACK) / 2)
    anchors["vbd_riser"] = riser

    # tap under MDD, reaching RC's VSS end
    tap = (source.left - 1.2, 6.6, 90.4, 7.01)
    drawing.ptap(*tap)
    drawing.rect("met1", source.left, tap[1], source.right, source.bottom)


def filters(drawing, anchors):
    """RFC and RC along the bottom edge, RFG above the mirror row."""
    rfc = drawing.place("cascode_filter", 25.95, 1.3, rotation=90)
    rc = drawing.place("cascode_resistor", 70.05, 1.3, rotation=90)
    rfg = drawing.place("gate_filter", 27.2, 21.0, rotation=90)
    rfc_left, rfc_right = resistor_ends(drawing, rfc)
    rc_left, rc_right = resistor_ends(drawing, rc)
    rfg_left, rfg_right = resistor_ends(drawing, rfg)

    # RFC from VB2 to CASCODE_DIODE
    riser = anchors["vb2_riser"]
    drawing.cuts("met1", "met2", riser[0], rfc_left.bottom, riser[1], rfc_left.top)
    drawing.rect("met2", riser[0], rfc_left.bottom, riser[1], ISLAND_TOP)
    drop = anchors["cascode_drop"]
    drawing.rect("met1", drop, rfc_right.bottom, drop + 0.3, CASCODE_TRACK[1])

    # RC from CASCODE_SOURCE to VSS
    source = anchors["cascode_source"]
    drawing.rect("met1", source.left, rc_left.bottom, source.right, source.bottom)
    riser = 90.0
    drawing.rect("met1", riser, rc_right.bottom, riser + 0.3, 25.3)
    drawing.stack("met1", "met3", riser - 0.15, 24.7, riser + 0.45, 25.3)

    # RFG from REPLICA_GATE to VBG
    replica = anchors["replica_riser"]
    drawing.cuts("met1", "met2", replica[0] + 0.45, rfg_left.bottom + 0.1, replica[1], rfg_left.top - 0.1)
    vbg = (31.6, 32.4)
    drawing.cuts("met1", "met2", vbg[0], rfg_right.bottom + 0.1, vbg[0] + 0.4, rfg_right.top - 0.1)
    drawing.rect("met2", vbg[0], rfg_right.bottom + 0.1, vbg[1], ISLAND_TOP)
    drawing.label("met2", "VBG", sum(vbg) / 2, 23.0)
    anchors["vbg_riser"] = vbg


def channel(drawing, lower, upper, anchors):
    """Top-plate tabs and via stacks between the capacitor rows."""
    crg_1, crg_2, ccd, cvbd = [plate for _, _, plate in lower]
    cvb2, cvbg_1, cvbg_2 = [plate for _, _, plate in upper]

    def rising(plate, left, right):
        drawing.rect("met4", max(left, plate.left), plate.top - 0.1, min(right, plate.right), ISLAND_TOP)

    def falling(plate, left, right):
        drawing.rect("met4", max(left, plate.left), ISLAND_BOTTOM, min(right, plate.right), plate.bottom + 0.1)

    def island(span):
        drawing.stack("met2", "met4", span[0], ISLAND_BOTTOM, span[1], ISLAND_TOP)

    # REPLICA_GATE
    rising(crg_1, 20.0, 30.0)
    rising(crg_2, 0.0, 28.0)
    drawing.rect("met4", 20.0, ISLAND_BOTTOM, 28.0, ISLAND_TOP)
    island(anchors["replica_riser"])

    # VB2
    falling(cvb2, 4.0, 6.0)
    island(anchors["vb2_riser"])

    # VBG, both units joined over the channel
    falling(cvbg_1, 31.0, 33.0)
    falling(cvbg_1, 55.5, 100.0)
    falling(cvbg_2, 0.0, 62.0)
    drawing.rect("met4", 55.5, ISLAND_BOTTOM, 62.0, ISLAND_TOP)
    island(anchors["vbg_riser"])

    # CASCODE_DIODE and VBD
    rising(ccd, 51.0, 53.0)
    island(anchors["cascode_riser"])
    rising(cvbd, 79.0, 81.0)
    island(anchors["vbd_riser"])


def via(drawing, lower, upper, x, y1, y2):
    """A via column 0.33 um wide centred on x."""
    drawing.cuts(lower, upper, x - 0.165, y1, x + 0.165, y2)


def mos_terminals(drawing, instance):
    """Left strip, right strip and gate pad of a one-finger transistor, on met1."""
    boxes = drawing.shapes(instance, "met1")
    strips = sorted((box for box in boxes if box.height() > 1.0), key=lambda box: box.left)
    pad = min((box for box in boxes if box.height() <= 1.0), key=lambda box: box.height())
    return strips[0], strips[-1], pad


def resistor_ends(drawing, instance):
    ends = sorted(drawing.shapes(instance, "met1"), key=lambda box: box.left)
    return ends[0], ends[-1]


def bounding(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total
