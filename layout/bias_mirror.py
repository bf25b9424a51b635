import klayout.db as db

import geometry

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
# The sense pull-up (s) needs no matching and sits at the row's left end, next to MBOOST.
FINGER_ORDER = "srcrrdcrrcr"
FINGER_LEFT = 22.3
FINGER_PITCH = 2.2
FINGER_Y = 13.5

# met2 tracks through the pmos row
VBD_TRACK = (9.0, 9.8)
CASCODE_TRACK = (12.0, 12.8)
REPLICA_TRACK = (14.4, 15.2)
NTAP = (7.3, 7.71)

# met2 lines of the start-up and clamp group, left of the row
VB2_LINE = (8.6, 9.1)
SENSE_LINE = (10.35, 10.75)

# clamps and MSENSE, flipped so that their gates face the ON_B line on met1
CLAMP_Y = 4.9
ON_B_LINE = (3.0, 3.35)

# VSS line of the clamps and MDR, up to the sheet between the first two capacitors
# Magic refuses via2 near a MIM, so the line rises only in that gap.
VSS_LINE = (5.6, 6.0)
VSS_RISE = (24.4, 25.9)

# channel islands, and the met3 bridges of the VSS sheet between them
VB2_RISER = (4.6, 5.4)
REPLICA_RISER = (13.0, 13.8)
VBG_RISER = (36.4, 37.2)
BRIDGES = ((6.0, 12.4), (14.4, 35.8), (37.8, 51.0), (53.0, 79.0), (81.0, 91.0))

PIN_PURPOSE = 16


def draw(drawing):
    lower, upper = place_capacitors(drawing)
    sheet(drawing, lower, upper)
    anchors = {}
    mirror_row(drawing, anchors)
    clamps(drawing, anchors)
    replica(drawing, anchors)
    cascode_bias(drawing, anchors)
    detector_bias(drawing, anchors)
    filters(drawing, anchors)
    channel(drawing, lower, upper, anchors)
    pins(drawing, lower, upper, anchors)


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
    for left, right in BRIDGES:
        drawing.rect("met3", left, lower_box.top, right, upper_box.bottom)


def mirror_row(drawing, anchors):
    fingers = []
    full = drawing.device("mirror_finger").dbbox_per_layer(drawing.layer("diff"))
    for index, kind in enumerate(FINGER_ORDER):
        x = FINGER_LEFT + index * FINGER_PITCH
        if kind == "d":
            # The detector finger is aligned to the row's bottom edge. Its gate contact is then
            # mid-row and is strapped up to the PB bar over the finger.
            offset = drawing.device("detector_source").dbbox_per_layer(drawing.layer("diff")).bottom
            instance = drawing.place("detector_source", x, FINGER_Y + full.bottom - offset)
        elif kind == "s":
            # the sense pull-up is aligned to the top edge, so its gate contact meets the bar
            offset = drawing.device("sense_source").dbbox_per_layer(drawing.layer("diff")).top
            instance = drawing.place("sense_source", x, FINGER_Y + full.top - offset)
        else:
            instance = drawing.place("mirror_finger", x, FINGER_Y)
        fingers.append((kind, instance))

    diff = bounding(box for _, instance in fingers for box in drawing.shapes(instance, "diff"))

    # well, implant and tap
    drawing.rect("nwell", diff.left - 1.4, NTAP[0] - 0.4, diff.right + 1.4, diff.top + 0.68)
    drawing.rect("psdm", diff.left - 0.125, diff.bottom - 0.125, diff.right + 0.125, diff.top + 0.125)
    drawing.ntap(diff.left - 0.9, NTAP[0], diff.right + 0.9, NTAP[1])
    anchors["ntap_left"] = diff.left - 0.9

    # sources to the tap, drains to their tracks
    # The sense pull-up drains on its outer strip, which runs down to the SENSE line.
    pads = []
    for kind, instance in fingers:
        source, drain, pad = (small_terminals if kind == "s" else mos_terminals)(drawing, instance)
        pads.append(pad)
        if kind == "s":
            source, drain = drain, source
            drawing.rect("met1", drain.left, SENSE_LINE[0], drain.right, drain.bottom)
            via(drawing, "met1", "met2", drain.center().x, SENSE_LINE[0] + 0.03, SENSE_LINE[1] - 0.04)
            anchors["sense_drain"] = drain
        else:
            track = {"r": REPLICA_TRACK, "c": CASCODE_TRACK, "d": VBD_TRACK}[kind]
            via(drawing, "met1", "met2", drain.center().x, track[0], track[1])
        drawing.rect("met1", source.left, NTAP[0], source.right, source.bottom)

    # PB bar over the gate contacts
    bar_bottom = max(pad.bottom for pad in pads)
    bar_top = bar_bottom + 0.3
    drawing.rect("met1", pads[0].left, bar_bottom, pads[-1].right, bar_top)
    for pad in pads:
        if pad.bottom < bar_bottom:
            drawing.rect("met1", pad.left, pad.bottom, pad.right, bar_top)
    anchors["pb_bar"] = (pads[0].left, bar_bottom, bar_top)

    # track ends: the replica track leaves to the left, the others to the right
    drains = {kind: [mos_terminals(drawing, instance)[1].center().x for k, instance in fingers if k == kind]
              for kind in "rcd"}
    anchors["replica_right"] = drains["r"][-1] + 0.165
    anchors["cascode_left"] = drains["c"][0] - 0.165
    anchors["vbd_left"] = drains["d"][0] - 0.165
    anchors["vbd_drop"] = drains["d"][0] - 0.645
    anchors["row_right"] = diff.right
    anchors["ntap_right"] = diff.right + 0.9
    drawing.label("met2", "REPLICA_GATE", drains["r"][-1], sum(REPLICA_TRACK) / 2)


def replica(drawing, anchors):
    """MDR and MCR side by side, then MBYPASS and MBOOST, all between the clamps and the row."""
    diode = drawing.place("replica_diode", 14.0, 11.6)
    diode_diff = drawing.shapes(diode, "diff")[0]
    cascode_flipped_bottom = -drawing.device("replica_cascode").dbbox_per_layer(drawing.layer("diff")).top
    cascode = drawing.place("replica_cascode", 15.3, diode_diff.bottom - cascode_flipped_bottom, mirror=True)
    boost = drawing.place("boost", 18.3, 13.3)

    # MBYPASS is flipped like MCR, with its gate contact on the SENSE line
    pad = drawing.device("cascode_diode").dbbox_per_layer(drawing.layer("met1"))
    bypass = drawing.place("cascode_diode", 16.8, sum(SENSE_LINE) / 2 + pad.top - 0.115, mirror=True)

    diode_source, diode_drain, diode_gate = mos_terminals(drawing, diode)
    cascode_source, cascode_drain, cascode_gate = mos_terminals(drawing, cascode)
    boost_source, boost_drain, boost_gate = mos_terminals(drawing, boost)
    bypass_source, bypass_drain, bypass_gate = mos_terminals(drawing, bypass)

    # implant between the pair
    implant = bounding(box for instance in (diode, cascode) for box in drawing.shapes(instance, "nsdm"))
    drawing.rect("nsdm", implant.left, implant.bottom, implant.right, implant.top)

    # replica track from the mirror row to the clamp
    drawing.rect("met2", anchors["replica_clamp"], REPLICA_TRACK[0], anchors["replica_right"], REPLICA_TRACK[1])
    drawing.rect("met2", REPLICA_RISER[0], REPLICA_TRACK[0], REPLICA_RISER[1], ISLAND_TOP)

    # MDR gate, MCR drain and MBYPASS drain on the track
    gate_x = diode_gate.center().x
    drawing.rect("met1", gate_x - 0.16, diode_gate.bottom, gate_x + 0.16, REPLICA_TRACK[1])
    via(drawing, "met1", "met2", gate_x, REPLICA_TRACK[0], REPLICA_TRACK[1])
    for drain in (cascode_drain, bypass_drain):
        drawing.rect("met1", drain.left, drain.top, drain.right, REPLICA_TRACK[1])
        via(drawing, "met1", "met2", drain.center().x, REPLICA_TRACK[0], REPLICA_TRACK[1])

    # REPLICA_DRAIN, carried over MCR's drain to MBYPASS on met2
    middle = diode_drain.center().y
    drawing.rect("met1", diode_drain.left, middle - 0.2, cascode_source.right, middle + 0.2)
    drawing.label("met1", "REPLICA_DRAIN", (diode_drain.left + cascode_source.right) / 2, middle)
    jumper = (bypass_source.top - 0.75, bypass_source.top - 0.42)
    via(drawing, "met1", "met2", cascode_source.center().x, *jumper)
    via(drawing, "met1", "met2", bypass_source.center().x, *jumper)
    drawing.rect("met2", cascode_source.center().x, jumper[0], bypass_source.center().x, jumper[1])

    # MDR source to its tap, and the tap down to the VSS line
    tap_bottom = 7.0
    tap_left = diode_source.left - 1.2
    drawing.ptap(tap_left, tap_bottom, diode_source.right + 0.18, tap_bottom + 0.41)
    drawing.rect("met1", diode_source.left, tap_bottom, diode_source.right, diode_source.bottom)
    drawing.cuts("met1", "met2", tap_left, tap_bottom, tap_left + 0.4, tap_bottom + 0.41)
    drawing.rect("met2", tap_left, VSS_LINE[0], tap_left + 0.4, tap_bottom + 0.41)

    # VB2 line from the riser at the left edge to MCR's gate and MBOOST's source
    gate_x = cascode_gate.center().x
    drawing.cuts("met1", "met2", gate_x - 0.165, cascode_gate.top - 0.345, gate_x + 0.165, cascode_gate.top - 0.015)
    via(drawing, "met1", "met2", boost_source.center().x, *VB2_LINE)
    drawing.rect("met2", VB2_RISER[0], VB2_LINE[0], boost_source.center().x + 0.165, VB2_LINE[1])

    # MBOOST drain to VDD on met2, so that PB can pass on met1
    link = (7.6, 7.93)
    x = boost_drain.center().x
    drawing.rect("met1", boost_drain.left, link[0], boost_drain.right, boost_drain.bottom)
    drawing.cuts("met1", "met2", x - 0.165, link[0], x + 0.165, link[1])
    ntap_x = anchors["ntap_left"] + 0.06
    drawing.cuts("met1", "met2", ntap_x, NTAP[0], ntap_x + 0.33, NTAP[1])
    drawing.rect("met2", x - 0.165, link[0], ntap_x + 0.33, link[1])

    # SENSE: MBOOST's gate over to the pull-up's drain, and the line to MBYPASS and the clamps
    gate_x = boost_gate.center().x
    drain = anchors["sense_drain"]
    drawing.cuts("met1", "met2", gate_x - 0.165, boost_gate.bottom, gate_x + 0.165, boost_gate.bottom + 0.33)
    drawing.cuts("met1", "met2", drain.center().x - 0.165, drain.top - 0.42, drain.center().x + 0.165, drain.top - 0.09)
    drawing.rect("met2", gate_x - 0.165, drain.top - 0.42, drain.center().x + 0.165, boost_gate.bottom + 0.33)
    gate_x = bypass_gate.center().x
    drawing.cuts("met1", "met2", gate_x - 0.165, bypass_gate.top - 0.345, gate_x + 0.165, bypass_gate.top - 0.015)
    drawing.rect("met2", anchors["sense_left"], SENSE_LINE[0], drain.center().x + 0.165, SENSE_LINE[1])
    drawing.label("met2", "SENSE", gate_x + 1.0, sum(SENSE_LINE) / 2)

    # PB down to its pin, left of the row
    left, bar_bottom, bar_top = anchors["pb_bar"]
    drop = (19.85, 20.25)
    drawing.rect("met1", drop[0], bar_bottom, left, bar_top)
    drawing.rect("met1", drop[0], ON_B_LINE[1] + 0.65, drop[1], bar_top)
    drawing.cuts("met1", "met2", drop[0], ON_B_LINE[1] + 0.65, drop[1], ON_B_LINE[1] + 1.05)
    anchors["pb_drop"] = drop


def clamps(drawing, anchors):
    """MSENSE and three clamps in a row left of the start-up group, and the VBD clamp under the pmos row."""
    sense, sense_gate, sense_source = flipped_clamp(drawing, 6.8)
    vb2, vb2_gate, _ = flipped_clamp(drawing, 8.4)
    sense_clamp, sense_clamp_gate, _ = flipped_clamp(drawing, 10.0)
    replica, replica_gate, _ = flipped_clamp(drawing, 11.6)
    vbd, vbd_gate, vbd_source = flipped_clamp(drawing, anchors["vbd_drop"])

    # drains up to their lines
    for drain, line in ((sense, SENSE_LINE), (sense_clamp, SENSE_LINE), (vb2, VB2_LINE)):
        drawing.rect("met1", drain.left, drain.top, drain.right, line[1] - 0.04)
        via(drawing, "met1", "met2", drain.center().x, line[1] - 0.37, line[1] - 0.04)
    drawing.rect("met1", replica.left, replica.top, replica.right, REPLICA_TRACK[1])
    via(drawing, "met1", "met2", replica.center().x, REPLICA_TRACK[0], REPLICA_TRACK[1])
    anchors["sense_left"] = sense.center().x - 0.165
    anchors["replica_clamp"] = replica.center().x - 0.165

    # MSENSE gate round to the VB2 line
    route = (sense_gate.left - 0.85, sense_gate.left - 0.55)
    drawing.rect("met1", route[0], sense_gate.bottom, sense_gate.right, sense_gate.top)
    drawing.rect("met1", route[0], sense_gate.bottom, route[1], VB2_LINE[1] - 0.07)
    via(drawing, "met1", "met2", sum(route) / 2, VB2_LINE[1] - 0.4, VB2_LINE[1] - 0.07)

    # VBD clamp drain up to the VBD track, and its own p-tap
    x = vbd.center().x
    drawing.cuts("met1", "met2", x - 0.165, vbd.bottom + 0.045, x + 0.165, vbd.top - 0.045)
    drawing.rect("met2", x - 0.165, vbd.bottom + 0.045, x + 0.165, VBD_TRACK[1])
    anchors["vbd_left"] = x - 0.165
    tap = (vbd_source.left - 0.97, vbd_source.left - 0.56)
    drawing.ptap(tap[0], CLAMP_Y - 0.3, tap[1], CLAMP_Y + 0.7)
    drawing.rect("met1", tap[1], vbd_source.bottom, vbd_source.left, vbd_source.top)

    # VSS line
    drawing.rect("met2", sense_source.right - 0.37, VSS_LINE[0], vbd_source.right, VSS_LINE[1])
    drawing.stack("met1", "met3", VSS_RISE[0], VSS_LINE[0], VSS_RISE[1], VSS_LINE[1])

    # ON_B line under the gates
    gates = (vb2_gate, sense_clamp_gate, replica_gate, vbd_gate)
    for gate in gates:
        drawing.rect("met1", gate.left, ON_B_LINE[0], gate.right, gate.top)
    drawing.rect("met1", gates[0].left, ON_B_LINE[0], gates[-1].right, ON_B_LINE[1])


def flipped_clamp(drawing, x):
    """A minimum nfet with its gate contact below, its left strip tied up to the VSS line."""
    instance = drawing.place("clamp", x, CLAMP_Y, mirror=True)
    source, drain, gate = small_terminals(drawing, instance)
    drawing.cuts("met1", "met2", source.right - 0.37, source.bottom, source.right, source.top)
    drawing.rect("met2", source.right - 0.37, source.bottom, source.right, VSS_LINE[1])
    return drain, gate, source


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
    anchors["vbd_riser"] = riser

    # tap under MDD, reaching RC's VSS end
    tap = (source.left - 1.2, 6.6, 90.4, 7.01)
    drawing.ptap(*tap)
    drawing.rect("met1", source.left, tap[1], source.right, source.bottom)


def filters(drawing, anchors):
    """RFC and RC along the bottom edge, RFG above the mirror row."""
    rfc = drawing.place("cascode_filter", 25.95, 1.3, rotation=90)
    rc = drawing.place("cascode_resistor", 70.05, 1.3, rotation=90)
    rfg = drawing.place("gate_filter", 33.0, 21.0, rotation=90)
    rfc_left, rfc_right = resistor_ends(drawing, rfc)
    rc_left, rc_right = resistor_ends(drawing, rc)
    rfg_left, rfg_right = resistor_ends(drawing, rfg)

    # RFC from VB2 to CASCODE_DIODE
    riser = VB2_RISER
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
    end = (rfg_left.right - 1.3, rfg_left.bottom + 0.1, rfg_left.right - 0.2, rfg_left.top - 0.1)
    drawing.cuts("met1", "met2", *end)
    drawing.rect("met2", REPLICA_RISER[0], end[1], end[2], end[3])
    drawing.cuts("met1", "met2", VBG_RISER[0], rfg_right.bottom + 0.1, VBG_RISER[1], rfg_right.top - 0.1)
    drawing.rect("met2", VBG_RISER[0], rfg_right.bottom + 0.1, VBG_RISER[1], ISLAND_TOP)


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

    # REPLICA_GATE, both units joined over the channel
    rising(crg_1, 12.5, 14.5)
    rising(crg_2, 26.3, 28.3)
    drawing.rect("met4", 12.5, ISLAND_BOTTOM, 28.3, ISLAND_TOP)
    island(REPLICA_RISER)

    # VB2
    falling(cvb2, 4.0, 6.0)
    island(VB2_RISER)

    # VBG, both units joined over the channel
    falling(cvbg_1, 36.0, 38.0)
    falling(cvbg_1, 55.5, 100.0)
    falling(cvbg_2, 0.0, 62.0)
    drawing.rect("met4", 55.5, ISLAND_BOTTOM, 62.0, ISLAND_TOP)
    island(VBG_RISER)

    # CASCODE_DIODE and VBD
    rising(ccd, 51.0, 53.0)
    island(anchors["cascode_riser"])
    rising(cvbd, 79.0, 81.0)
    island(anchors["vbd_riser"])


def pins(drawing, lower, upper, anchors):
    """Every port on a pin shape at the cell's edge: VBG at the top, VSS at the left, the rest at the bottom."""
    box = drawing.top.dbbox()

    # met2 drops to the bottom edge
    drawing.rect("met2", VB2_RISER[0], box.bottom, VB2_RISER[1], 2.0)
    pin(drawing, "met2", "VB2", VB2_RISER[0], box.bottom, VB2_RISER[1], box.bottom + 1.0)
    drop = anchors["pb_drop"]
    drawing.rect("met2", drop[0], box.bottom, drop[1], ON_B_LINE[1] + 1.05)
    pin(drawing, "met2", "PB", drop[0], box.bottom, drop[1], box.bottom + 1.0)
    drawing.cuts("met1", "met2", 26.8, ON_B_LINE[0], 27.2, ON_B_LINE[1])
    drawing.rect("met2", 26.8, box.bottom, 27.2, ON_B_LINE[1])
    pin(drawing, "met2", "ON_B", 26.8, box.bottom, 27.2, box.bottom + 1.0)
    pin(drawing, "met2", "ON", 29.0, box.bottom, 29.4, box.bottom + 1.0)
    drawing.cuts("met1", "met2", 39.5, NTAP[0], 40.5, NTAP[1])
    drawing.rect("met2", 39.5, box.bottom, 40.5, NTAP[1])
    pin(drawing, "met2", "VDD", 39.5, box.bottom, 40.5, box.bottom + 1.0)

    # met4 tabs off the decoupling plates, and the VSS sheet on met3
    plate = lower[3][2]
    pin(drawing, "met4", "VBD", 84.0, box.bottom, 86.0, plate.bottom + 0.1)
    plate = upper[1][2]
    pin(drawing, "met4", "VBG", 43.0, plate.top - 0.1, 45.0, box.top)
    pin(drawing, "met3", "VSS", box.left, 40.0, box.left + 1.0, 41.0)


def pin(drawing, layer, name, x1, y1, x2, y2):
    number, _ = geometry.LAYERS[layer]
    drawing.rect(layer, x1, y1, x2, y2)
    drawing.top.shapes(drawing.layout.layer(number, PIN_PURPOSE)).insert(db.DBox(x1, y1, x2, y2))
    drawing.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)


def via(drawing, lower, upper, x, y1, y2):
    """A via column 0.33 um wide centred on x."""
    drawing.cuts(lower, upper, x - 0.165, y1, x + 0.165, y2)


def mos_terminals(drawing, instance):
    """Left strip, right strip and gate pad of a one-finger transistor, on met1."""
    boxes = drawing.shapes(instance, "met1")
    strips = sorted((box for box in boxes if box.height() > 1.0), key=lambda box: box.left)
    pad = min((box for box in boxes if box.height() <= 1.0), key=lambda box: box.height())
    return strips[0], strips[-1], pad


def small_terminals(drawing, instance):
    """Left strip, right strip and gate pad of a one-finger transistor too short for mos_terminals."""
    left, pad, right = sorted(drawing.shapes(instance, "met1"), key=lambda box: box.center().x)
    return left, right, pad


def resistor_ends(drawing, instance):
    ends = sorted(drawing.shapes(instance, "met1"), key=lambda box: box.left)
    return ends[0], ends[-1]


def bounding(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total
