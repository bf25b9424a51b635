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
# The sense pull-up (s) sits at the row's left end, next to MBOOST, and the tracking
# reference's pull-up (t), its twin, at the right end, next to MTR.
FINGER_ORDER = "srcrrdcrrcrt"
FINGER_LEFT = 22.3
FINGER_PITCH = 2.2
FINGER_Y = 13.5

# met2 tracks through the pmos row
VBD_TRACK = (9.0, 9.8)
CASCODE_TRACK = (12.0, 12.8)
REPLICA_TRACK = (14.4, 15.2)
NTAP = (7.3, 7.71)

# met2 lines of the start-up and clamp group, left of the row
# MBOOST and the SENSE inverter sit between the clamps and the row
BOOST_X = 18.4
INVERTER_X = 15.2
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
VBD_RISER = (82.6, 83.4)
BRIDGES = ((6.0, 12.4), (14.4, 35.8), (37.8, 51.0), (53.0, 82.0), (84.0, 91.0))

# nmos block right of the pmos row: rows of nine fingers whose centre finger is the device,
# with four shared-diffusion dummies a side, and MBYPASS
BLOCK_Y = 19.3
MDC_X = 52.0
MTR_X = 58.0
MSENSE_X = 63.4
BYPASS_X = 67.6
MCR_X = 72.2
MDR_X = 78.3
VB2_RAIL = (22.28, 22.61)
BLOCK_TAP = (22.85, 23.26)
SPINE = (81.07, 81.64)

# sense resistor, three units under the upper capacitor row
RT_Y = (29.0, 31.2, 33.4)


def draw(drawing):
    lower, upper = place_capacitors(drawing)
    sheet(drawing, lower, upper)
    anchors = {}
    mirror_row(drawing, anchors)
    clamps(drawing, anchors)
    replica(drawing, anchors)
    detector_bias(drawing, anchors)
    filters(drawing, anchors)
    nmos_block(drawing, anchors)
    sense_resistor(drawing, anchors)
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
        elif kind in "st":
            # the small pull-ups are aligned to the top edge, so their gate contacts meet the bar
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
        source, drain, pad = (small_terminals if kind in "st" else mos_terminals)(drawing, instance)
        pads.append(pad)
        if kind == "s":
            source, drain = drain, source
            drawing.rect("met1", drain.left, SENSE_LINE[0], drain.right, drain.bottom)
            drawing.column("met1", "met2", drain.center().x, SENSE_LINE[0] + 0.03, SENSE_LINE[1] - 0.04)
            anchors["sense_drain"] = drain
        elif kind == "t":
            y = drain.center().y
            drawing.column("met1", "met2", drain.center().x, y - 0.165, y + 0.165)
            anchors["track_drain"] = (drain.center().x, y)
        else:
            track = {"r": REPLICA_TRACK, "c": CASCODE_TRACK, "d": VBD_TRACK}[kind]
            drawing.column("met1", "met2", drain.center().x, track[0], track[1])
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
    """MBOOST and the SENSE inverter left of the row, with their links to VB2, VDD and SENSE, and a p-tap beside the clamps."""
    boost = drawing.place("boost", BOOST_X, 16.6)
    boost_drain, boost_source, boost_gate = mos_terminals(drawing, boost)

    # replica track from the clamp, through the row, to the nmos block
    drawing.rect("met2", REPLICA_RISER[0], REPLICA_TRACK[0], REPLICA_RISER[1], ISLAND_TOP)

    # p-tap between the clamps and the inverter, down to the VSS line
    tap_left, tap_bottom = 12.6, 7.0
    drawing.ptap(tap_left, tap_bottom, tap_left + 1.7, tap_bottom + 0.41)
    drawing.cuts("met1", "met2", tap_left, tap_bottom, tap_left + 0.4, tap_bottom + 0.41)
    drawing.rect("met2", tap_left, VSS_LINE[0], tap_left + 0.4, tap_bottom + 0.41)

    # n-well of MBOOST and the inverter's PMOS, merged with the row's
    drawing.rect("nwell", 14.3, 14.0, anchors["ntap_left"], 19.1)

    # VB2 line from the riser at the left edge to MBOOST's drain
    x = boost_drain.center().x
    drawing.rect("met1", boost_drain.left, VB2_LINE[0], boost_drain.right, boost_drain.bottom)
    drawing.column("met1", "met2", x, *VB2_LINE)
    drawing.rect("met2", VB2_RISER[0], VB2_LINE[0], x + 0.165, VB2_LINE[1])

    # MBOOST source to VDD on met2, so that PB can pass on met1
    link = (7.6, 7.93)
    column = (boost_source.right - 0.04, boost_source.right + 0.29)
    drawing.rect("met1", boost_source.left, boost_source.bottom, column[1], boost_source.top)
    drawing.rect("met1", column[0], link[0], column[1], 19.5)
    drawing.cuts("met1", "met2", column[0], link[0], column[1], link[1])
    ntap_x = anchors["ntap_left"] + 0.06
    drawing.cuts("met1", "met2", ntap_x, NTAP[0], ntap_x + 0.33, NTAP[1])
    drawing.rect("met2", column[0], link[0], ntap_x + 0.33, link[1])

    # SENSE inverter: the NMOS below the replica track, the PMOS above it flipped, gates on one column
    pulldown = drawing.place("inverter_pulldown", INVERTER_X, 12.8)
    pullup = drawing.place("inverter_pullup", INVERTER_X, 16.6, mirror=True)
    down_source, down_drain, down_gate = small_terminals(drawing, pulldown)
    up_source, up_drain, up_gate = small_terminals(drawing, pullup)

    # SENSE from the line up to both gates
    gate = (INVERTER_X - 0.165, INVERTER_X + 0.165)
    drawing.rect("met1", gate[0], SENSE_LINE[0], gate[1], up_gate.top)
    drawing.cuts("met1", "met2", gate[0], SENSE_LINE[0], gate[1], SENSE_LINE[1])

    # pull-down source to the p-tap
    drawing.rect("met1", down_source.left, tap_bottom, down_source.left + 0.3, down_source.top)
    drawing.rect("met1", tap_left + 1.7, tap_bottom, down_source.left + 0.3, tap_bottom + 0.41)

    # SENSE_B from both drains to MBOOST's gate
    column = (down_drain.left + 0.12, down_drain.left + 0.42)
    drawing.rect("met1", down_drain.left, down_drain.bottom, column[1], down_drain.top)
    drawing.rect("met1", up_drain.left, up_drain.bottom, column[1], up_drain.top)
    drawing.rect("met1", column[0], down_drain.bottom, column[1], 18.9)
    drawing.rect("met1", column[0], 18.6, boost_gate.right, 18.9)
    drawing.label("met1", "SENSE_B", (column[1] + boost_gate.left) / 2, 18.75)

    # pull-up source to MBOOST's source column
    drawing.rect("met1", up_source.left, up_source.bottom, up_source.right, 19.5)
    drawing.rect("met1", up_source.left, 19.2, boost_source.right + 0.29, 19.5)

    # SENSE label on the line
    drawing.label("met2", "SENSE", 16.9, sum(SENSE_LINE) / 2)

    # PB down to its pin, left of the row
    left, bar_bottom, bar_top = anchors["pb_bar"]
    drop = (19.85, 20.25)
    drawing.rect("met1", drop[0], bar_bottom, left, bar_top)
    drawing.rect("met1", drop[0], ON_B_LINE[1] + 0.65, drop[1], bar_top)
    drawing.cuts("met1", "met2", drop[0], ON_B_LINE[1] + 0.65, drop[1], ON_B_LINE[1] + 1.05)
    anchors["pb_drop"] = drop


def clamps(drawing, anchors):
    """Three clamps in a row left of MBOOST, and the VBD clamp under the pmos row."""
    vb2, vb2_gate, vb2_source = flipped_clamp(drawing, 8.4)
    sense_clamp, sense_clamp_gate, _ = flipped_clamp(drawing, 10.0)
    replica, replica_gate, _ = flipped_clamp(drawing, 11.6)
    vbd, vbd_gate, vbd_source = flipped_clamp(drawing, anchors["vbd_drop"])

    # drains up to their lines
    for drain, line in ((sense_clamp, SENSE_LINE), (vb2, VB2_LINE)):
        drawing.rect("met1", drain.left, drain.top, drain.right, line[1] - 0.04)
        drawing.column("met1", "met2", drain.center().x, line[1] - 0.37, line[1] - 0.04)
    drawing.rect("met1", replica.left, replica.top, replica.right, REPLICA_TRACK[1])
    drawing.column("met1", "met2", replica.center().x, REPLICA_TRACK[0], REPLICA_TRACK[1])
    anchors["sense_left"] = sense_clamp.center().x - 0.165
    anchors["replica_clamp"] = replica.center().x - 0.165

    # VBD clamp drain up to the VBD track, and its own p-tap
    x = vbd.center().x
    drawing.cuts("met1", "met2", x - 0.165, vbd.bottom + 0.045, x + 0.165, vbd.top - 0.045)
    drawing.rect("met2", x - 0.165, vbd.bottom + 0.045, x + 0.165, VBD_TRACK[1])
    anchors["vbd_left"] = x - 0.165
    tap = (vbd_source.left - 0.97, vbd_source.left - 0.56)
    drawing.ptap(tap[0], CLAMP_Y - 0.3, tap[1], CLAMP_Y + 0.7)
    drawing.rect("met1", tap[1], vbd_source.bottom, vbd_source.left, vbd_source.top)

    # VSS line
    drawing.rect("met2", vb2_source.right - 0.37, VSS_LINE[0], vbd_source.right, VSS_LINE[1])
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


def nmos_block(drawing, anchors):
    """MDC, MTR, MSENSE, MBYPASS, MCR and MDR right of the pmos row, under the lower capacitor row."""
    mdc = finger_row(drawing, "diode_row", MDC_X)
    mtr = finger_row(drawing, "cascode_row", MTR_X)
    msense = finger_row(drawing, "cascode_row", MSENSE_X)
    mcr = finger_row(drawing, "cascode_row", MCR_X)
    mdr = finger_row(drawing, "replica_row", MDR_X)
    rows = (mdc, mtr, msense, mcr, mdr)

    # ratio devices with their drawn diffusion lengths
    for name, row, drain, gate, source in (
            ("MDC", mdc, "CASCODE_DIODE", "CASCODE_DIODE", "CASCODE_SOURCE"),
            ("MTR", mtr, "TRACK", "TRACK", "SENSE_SOURCE"),
            ("MSENSE", msense, "SENSE", "VB2", "SENSE_SOURCE"),
            ("MCR", mcr, "REPLICA_GATE", "VB2", "REPLICA_DRAIN"),
            ("MDR", mdr, "REPLICA_DRAIN", "REPLICA_GATE", "VSS")):
        drawing.stressed(name, "sky130_fd_pr__nfet_01v8", drain, gate, source, row["w"], row["l"], row["sa"], row["sb"])

    # MBYPASS, flipped so that its gate contact faces MSENSE's SENSE plate
    bypass = drawing.place("cascode_diode", BYPASS_X, BLOCK_Y, mirror=True)
    bypass_left, bypass_right, bypass_gate = mos_terminals(drawing, bypass)

    # one n-implant over the block, so that no gap is left between the rows
    implant = bounding([box for row in rows for box in drawing.shapes(row["instance"], "nsdm")]
                       + drawing.shapes(bypass, "nsdm"))
    drawing.rect("nsdm", implant.left, implant.bottom, implant.right, implant.top)

    # p-tap along the top, joined to the VSS spine right of MDR
    drawing.ptap(mdc["diff"].left - 0.3, BLOCK_TAP[0], SPINE[1], BLOCK_TAP[1])
    right = mdr["right"]
    drawing.rect("met1", right.right, BLOCK_Y - 0.4, SPINE[1], BLOCK_Y + 0.4)
    drawing.rect("met1", SPINE[0] + 0.14, BLOCK_Y - 0.4, SPINE[1], 25.3)
    drawing.stack("met1", "met3", SPINE[0] - 0.1, 24.7, SPINE[1] + 0.1, 25.3)

    # VB2 from the riser at the left edge, over the pmos row, to the gates of MCR and MSENSE
    drawing.rect("met1", VB2_RISER[0], VB2_RAIL[0], mcr["top"].right, VB2_RAIL[1])
    drawing.cuts("met1", "met2", VB2_RISER[0], VB2_RAIL[0], VB2_RISER[1], VB2_RAIL[1])
    for row in (msense, mcr):
        x = row["x"]
        drawing.rect("met1", x - 0.2, row["top"].top, x + 0.2, VB2_RAIL[0])
        gate_rail(drawing, row)

    # MDC: gate and drain on CASCODE_DIODE, source down to RC
    side_rail(drawing, mdc, "right")
    x = MDC_X + 1.6
    drawing.column("met1", "met2", x, CASCODE_TRACK[0], CASCODE_TRACK[1])
    drawing.rect("met1", x - 0.165, CASCODE_TRACK[0], x + 0.165, mdc["bottom"].top)
    drawing.rect("met2", anchors["cascode_left"], CASCODE_TRACK[0], x + 0.165, CASCODE_TRACK[1])
    riser = (MDC_X - 0.4, MDC_X + 0.4)
    drawing.cuts("met1", "met2", riser[0], mdc["top"].bottom, riser[1], mdc["top"].top)
    drawing.rect("met2", riser[0], mdc["top"].bottom, riser[1], ISLAND_TOP)
    anchors["cascode_riser"] = riser
    left = mdc["left"]
    rc_left = anchors["rc_left"]
    rail = (left.left - 0.45, left.left - 0.15)
    drawing.rect("met1", rail[0], left.bottom, left.left, left.top)
    drawing.rect("met1", rail[0], rc_left.bottom, rail[1], left.top)
    drawing.rect("met1", rc_left.left, rc_left.bottom, rail[1], rc_left.top)
    drawing.label("met1", "CASCODE_SOURCE", sum(rail) / 2, (rc_left.top + left.bottom) / 2)

    # MTR: gate and drain on TRACK, fed along the track from the pull-up at the row's end
    side_rail(drawing, mtr, "left")
    x, y = anchors["track_drain"]
    plate = mtr["left"]
    drawing.rect("met2", x - 0.165, y - 0.165, plate.left + 0.5, y + 0.165)
    drawing.cuts("met1", "met2", plate.left + 0.05, y - 0.165, plate.left + 0.5, y + 0.165)
    drawing.label("met2", "TRACK", (x + plate.left) / 2, y)

    # SENSE_SOURCE between MTR and MSENSE, up to RT
    bridge = (mtr["right"].right, BLOCK_Y - 0.8, msense["left"].left, BLOCK_Y + 0.8)
    drawing.rect("met1", *bridge)
    x = (bridge[0] + bridge[2]) / 2
    drawing.column("met1", "met2", x, BLOCK_Y - 0.165, BLOCK_Y + 0.165)
    drawing.rect("met2", x - 0.165, BLOCK_Y - 0.165, x + 0.165, RT_Y[0] + 0.165)
    drawing.label("met2", "SENSE_SOURCE", x, 23.8)
    anchors["sense_source_x"] = x

    # SENSE: MSENSE's plate, MBYPASS's gate and the SENSE line from the left
    plate = msense["right"]
    pad_y = (bypass_gate.top - 0.35, bypass_gate.top)
    drawing.rect("met1", plate.left, pad_y[0], bypass_gate.right, pad_y[1])
    x = plate.center().x
    drawing.rect("met2", anchors["sense_left"], SENSE_LINE[0], x + 0.165, SENSE_LINE[1])
    drawing.column("met1", "met2", x, SENSE_LINE[0], SENSE_LINE[1])
    link = (REPLICA_TRACK[1] + 0.25, REPLICA_TRACK[1] + 0.58)
    drawing.rect("met1", x - 0.165, SENSE_LINE[0], x + 0.165, link[1])
    drawing.column("met1", "met2", x, *link)
    drawing.rect("met2", x - 0.165, link[0], x + 0.165, plate.bottom + 0.5)
    drawing.cuts("met1", "met2", x - 0.165, plate.bottom + 0.05, x + 0.165, plate.bottom + 0.5)

    # REPLICA_GATE: MBYPASS's drain and MCR's drain plate side by side, up from the replica track,
    # and MDR's gate down to it
    plate = mcr["left"]
    drawing.rect("met1", bypass_right.left, BLOCK_Y - 0.5, plate.left, BLOCK_Y + 0.5)
    x = plate.left + 0.4
    drawing.rect("met2", anchors["replica_clamp"], REPLICA_TRACK[0], MDR_X + 1.9 + 0.165, REPLICA_TRACK[1])
    drawing.rect("met2", x - 0.165, REPLICA_TRACK[0], x + 0.165, plate.bottom + 0.5)
    drawing.cuts("met1", "met2", x - 0.165, plate.bottom + 0.05, x + 0.165, plate.bottom + 0.5)
    x = MDR_X + 1.9
    bar = mdr["top"]
    drawing.rect("met2", x - 0.165, REPLICA_TRACK[0], x + 0.165, bar.top)
    drawing.cuts("met1", "met2", x - 0.165, bar.bottom, x + 0.165, bar.top)

    # REPLICA_DRAIN: MCR's source plate against MDR's drain plate, and MBYPASS's source over MCR
    drawing.rect("met1", mcr["right"].right, BLOCK_Y - 0.8, mdr["left"].left, BLOCK_Y + 0.8)
    lane = (BLOCK_Y + 0.85, BLOCK_Y + 1.18)
    drawing.rect("met1", bypass_left.left - 0.1, lane[0], bypass_left.right, lane[1])
    drawing.cuts("met1", "met2", bypass_left.left - 0.1, lane[0], bypass_left.right, lane[1])
    plate = mcr["right"]
    drawing.cuts("met1", "met2", plate.right - 0.6, lane[0], plate.right - 0.1, lane[1])
    drawing.rect("met2", bypass_left.left - 0.1, lane[0], plate.right - 0.1, lane[1])
    drawing.label("met2", "REPLICA_DRAIN", (bypass_left.right + plate.right) / 2, sum(lane) / 2)


def finger_row(drawing, name, x):
    """A row of nine fingers with one gate, centred on x at BLOCK_Y.

    The four fingers on each side of the centre one are dummies: each side's strips are merged
    into one met1 plate, so a dummy has its source and drain on one net. The gate pads are joined
    by a bar above the row and, where the generator puts pads below, by a second bar.
    """
    instance = drawing.place(name, x, BLOCK_Y)
    met1 = drawing.shapes(instance, "met1")
    strips = sorted((box for box in met1 if box.height() > 1.0), key=lambda box: box.left)
    pads = [box for box in met1 if box.height() <= 1.0]
    left = drawing.rect("met1", strips[0].left, strips[0].bottom, strips[4].right, strips[0].top)
    right = drawing.rect("met1", strips[5].left, strips[5].bottom, strips[9].right, strips[5].top)
    above = [pad for pad in pads if pad.center().y > BLOCK_Y]
    below = [pad for pad in pads if pad.center().y < BLOCK_Y]
    row = {"instance": instance, "x": x, "left": left, "right": right, "bottom": None}
    row["top"] = drawing.rect("met1", min(pad.left for pad in above), above[0].bottom,
                              max(pad.right for pad in above), above[0].bottom + 0.35)
    if below:
        row["bottom"] = drawing.rect("met1", min(pad.left for pad in below), below[0].top - 0.35,
                                     max(pad.right for pad in below), below[0].top)
    diff = drawing.shapes(instance, "diff")[0]
    gates = sorted((box for box in drawing.shapes(instance, "poly") if box.height() > 1.0), key=lambda box: box.left)
    centre = gates[4]
    row.update(diff=diff, w=round(diff.height(), 3), l=round(centre.width(), 3),
               sa=centre.left - diff.left, sb=diff.right - centre.right)
    return row


def side_rail(drawing, row, side):
    """A diode's gate bars joined to its drain plate on one side of the row."""
    plate = row[side]
    bars = [row["top"]] + ([row["bottom"]] if row["bottom"] else [])
    low = min(bar.bottom for bar in bars)
    if side == "right":
        edge = (plate.right, plate.right + 0.3)
    else:
        edge = (plate.left - 0.3, plate.left)
    drawing.rect("met1", edge[0], low, edge[1], row["top"].top)
    for bar in bars:
        drawing.rect("met1", min(edge[0], bar.left), bar.bottom, max(edge[1], bar.right), bar.top)


def gate_rail(drawing, row):
    """The gate bars above and below a row joined on met2 beyond its right plate."""
    edge = row["right"].right + 0.18
    for bar in (row["top"], row["bottom"]):
        drawing.rect("met1", bar.right - 0.2, bar.bottom, edge + 0.33, bar.top)
        drawing.cuts("met1", "met2", edge, bar.bottom, edge + 0.33, bar.top)
    drawing.rect("met2", edge, row["bottom"].bottom, edge + 0.33, row["top"].top)


def sense_resistor(drawing, anchors):
    """RT as three units in series under the upper capacitor row, its VSS end down to the channel."""
    right = anchors["sense_source_x"] + 0.45
    ends = []
    for y in RT_Y:
        instance = drawing.place("sense_resistor", 0, 0, rotation=90)
        left_end, right_end = resistor_ends(drawing, instance)
        instance.transform(db.DCplxTrans(1.0, 0, False, right - right_end.right, y))
        ends.append(resistor_ends(drawing, instance))

    # SENSE_SOURCE onto the first unit's right end
    x = anchors["sense_source_x"]
    first_left, first_right = ends[0]
    drawing.rect("met1", first_right.left, first_right.bottom - 0.04, first_right.right, first_right.top + 0.04)
    drawing.cuts("met1", "met2", x - 0.165, first_right.bottom - 0.04, x + 0.165, first_right.top + 0.04)

    # series joints
    second_left, second_right = ends[1]
    third_left, third_right = ends[2]
    x = first_left.left + 0.3
    drawing.rect("met1", x, first_left.bottom, x + 0.3, second_left.top)
    x = second_right.right - 0.6
    drawing.rect("met1", x, second_right.bottom, x + 0.3, third_right.top)

    # VSS end down to a stack in the channel
    x = third_left.right - 0.5
    drawing.rect("met1", x - 0.2, third_left.bottom - 0.04, x + 0.2, third_left.top + 0.04)
    drawing.cuts("met1", "met2", x - 0.165, third_left.bottom - 0.04, x + 0.165, third_left.top + 0.04)
    drawing.rect("met2", x - 0.165, 24.7, x + 0.165, third_left.top + 0.04)
    drawing.stack("met1", "met3", x - 0.3, 24.7, x + 0.3, 25.3)


def detector_bias(drawing, anchors):
    """MDD on the VBD track."""
    diode = drawing.place("detector_diode", 77.5, 10.5)
    source, drain, gate = mos_terminals(drawing, diode)
    drawing.column("met1", "met2", drain.center().x, VBD_TRACK[0], VBD_TRACK[1])
    drawing.rect("met1", drain.left, drain.top, drain.right, gate.top)
    drawing.rect("met1", gate.left, gate.bottom, drain.right, gate.top)
    riser = VBD_RISER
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
    anchors["rc_left"] = rc_left

    # RFC from VB2 to CASCODE_DIODE
    # The drop to the cascode track runs right of the row's n-tap, so it leaves RFC's end on a jog.
    riser = VB2_RISER
    drawing.cuts("met1", "met2", riser[0], rfc_left.bottom, riser[1], rfc_left.top)
    drawing.rect("met2", riser[0], rfc_left.bottom, riser[1], ISLAND_TOP)
    drop = anchors["ntap_right"] + 0.16
    drawing.rect("met1", rfc_right.left, rfc_right.bottom, drop + 0.3, rfc_right.top)
    drawing.rect("met1", drop, rfc_right.bottom, drop + 0.3, CASCODE_TRACK[1])
    drawing.column("met1", "met2", drop + 0.15, CASCODE_TRACK[0], CASCODE_TRACK[1])

    # RC's VSS end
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
    rising(cvbd, VBD_RISER[0] - 0.6, VBD_RISER[1] + 0.6)
    island(anchors["vbd_riser"])


def pins(drawing, lower, upper, anchors):
    """Every port on a pin shape at the cell's edge: VBG at the top, VSS at the left, the rest at the bottom."""
    box = drawing.top.dbbox()

    # met2 drops to the bottom edge
    drawing.rect("met2", VB2_RISER[0], box.bottom, VB2_RISER[1], 2.0)
    drawing.pin("met2", "VB2", VB2_RISER[0], box.bottom, VB2_RISER[1], box.bottom + 1.0)
    drop = anchors["pb_drop"]
    drawing.rect("met2", drop[0], box.bottom, drop[1], ON_B_LINE[1] + 1.05)
    drawing.pin("met2", "PB", drop[0], box.bottom, drop[1], box.bottom + 1.0)
    drawing.cuts("met1", "met2", 26.8, ON_B_LINE[0], 27.2, ON_B_LINE[1])
    drawing.rect("met2", 26.8, box.bottom, 27.2, ON_B_LINE[1])
    drawing.pin("met2", "ON_B", 26.8, box.bottom, 27.2, box.bottom + 1.0)
    drawing.pin("met2", "ON", 29.0, box.bottom, 29.4, box.bottom + 1.0)
    drawing.cuts("met1", "met2", 39.5, NTAP[0], 40.5, NTAP[1])
    drawing.rect("met2", 39.5, box.bottom, 40.5, NTAP[1])
    drawing.pin("met2", "VDD", 39.5, box.bottom, 40.5, box.bottom + 1.0)

    # met4 tabs off the decoupling plates, and the VSS sheet on met3
    plate = lower[3][2]
    drawing.pin("met4", "VBD", 84.0, box.bottom, 86.0, plate.bottom + 0.1)
    plate = upper[1][2]
    drawing.pin("met4", "VBG", 43.0, plate.top - 0.1, 45.0, box.top)
    drawing.pin("met3", "VSS", box.left, 40.0, box.left + 1.0, 41.0)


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
