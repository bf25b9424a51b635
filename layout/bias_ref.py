import klayout.db as db


# beta multiplier's nmos row: MA in the centre, MB1 to MB4 about it, each finger between two
# dummies and two more dummies at each end, so that every device has the same neighbours
PAIR_ORDER = "DDBDBDADBDBDD"
PAIR_STRIPS = ["VSS", "VSS", "REF_SOURCE", "PB", "PB", "REF_SOURCE", "VSS", "NGATE",
               "REF_SOURCE", "PB", "PB", "REF_SOURCE", "VSS", "VSS"]
PAIR_X, PAIR_Y = 9.5, 3.9

# pmos mirror row, MPA (A) and MPB (B) in a common centroid with three dummies at each end
MIRROR_ORDER = "DDDABDBADDD"
MIRROR_STRIPS = ["VDD", "VDD", "VDD", "NGATE", "VDD", "PB", "PB", "VDD", "NGATE", "VDD", "VDD", "VDD"]
MIRROR_X, MIRROR_Y = 10.5, 19.9

# met2 tracks over the rows
PB_TRACK = (2.9, 3.23)
REF_TRACK = (3.7, 4.03)
NGATE_BAR = (5.405, 5.735)
DUMMY_RAIL = (6.1, 6.4)
MIRROR_NGATE_TRACK = (16.0, 16.33)
PB_BAR = (24.925, 25.255)
VDD_RAIL = (25.7, 26.0)

# switches and the start-up nmos right of the pair row, their strips down to a field of met2 tracks
SWITCH_Y = 4.6
OFF_NGATE_X, SENSE_X, OFF_KICK_X, KICK_X = 19.6, 21.0, 22.4, 23.8
VSS_FIELD = (1.1, 1.43)
NGATE_FIELD = (1.65, 1.98)
KICK_FIELD = (2.2, 2.53)
KICK_SOURCE_FIELD = (3.45, 3.78)
ON_B_TRACK = (6.0, 6.33)
KICK_TRACK = (6.6, 6.93)

# met1 columns
PB_COLUMN = 1.6
VSS_BAR = (16.3, 16.7)
NGATE_COLUMN = 18.1
KICK_SOURCE_COLUMN = 25.0
KICK_COLUMN = 25.8
ON_B_COLUMN = 26.6
REF_RISER = 4.2

# RS and RK side by side, placed by their left ends, so that a change of length moves only their VSS ends
RESISTOR_LEFT = 3.12
RS_Y, RK_Y = 8.6, 10.9
KICK_SOURCE_TRACK = (12.0, 12.33)

# start-up pull-ups, upright, and the PB switch beside the mirror row
PULLUP_X = (21.0, 22.6)
PULLUP_Y = 20.0
PULL_UP_LINK = (15.0, 15.3)
PULLUP_GATE_TRACK = (18.0, 18.33)
OFF_PB_X, OFF_PB_Y = 19.2, 24.3
ON_TRACK = (22.0, 22.33)
KICK_LINK = (24.3, 24.63)

NTAP = (13.6, 14.01)
PTAP = (1.0, 1.41)
NWELL = (2.0, 13.0, 23.8, 26.6)

# PB's decoupling unit over the whole cell, its bottom plate on VDD
CAP_LEFT, CAP_BOTTOM = 0.0, 0.0
PB_ISLAND = (-2.8, -1.8)


def draw(drawing):
    anchors = {}
    pair_row(drawing, anchors)
    switches(drawing, anchors)
    resistors(drawing, anchors)
    mirror_row(drawing, anchors)
    pullups(drawing, anchors)
    capacitor(drawing, anchors)
    pins(drawing, anchors)


def finger_row(drawing, name, x, y):
    """A generated multi-finger device: its instance, diffusion, gates, strips and gate pads, left to right."""
    instance = drawing.place(name, x, y)
    diff = drawing.shapes(instance, "diff")[0]
    gates = sorted((box for box in drawing.shapes(instance, "poly") if box.height() > 1.0), key=lambda box: box.left)
    met1 = drawing.shapes(instance, "met1")
    strips = sorted((box for box in met1 if box.height() > 1.0), key=lambda box: box.left)
    pads = sorted((box for box in met1 if box.height() <= 1.0), key=lambda box: box.left)
    return {"instance": instance, "diff": diff, "gates": gates, "strips": strips, "pads": pads}


def pair_row(drawing, anchors):
    row = finger_row(drawing, "ref_pair_row", PAIR_X, PAIR_Y)
    strips, pads, diff = row["strips"], row["pads"], row["diff"]

    # ratio devices with their drawn diffusion lengths
    count = 0
    for kind, gate in zip(PAIR_ORDER, row["gates"]):
        sa, sb = gate.left - diff.left, diff.right - gate.right
        w, l = round(diff.height(), 3), round(gate.width(), 3)
        if kind == "A":
            drawing.stressed("MA", "sky130_fd_pr__nfet_01v8", "NGATE", "NGATE", "VSS", w, l, sa, sb)
        elif kind == "B":
            count += 1
            drawing.stressed(f"MB{count}", "sky130_fd_pr__nfet_01v8", "PB", "NGATE", "REF_SOURCE", w, l, sa, sb)

    # sources to the p-tap below, PB and REF_SOURCE onto their tracks, MA's drain up to the NGATE bar
    drawing.ptap(diff.left - 0.5, PTAP[0], VSS_BAR[1], PTAP[1])
    for strip, net in zip(strips, PAIR_STRIPS):
        x = strip.center().x
        if net == "VSS":
            drawing.rect("met1", strip.left, PTAP[1] - 0.1, strip.right, strip.bottom)
        elif net == "PB":
            drawing.column("met1", "met2", x, *PB_TRACK)
        elif net == "REF_SOURCE":
            drawing.column("met1", "met2", x, *REF_TRACK)
        else:
            drawing.column("met1", "met2", x, 4.55, 4.88)
            drawing.rect("met2", x - 0.165, 4.55, x + 0.165, NGATE_BAR[1])
    ref = [strip.center().x for strip, net in zip(strips, PAIR_STRIPS) if net == "REF_SOURCE"]
    drawing.rect("met2", REF_RISER, REF_TRACK[0], ref[-1] + 0.165, REF_TRACK[1])
    drawing.label("met2", "REF_SOURCE", (ref[0] + ref[1]) / 2, sum(REF_TRACK) / 2)
    pb = [strip.center().x for strip, net in zip(strips, PAIR_STRIPS) if net == "PB"]
    anchors["pair_pb_left"] = pb[0]

    # gates: the devices' pads onto the NGATE bar, the dummies' up to a VSS rail
    device_pads = [pad for kind, pad in zip(PAIR_ORDER, pads) if kind != "D"]
    for pad in device_pads:
        drawing.rect("met1", pad.left, pad.bottom, pad.right, NGATE_BAR[1])
        drawing.column("met1", "met2", pad.center().x, *NGATE_BAR)
    drawing.rect("met2", device_pads[0].left, NGATE_BAR[0], SENSE_X + 0.2, NGATE_BAR[1])
    for kind, pad in zip(PAIR_ORDER, pads):
        if kind == "D":
            drawing.rect("met1", pad.left, pad.bottom, pad.right, DUMMY_RAIL[1])
    drawing.rect("met1", pads[0].left, DUMMY_RAIL[0], pads[-1].right, DUMMY_RAIL[1])

    # the end dummies' strips join the rail, which then reaches the tap through them
    for group_strips, group_pads in ((strips[:2], pads[:2]), (strips[-2:], pads[-2:])):
        drawing.rect("met1", group_strips[0].left, group_strips[0].top, group_strips[1].right, pads[0].bottom)
        boxes = group_strips + group_pads
        drawing.rect("met1", min(box.left for box in boxes), pads[0].bottom, max(box.right for box in boxes), DUMMY_RAIL[1])


def switches(drawing, anchors):
    """MOFF_NGATE, MSENSE, MOFF_KICK and MKICK in a row right of the pair."""
    devices = {}
    for key, name, x in (("off_ngate", "ref_off", OFF_NGATE_X), ("sense", "ref_sense", SENSE_X),
                         ("off_kick", "ref_off", OFF_KICK_X), ("kick", "ref_kick", KICK_X)):
        instance = drawing.place(name, x, SWITCH_Y)
        left, pad, right = sorted(drawing.shapes(instance, "met1"), key=lambda box: box.center().x)
        devices[key] = (left, right, pad, x)

    def down(strip, track):
        drawing.rect("met1", strip.left, track[0], strip.right, strip.bottom)
        drawing.column("met1", "met2", strip.center().x, *track)

    def up(pad, x, track):
        drawing.rect("met1", x - 0.165, pad.bottom, x + 0.165, track[1])
        drawing.column("met1", "met2", x, *track)

    left, right, pad, x = devices["off_ngate"]
    down(left, VSS_FIELD)
    down(right, NGATE_FIELD)
    up(pad, x, ON_B_TRACK)
    left, right, pad, x = devices["sense"]
    down(left, VSS_FIELD)
    down(right, KICK_FIELD)
    up(pad, x, NGATE_BAR)
    left, right, pad, x = devices["off_kick"]
    down(left, VSS_FIELD)
    down(right, KICK_FIELD)
    up(pad, x, ON_B_TRACK)
    left, right, pad, x = devices["kick"]
    down(left, KICK_SOURCE_FIELD)
    down(right, PB_TRACK)
    up(pad, x, KICK_TRACK)
    drawing.label("met2", "KICK", (KICK_X + KICK_COLUMN) / 2, sum(KICK_TRACK) / 2)

    # field tracks
    drawing.rect("met2", VSS_BAR[0], VSS_FIELD[0], ON_B_COLUMN + 0.33, VSS_FIELD[1])
    drawing.column("met1", "met2", sum(VSS_BAR) / 2, *VSS_FIELD)
    drawing.rect("met2", NGATE_COLUMN, NGATE_FIELD[0], devices["off_ngate"][1].right + 0.05, NGATE_FIELD[1])
    drawing.rect("met2", devices["sense"][1].left - 0.05, KICK_FIELD[0], KICK_COLUMN + 0.33, KICK_FIELD[1])
    drawing.rect("met2", devices["kick"][0].left - 0.05, KICK_SOURCE_FIELD[0], KICK_SOURCE_COLUMN + 0.33, KICK_SOURCE_FIELD[1])
    drawing.label("met2", "KICK_SOURCE", KICK_SOURCE_COLUMN - 0.4, sum(KICK_SOURCE_FIELD) / 2)
    drawing.rect("met2", anchors["pair_pb_left"] - 0.165, PB_TRACK[0], devices["kick"][1].right + 0.05, PB_TRACK[1])

    # gate tracks, ON_B out to the right edge later
    drawing.rect("met2", OFF_NGATE_X - 0.165, ON_B_TRACK[0], ON_B_COLUMN + 0.33, ON_B_TRACK[1])
    drawing.rect("met2", KICK_X - 0.165, KICK_TRACK[0], KICK_COLUMN + 0.33, KICK_TRACK[1])

    # NGATE column from the field to the mirror row, crossing the NGATE bar
    column = (NGATE_COLUMN, NGATE_COLUMN + 0.33)
    drawing.rect("met1", column[0], NGATE_FIELD[0], column[1], MIRROR_NGATE_TRACK[1])
    drawing.cuts("met1", "met2", column[0], NGATE_FIELD[0], column[1], NGATE_FIELD[1])
    drawing.cuts("met1", "met2", column[0], NGATE_BAR[0], column[1], NGATE_BAR[1])
    drawing.cuts("met1", "met2", column[0], MIRROR_NGATE_TRACK[0], column[1], MIRROR_NGATE_TRACK[1])
    drawing.label("met2", "NGATE", OFF_NGATE_X - 0.8, sum(NGATE_BAR) / 2)

    # KICK and KICK_SOURCE columns up the right side
    column = (KICK_COLUMN, KICK_COLUMN + 0.33)
    drawing.rect("met1", column[0], KICK_FIELD[0], column[1], KICK_LINK[1])
    for track in (KICK_FIELD, KICK_TRACK, KICK_LINK):
        drawing.cuts("met1", "met2", column[0], track[0], column[1], track[1])
    column = (KICK_SOURCE_COLUMN, KICK_SOURCE_COLUMN + 0.33)
    drawing.rect("met1", column[0], KICK_SOURCE_FIELD[0], column[1], KICK_SOURCE_TRACK[1])
    for track in (KICK_SOURCE_FIELD, KICK_SOURCE_TRACK):
        drawing.cuts("met1", "met2", column[0], track[0], column[1], track[1])
    column = (ON_B_COLUMN, ON_B_COLUMN + 0.33)
    drawing.rect("met1", column[0], ON_B_TRACK[0], column[1], PULLUP_GATE_TRACK[1])
    for track in (ON_B_TRACK, PULLUP_GATE_TRACK):
        drawing.cuts("met1", "met2", column[0], track[0], column[1], track[1])

    # one n-implant over the switches, which are closer than the implant's spacing
    implant = db.DBox()
    for left, right, pad, x in devices.values():
        implant += db.DBox(x - 0.7, SWITCH_Y - 0.78, x + 0.7, SWITCH_Y + 0.47)
    drawing.rect("nsdm", implant.left, implant.bottom, implant.right, implant.top)


def resistors(drawing, anchors):
    """RS and RK side by side, placed by their left ends so that their right (VSS) ends move with their length."""
    ends = {}
    for name, y in (("ref_rs", RS_Y), ("ref_rk", RK_Y)):
        instance = drawing.place(name, 0, 0, rotation=90)
        body = instance.dbbox_per_layer(drawing.layer("poly"))
        instance.transform(db.DCplxTrans(1.0, 0, False, RESISTOR_LEFT + 0.2 - body.left, y))
        boxes = sorted(drawing.shapes(instance, "met1"), key=lambda box: box.left)
        ends[name] = (boxes[0], boxes[-1])

    # REF_SOURCE up from its track to RS's left end
    rs_left, rs_right = ends["ref_rs"]
    drawing.rect("met2", REF_RISER, REF_TRACK[0], REF_RISER + 0.33, rs_left.top)
    drawing.cuts("met1", "met2", REF_RISER, rs_left.bottom, REF_RISER + 0.33, rs_left.top)

    # KICK_SOURCE along the track above RK, down to its left end
    rk_left, rk_right = ends["ref_rk"]
    x = rk_left.right - 0.6
    drawing.rect("met1", x, rk_left.bottom, x + 0.33, KICK_SOURCE_TRACK[1])
    drawing.cuts("met1", "met2", x, KICK_SOURCE_TRACK[0], x + 0.33, KICK_SOURCE_TRACK[1])
    drawing.rect("met2", x, KICK_SOURCE_TRACK[0], KICK_SOURCE_COLUMN + 0.33, KICK_SOURCE_TRACK[1])

    # VSS bar from the tap up over RK's right end, and a met2 strap along RS to its right end
    drawing.rect("met1", VSS_BAR[0], PTAP[0], VSS_BAR[1], rk_right.top)
    drawing.rect("met1", VSS_BAR[0], rk_right.bottom, rk_right.right, rk_right.top)
    strap = (rs_right.center().y - 0.165, rs_right.center().y + 0.165)
    drawing.cuts("met1", "met2", VSS_BAR[0], strap[0], VSS_BAR[1], strap[1])
    drawing.cuts("met1", "met2", rs_right.right - 0.5, strap[0], rs_right.right - 0.1, strap[1])
    drawing.rect("met2", VSS_BAR[0], strap[0], rs_right.right - 0.1, strap[1])
    drawing.label("met1", "VSS", sum(VSS_BAR) / 2, 7.0)


def mirror_row(drawing, anchors):
    row = finger_row(drawing, "ref_mirror_row", MIRROR_X, MIRROR_Y)
    strips, pads, diff = row["strips"], row["pads"], row["diff"]
    counts = {"A": 0, "B": 0}
    for kind, gate in zip(MIRROR_ORDER, row["gates"]):
        if kind == "D":
            continue
        counts[kind] += 1
        drain = "NGATE" if kind == "A" else "PB"
        drawing.stressed(f"MP{kind}{counts[kind]}", "sky130_fd_pr__pfet_01v8", drain, "PB", "VDD",
                         round(diff.height(), 3), round(gate.width(), 3),
                         gate.left - diff.left, diff.right - gate.right, body="VDD")

    # well and n-tap
    drawing.rect("nwell", *NWELL)
    drawing.ntap(PB_COLUMN + 0.9, NTAP[0], NGATE_COLUMN - 0.2, NTAP[1])

    # sources down to the tap, NGATE drains onto their track, PB drains up to the PB bar
    for strip, net in zip(strips, MIRROR_STRIPS):
        x = strip.center().x
        if net == "VDD":
            drawing.rect("met1", strip.left, NTAP[1] - 0.1, strip.right, strip.bottom)
        elif net == "NGATE":
            drawing.column("met1", "met2", x, *MIRROR_NGATE_TRACK)
        else:
            drawing.column("met1", "met2", x, 24.2, 24.53)
            drawing.rect("met2", x - 0.165, 24.2, x + 0.165, PB_BAR[1])
    ngate = [strip.center().x for strip, net in zip(strips, MIRROR_STRIPS) if net == "NGATE"]
    drawing.rect("met2", ngate[0] - 0.165, MIRROR_NGATE_TRACK[0], NGATE_COLUMN + 0.33, MIRROR_NGATE_TRACK[1])

    # gates: the devices' pads onto the PB bar, the dummies' up to the VDD rail
    for kind, pad in zip(MIRROR_ORDER, pads):
        if kind == "D":
            drawing.rect("met1", pad.left, pad.bottom, pad.right, VDD_RAIL[1])
        else:
            drawing.rect("met1", pad.left, pad.bottom, pad.right, PB_BAR[1])
            drawing.column("met1", "met2", pad.center().x, *PB_BAR)
    for group_strips, group_pads in ((strips[:3], pads[:3]), (strips[-3:], pads[-3:])):
        for strip in group_strips:
            drawing.rect("met1", strip.left, strip.top, strip.right, pads[0].bottom)
        boxes = group_strips + group_pads
        drawing.rect("met1", min(box.left for box in boxes), pads[0].bottom, max(box.right for box in boxes), VDD_RAIL[1])
    drawing.rect("met1", strips[0].left, VDD_RAIL[0], 31.6, VDD_RAIL[1])
    drawing.label("met1", "VDD", (strips[0].left + strips[-1].right) / 2, sum(VDD_RAIL) / 2)

    # PB bar from the PB island at the left edge to the PB switch
    drawing.rect("met2", PB_ISLAND[0], PB_BAR[0], OFF_PB_X - 0.2, PB_BAR[1])
    drawing.label("met2", "PB", (pads[3].center().x + pads[4].center().x) / 2, sum(PB_BAR) / 2)

    # PB column from the pair's PB track
    column = (PB_COLUMN, PB_COLUMN + 0.33)
    drawing.rect("met1", column[0], PB_TRACK[0], column[1], PB_BAR[1])
    drawing.cuts("met1", "met2", column[0], PB_TRACK[0], column[1], PB_TRACK[1])
    drawing.cuts("met1", "met2", column[0], PB_BAR[0], column[1], PB_BAR[1])
    drawing.rect("met2", column[0], PB_TRACK[0], anchors["pair_pb_left"], PB_TRACK[1])


def pullups(drawing, anchors):
    """MPU_1 and MPU_2 upright, and the PB switch MOFF_PB flipped above the PB bar's end."""
    ends = []
    for x in PULLUP_X:
        instance = drawing.place("ref_pullup", x, PULLUP_Y, rotation=90)
        met1 = drawing.shapes(instance, "met1")
        pad = max(met1, key=lambda box: box.height())
        strips = sorted((box for box in met1 if box is not pad), key=lambda box: box.bottom)
        ends.append((strips[0], strips[1], pad))

    # series joint at the bottom, MPU_1's source up to the rail, MPU_2's drain to the KICK column
    (low_1, high_1, pad_1), (low_2, high_2, pad_2) = ends
    for low in (low_1, low_2):
        drawing.rect("met1", low.left, PULL_UP_LINK[0], low.right, low.top)
    drawing.rect("met1", low_1.left, PULL_UP_LINK[0], low_2.right, PULL_UP_LINK[1])
    drawing.label("met1", "PULL_UP", (low_1.right + low_2.left) / 2, sum(PULL_UP_LINK) / 2)
    drawing.rect("met1", high_1.left, high_1.bottom, high_1.right, VDD_RAIL[1])
    drawing.rect("met1", high_2.left, high_2.bottom, high_2.right, KICK_LINK[1])
    drawing.cuts("met1", "met2", high_2.left - 0.05, KICK_LINK[0], high_2.right + 0.05, KICK_LINK[1])
    drawing.rect("met2", high_2.left - 0.05, KICK_LINK[0], KICK_COLUMN + 0.33, KICK_LINK[1])

    # both gates onto the ON_B line
    for pad in (pad_1, pad_2):
        x = pad.center().x
        drawing.cuts("met1", "met2", x - 0.165, PULLUP_GATE_TRACK[0], x + 0.165, PULLUP_GATE_TRACK[1])
    drawing.rect("met2", pad_1.center().x - 0.165, PULLUP_GATE_TRACK[0], ON_B_COLUMN + 0.33, PULLUP_GATE_TRACK[1])

    # MOFF_PB: drain up to the PB bar, source up to the rail, gate down to ON's line
    instance = drawing.place("ref_off_pb", OFF_PB_X, OFF_PB_Y, mirror=True)
    left, pad, right = sorted(drawing.shapes(instance, "met1"), key=lambda box: box.center().x)
    drawing.rect("met1", left.left, left.top, left.right, PB_BAR[1])
    drawing.cuts("met1", "met2", left.center().x - 0.165, PB_BAR[0], left.center().x + 0.165, PB_BAR[1])
    drawing.rect("met1", right.left, right.top, right.right, VDD_RAIL[1])
    drawing.rect("met1", OFF_PB_X - 0.165, ON_TRACK[0], OFF_PB_X + 0.165, pad.top)
    drawing.column("met1", "met2", OFF_PB_X, *ON_TRACK)


def capacitor(drawing, anchors):
    """The MIM over the whole cell: PB on its top plate through the island at the left edge, VDD on its bottom plate."""
    cell = drawing.device("ref_cap")
    plate = cell.dbbox_per_layer(drawing.layer("met3"))
    instance = drawing.place("ref_cap", CAP_LEFT - plate.left, CAP_BOTTOM - plate.bottom)
    top = max(drawing.shapes(instance, "met4"), key=lambda box: box.width())
    bottom = instance.dbbox_per_layer(drawing.layer("met3"))
    anchors["cap_top"], anchors["cap_bottom"] = top, bottom

    # PB: a stack on the island and a met4 tab from the top plate
    island = (PB_ISLAND[0], PB_BAR[0] - 0.3, PB_ISLAND[1], PB_BAR[1] + 0.3)
    drawing.stack("met2", "met4", *island)
    drawing.rect("met4", island[0], island[1], top.left + 0.5, island[3])

    # VDD: the rail's end stacked up to the bottom plate beside the top plate's contact strip
    x = bottom.right - 1.1
    drawing.stack("met1", "met3", x, VDD_RAIL[0] - 0.2, x + 0.6, VDD_RAIL[1] + 0.2)


def pins(drawing, anchors):
    """VDD and VSS on the bottom edge, ON and ON_B on the right edge, PB on the top edge."""
    box = drawing.top.dbbox()
    drawing.pin("met3", "VDD", 6.0, box.bottom, 8.0, box.bottom + 1.0)
    drawing.rect("met2", 17.0, box.bottom, 18.0, VSS_FIELD[1])
    drawing.pin("met2", "VSS", 17.0, box.bottom, 18.0, box.bottom + 1.0)
    drawing.rect("met2", ON_B_COLUMN, ON_B_TRACK[0], box.right, ON_B_TRACK[1])
    drawing.pin("met2", "ON_B", box.right - 1.0, ON_B_TRACK[0], box.right, ON_B_TRACK[1])
    drawing.rect("met2", OFF_PB_X - 0.165, ON_TRACK[0], box.right, ON_TRACK[1])
    drawing.pin("met2", "ON", box.right - 1.0, ON_TRACK[0], box.right, ON_TRACK[1])
    top = anchors["cap_top"]
    drawing.pin("met4", "PB", 10.0, top.top - 0.5, 12.0, box.top)


