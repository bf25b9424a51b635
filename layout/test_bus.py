import klayout.db as db

import geometry

# cell outline, and the p-tap ring inside it by the implant's margin
WIDTH = 31.0
RING = 0.41
INSET = 0.125

# met3 columns at the left edge that join the rows' REP and ATEST tracks
REP_COLUMN = (1.0, 1.5)
ATEST_COLUMN = (2.0, 2.5)
LEFT = 3.4

# NMOS row: diffusion bottoms, gate pads below, met2 tracks over the diffusion
NMOS_BOTTOM = 1.7
NMOS_ATEST = (2.45, 2.78)
NMOS_DRAIN = (3.3, 3.63)
NMOS_REP = (5.7, 6.03)
VSS_TAP = (8.3, 8.71)
VSS_SPINE = (22.0, 23.5)

# follower in its own well, its n-tap on ATEST below it
FOLLOWER_WELL = 9.3
FOLLOWER_TAP = (9.48, 9.89)
FOLLOWER_BOTTOM = 10.3
FOLLOWER_DRAIN = (11.0, 11.33)
FOLLOWER_SOURCE = (24.0, 24.6)

# PMOS row in the VDD well, its n-tap below it
PMOS_WELL = 27.1
VDD_TAP = (27.28, 27.69)
PMOS_BOTTOM = 28.1
PMOS_ATEST = (29.1, 29.6)
PMOS_REP = (32.1, 32.43)

# pull-up's input leg above the PMOS row
RESISTOR_Y = 40.0
SWITCH_BOTTOM = 39.6

# replica's hold above the input leg, under the ring's upper side; VDD comes to it on met4
HOLD_X = 7.0
HOLD_BOTTOM = 43.7
HOLD_LINK = (44.3, 44.8)
VDD_RISER = (28.8, 29.6)


def draw(drawing):
    anchors = {}
    nmos_row(drawing, anchors)
    follower(drawing, anchors)
    pmos_row(drawing, anchors)
    pullup_leg(drawing, anchors)
    replica_hold(drawing, anchors)
    columns(drawing, anchors)
    ring(drawing, anchors)
    pins(drawing, anchors)


def place(drawing, name, x, bottom):
    """A device with its diffusion centred on x and its lower edge at bottom; its strips and gate pads on met1."""
    cell = drawing.device(name)
    diff = cell.dbbox_per_layer(drawing.layer("diff"))
    instance = drawing.place(name, x - diff.center().x, bottom - diff.bottom)
    boxes = drawing.shapes(instance, "met1")
    strips = sorted((box for box in boxes if box.height() > 0.3), key=lambda box: box.left)
    pads = sorted((box for box in boxes if box.height() <= 0.3), key=lambda box: box.left)
    return instance, strips, pads




def bar(drawing, pads, y1, y2, left=None, right=None):
    """A met1 bar over a group of gate pads."""
    x1 = min(pad.left for pad in pads) if left is None else left
    x2 = max(pad.right for pad in pads) if right is None else right
    return drawing.rect("met1", x1, y1, x2, y2)


def nmos_row(drawing, anchors):
    """The replica's NMOS pair, the clamp and the follower's drain cut, gates down to the lower edge."""
    _, rep_a, rep_a_pads = place(drawing, "bus_replica_n", LEFT + 0.6, NMOS_BOTTOM)
    first = drawing.top.dbbox_per_layer(drawing.layer("nsdm"))
    _, rep_b, rep_b_pads = place(drawing, "bus_replica_n", LEFT + 1.9, NMOS_BOTTOM)
    _, clamp, clamp_pads = place(drawing, "bus_switch", LEFT + 3.5, NMOS_BOTTOM)
    _, cut_a, cut_a_pads = place(drawing, "bus_cut", LEFT + 5.5, NMOS_BOTTOM)
    _, cut_b, cut_b_pads = place(drawing, "bus_cut", LEFT + 6.8, NMOS_BOTTOM)

    # one implant over the row, which the devices' own would leave in narrow gaps
    drawing.rect("nsdm", first.left, NMOS_BOTTOM - 0.125, cut_b[1].right + 0.155, NMOS_BOTTOM + 6.125)

    # REP on the outer strips of the pair, ATEST on the inner ones and the clamp's left
    for strip in (rep_a[0], rep_b[1]):
        drawing.column("met1", "met2", strip.center().x, *NMOS_REP)
    for strip in (rep_a[1], rep_b[0], clamp[0]):
        drawing.column("met1", "met2", strip.center().x, *NMOS_ATEST)
    drawing.rect("met2", REP_COLUMN[0], NMOS_REP[0], rep_b[1].center().x + 0.165, NMOS_REP[1])
    drawing.rect("met2", ATEST_COLUMN[0], NMOS_ATEST[0], clamp[0].center().x + 0.165, NMOS_ATEST[1])

    # the cut's drains on the outer strips, joined under the follower's drain column
    for strip in (cut_a[0], cut_b[1]):
        drawing.column("met1", "met2", strip.center().x, *NMOS_DRAIN)
    drawing.rect("met2", cut_a[0].center().x - 0.165, NMOS_DRAIN[0], cut_b[1].center().x + 0.165, NMOS_DRAIN[1])
    anchors["drain_x"] = (cut_a[1].center().x + cut_b[0].center().x) / 2

    # sources up to the VSS tap, the cut's two on one plate for the follower's current
    drawing.rect("met1", clamp[1].left, clamp[1].top, clamp[1].right, VSS_TAP[0] + 0.1)
    drawing.rect("met1", cut_a[1].left, cut_a[1].top, cut_b[0].right, VSS_TAP[0] + 0.1)

    # gate bars below the row
    low = NMOS_BOTTOM - 0.75
    high = rep_a_pads[0].top
    anchors["en_rep"] = bar(drawing, rep_a_pads + rep_b_pads, low, high)
    anchors["en_clamp"] = bar(drawing, clamp_pads, low, high, clamp_pads[0].left - 0.1, clamp_pads[0].right + 0.1)
    anchors["en_det_low"] = bar(drawing, cut_a_pads + cut_b_pads, low, high)


def follower(drawing, anchors):
    """The follower, its sources down to its own n-tap on ATEST, its drains on a met2 strap, DET across its pads."""
    x = LEFT + 12.9
    instance, strips, pads = place(drawing, "bus_follower", x, FOLLOWER_BOTTOM)
    diff = instance.dbbox_per_layer(drawing.layer("diff"))
    well = instance.dbbox_per_layer(drawing.layer("nwell"))

    # n-taps below and at both ends, so that no diffusion is 15 um from one
    sides = (diff.left - 0.68, diff.right + 0.27)
    drawing.rect("nwell", sides[0] - 0.18, FOLLOWER_WELL, sides[1] + 0.59, well.top)
    drawing.ntap(sides[0], FOLLOWER_TAP[0], sides[1] + 0.41, FOLLOWER_TAP[1])
    for side in sides:
        drawing.ntap(side, FOLLOWER_TAP[1] + 0.3, side + 0.41, diff.top)
        drawing.rect("met1", side, FOLLOWER_TAP[0], side + 0.41, FOLLOWER_TAP[1] + 0.6)
        drawing.rect("nsdm", side - 0.125, FOLLOWER_TAP[0], side + 0.535, FOLLOWER_TAP[1] + 0.6)

    for index, strip in enumerate(strips):
        if index % 2 == 0:
            drawing.rect("met1", strip.left, FOLLOWER_TAP[1] - 0.1, strip.right, strip.bottom)
        else:
            drawing.column("met1", "met2", strip.center().x, *FOLLOWER_DRAIN)
    for strip in strips[0::2]:
        drawing.column("met1", "met2", strip.center().x, *FOLLOWER_SOURCE)
    sources = strips[0::2]
    drawing.rect("met2", sources[0].center().x - 0.165, FOLLOWER_SOURCE[0], sources[-1].center().x + 0.165,
                 FOLLOWER_SOURCE[1])
    drains = strips[1::2]
    drawing.rect("met2", drains[0].center().x - 0.165, FOLLOWER_DRAIN[0], drains[-1].center().x + 0.165,
                 FOLLOWER_DRAIN[1])

    # drain column down to the cut
    column = anchors["drain_x"]
    drawing.rect("met2", column - 0.2, NMOS_DRAIN[0], column + 0.2, FOLLOWER_DRAIN[1])

    # ATEST from the n-tap to the left column
    drawing.rect("met1", ATEST_COLUMN[0], FOLLOWER_TAP[0], diff.left, FOLLOWER_TAP[1])
    drawing.rect("met1", ATEST_COLUMN[0], FOLLOWER_TAP[0] - 0.045, sides[0] + 0.41, FOLLOWER_TAP[1] + 0.6)

    # DET over the gate pads, out to the left edge
    anchors["det"] = bar(drawing, pads, pads[0].bottom, pads[0].top + 0.12)


def pmos_row(drawing, anchors):
    """The replica's PMOS, the pull-up, its diode and its off switch, sources down to the VDD tap."""
    rep_instance, rep, rep_pads = place(drawing, "bus_replica_p", LEFT + 1.6, PMOS_BOTTOM)
    pull, pull_strips, pull_pads = place(drawing, "bus_pullup", LEFT + 8.0, PMOS_BOTTOM)
    diode_instance, diode, diode_pads = place(drawing, "bus_pullup_diode", LEFT + 13.2, PMOS_BOTTOM)
    off_instance, off, off_pads = place(drawing, "bus_pullup_off", LEFT + 15.6, PMOS_BOTTOM)

    instances = (rep_instance, pull, diode_instance, off_instance)
    wells = [instance.dbbox_per_layer(drawing.layer("nwell")) for instance in instances]
    left = min(box.left for box in wells)
    right = max(box.right for box in wells)
    top = max(box.top for box in wells)
    drawing.rect("nwell", left, PMOS_WELL, right, top)
    drawing.ntap(left + 0.3, VDD_TAP[0], right - 0.3, VDD_TAP[1])
    drawing.rect("met1", left + 0.3, VDD_TAP[0] - 0.4, right - 0.3, VDD_TAP[1])
    anchors["vdd_tap_right"] = right - 0.3

    # replica: REP outer, ATEST inner
    for index, strip in enumerate(rep):
        drawing.column("met1", "met2", strip.center().x, *(PMOS_REP if index % 2 == 0 else PMOS_ATEST))
    drawing.rect("met2", REP_COLUMN[0], PMOS_REP[0], rep[-1].center().x + 0.165, PMOS_REP[1])

    # pull-up: VDD outer, ATEST inner
    for index, strip in enumerate(pull_strips):
        if index % 2 == 0:
            drawing.rect("met1", strip.left, VDD_TAP[1] - 0.1, strip.right, strip.bottom)
        else:
            drawing.column("met1", "met2", strip.center().x, *PMOS_ATEST)
    drawing.rect("met2", ATEST_COLUMN[0], PMOS_ATEST[0], pull_strips[-2].center().x + 0.165, PMOS_ATEST[1])

    # the pull-up's current straight down to the follower's sources
    for index in (3, 7, 11):
        x = pull_strips[index].center().x
        drawing.rect("met2", x - 0.25, FOLLOWER_SOURCE[0], x + 0.25, PMOS_ATEST[1])

    # diode and off switch: sources to VDD, drains up to the pull-up's gate bar on met2
    gate_low, gate_high = pull_pads[0].bottom, pull_pads[0].top + 0.12
    for strips in (diode, off):
        drawing.rect("met1", strips[0].left, VDD_TAP[1] - 0.1, strips[0].right, strips[0].bottom)
    drain = diode[1].center().x
    drawing.column("met1", "met2", drain, diode[1].top - 0.5, diode[1].top)
    drawing.rect("met2", drain - 0.165, diode[1].top - 0.5, drain + 0.165, gate_high)
    drawing.column("met1", "met2", drain, gate_low, gate_high)
    drain = off[1].center().x
    drawing.column("met1", "met2", drain, off[1].bottom + 0.05, off[1].top - 0.05)
    drawing.rect("met2", drain - 0.165, off[1].bottom + 0.05, drain + 0.165, gate_high)
    drawing.column("met1", "met2", drain, gate_low, gate_high)
    gate = bar(drawing, pull_pads + diode_pads, gate_low, gate_high, right=drain + 0.165)
    anchors["pull_gate"] = gate

    # replica's gate bar, and the off switch's gate pad out to the left for EN_DET
    anchors["en_rep_b"] = bar(drawing, rep_pads, rep_pads[0].bottom, rep_pads[0].top + 0.12)
    pad = off_pads[0]
    anchors["en_det_high"] = drawing.rect("met1", pad.left - 0.9, pad.bottom, pad.right, pad.top + 0.35)


def pullup_leg(drawing, anchors):
    """RPULL along the top, from the pull-up's gate bar to the input switch at its right end."""
    resistor = drawing.place("bus_resistor", 0, 0, rotation=90)
    ends = sorted(drawing.shapes(resistor, "met1"), key=lambda box: box.left)
    gate = anchors["pull_gate"]
    resistor.transform(db.DCplxTrans(1.0, 0, False, gate.left + 1.0 - ends[0].left, RESISTOR_Y))
    low_end, high_end = sorted(drawing.shapes(resistor, "met1"), key=lambda box: box.left)

    # gate end down to the bar
    drawing.rect("met1", low_end.left, gate.bottom, low_end.left + 0.4, low_end.top)

    # input switch right of the resistor, drain to the resistor's end, source up to the ring
    x = high_end.right + 1.0
    _, switch, switch_pads = place(drawing, "bus_switch", x, SWITCH_BOTTOM)
    drawing.rect("met1", high_end.left, high_end.bottom, switch[0].right, high_end.top)
    drawing.rect("met1", switch[0].left, high_end.bottom, switch[0].right, switch[0].top)
    anchors["switch_source"] = switch[1]
    anchors["switch_pad"] = switch_pads[0]


def replica_hold(drawing, anchors):
    """The NMOS that holds REP up from VDD while the bus is off: source to the REP column, drain to VDD's riser."""
    _, strips, pads = place(drawing, "bus_switch", HOLD_X, HOLD_BOTTOM)
    source, drain = strips
    pad = pads[0]

    # gate pad across to the EN_REP_B column
    x = anchors["en_rep_b"].center().x
    drawing.rect("met1", x - 0.25, pad.top - 0.36, pad.right, pad.top)
    drawing.column("met1", "met2", x, pad.top - 0.36, pad.top)

    # source to the REP column, which reaches up from the PMOS row
    drawing.rect("met1", REP_COLUMN[0], HOLD_LINK[0], source.right, HOLD_LINK[1])
    drawing.stack("met1", "met3", REP_COLUMN[0], HOLD_LINK[0], REP_COLUMN[1], HOLD_LINK[1])

    # drain to a met4 riser from VDD's strap at the right edge
    left = drain.left
    drawing.rect("met1", left, HOLD_LINK[0] - 0.3, left + 1.6, HOLD_LINK[1])
    drawing.stack("met1", "met4", left + 0.8, HOLD_LINK[0] - 0.3, left + 1.6, HOLD_LINK[1])
    drawing.rect("met4", left + 0.8, HOLD_LINK[0] - 0.3, VDD_RISER[1], HOLD_LINK[1])
    drawing.rect("met4", VDD_RISER[0], VDD_TAP[0] - 0.4, VDD_RISER[1], HOLD_LINK[1])
    drawing.stack("met2", "met4", VDD_RISER[0], VDD_TAP[0] - 0.4, VDD_RISER[1], VDD_TAP[0] + 0.6)


def columns(drawing, anchors):
    """The met3 columns: REP and ATEST at the left edge, EN_DET from the NMOS row to the off switch and the input switch."""
    for column, tracks in ((REP_COLUMN, (NMOS_REP, PMOS_REP, HOLD_LINK)), (ATEST_COLUMN, (NMOS_ATEST, FOLLOWER_TAP, PMOS_ATEST))):
        low = min(track[0] for track in tracks) - 0.1
        high = max(track[1] for track in tracks) + 0.1
        drawing.rect("met3", column[0], low, column[1], high)
        for track in tracks:
            if track is HOLD_LINK:
                continue
            lower = "met1" if track is FOLLOWER_TAP else "met2"
            middle = (track[0] + track[1]) / 2
            drawing.stack(lower, "met3", column[0], middle - 0.25, column[1], middle + 0.25)

    # EN_DET: the cut's bar along to a column right of the row, up past the off switch to the input switch
    low_bar, high_pad, switch_pad = anchors["en_det_low"], anchors["en_det_high"], anchors["switch_pad"]
    x = high_pad.left + 0.25
    drawing.rect("met1", low_bar.left, low_bar.bottom, x + 0.25, low_bar.top)
    drawing.stack("met1", "met3", x - 0.25, low_bar.bottom, x + 0.25, low_bar.top)
    drawing.stack("met1", "met3", x - 0.25, high_pad.bottom, x + 0.25, high_pad.top)
    pad_y = (switch_pad.bottom - 0.25, switch_pad.top)
    drawing.rect("met1", x - 0.25, pad_y[0], switch_pad.right, pad_y[1])
    drawing.stack("met1", "met3", x - 0.25, pad_y[0], x + 0.25, pad_y[1])
    drawing.rect("met3", x - 0.25, low_bar.bottom, x + 0.25, pad_y[1])


def ring(drawing, anchors):
    """The p-tap ring round the cell, the VSS tap above the NMOS row, and the input switch's source up to it."""
    top = HOLD_BOTTOM + 2.0 + 0.6 + RING + INSET
    drawing.ptap_ring(INSET, INSET, WIDTH - INSET, top - INSET)
    drawing.ptap(INSET + RING, VSS_TAP[0], WIDTH - INSET - RING, VSS_TAP[1])
    drawing.rect("met1", VSS_SPINE[0], INSET, VSS_SPINE[1], VSS_TAP[1])
    source = anchors["switch_source"]
    drawing.rect("met1", source.left, source.top, source.right, top - INSET - RING + 0.1)
    anchors["top"] = top


def pins(drawing, anchors):
    """Every port on a met2 pin at the cell's edge."""
    top = anchors["top"]

    # left edge: REP on its track, ATEST off the follower's tap, DET off its bar
    drawing.pin("met2", "REP", 0, NMOS_REP[0], REP_COLUMN[0], NMOS_REP[1])
    drawing.pin("met2", "ATEST", 0, FOLLOWER_TAP[0], ATEST_COLUMN[0], FOLLOWER_TAP[1])
    det = anchors["det"]
    drawing.column("met1", "met2", det.left + 0.2, det.bottom, det.top)
    drawing.rect("met2", 0, det.bottom, det.left + 0.365, det.top)
    drawing.pin("met2", "DET", 0, det.bottom, 1.0, det.top)

    # lower edge: the NMOS row's gates and VSS on the ring
    for name, key in (("EN_REP", "en_rep"), ("EN_CLAMP", "en_clamp"), ("EN_DET", "en_det_low")):
        gate = anchors[key]
        x = gate.center().x
        drawing.column("met1", "met2", x, gate.bottom, gate.top)
        drawing.rect("met2", x - 0.165, 0, x + 0.165, gate.top)
        drawing.pin("met2", name, x - 0.165, 0, x + 0.165, 0.6)
    drawing.cuts("met1", "met2", VSS_SPINE[0], INSET, VSS_SPINE[1], 1.5)
    drawing.pin("met2", "VSS", VSS_SPINE[0], 0, VSS_SPINE[1], 1.5)

    # upper edge: EN_REP_B off the replica's bar
    gate = anchors["en_rep_b"]
    x = gate.center().x
    drawing.column("met1", "met2", x, gate.bottom, gate.top)
    drawing.rect("met2", x - 0.165, gate.bottom, x + 0.165, top)
    drawing.pin("met2", "EN_REP_B", x - 0.165, top - 0.6, x + 0.165, top)

    # right edge: VDD off its tap
    x = anchors["vdd_tap_right"]
    drawing.cuts("met1", "met2", x - 3.0, VDD_TAP[0] - 0.4, x, VDD_TAP[1])
    drawing.rect("met2", x - 3.0, VDD_TAP[0] - 0.4, WIDTH, VDD_TAP[0] + 0.6)
    drawing.pin("met2", "VDD", WIDTH - 1.0, VDD_TAP[0] - 0.4, WIDTH, VDD_TAP[0] + 0.6)
