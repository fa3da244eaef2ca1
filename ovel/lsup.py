import klayout.db as db

from ovel import frame, kit
from ovel.devices import DeviceError, draw_strip, implant_box, poly_contact, thick_box, via1, well_box, well_tie
from ovel.frame import HEIGHT, ROW, RAIL, RAIL_TAP
from ovel.sizing import expect

NAME = "ovel_lsup_1"
DEVICES = ("input_n", "input_p", "pull_n", "latch_p", "out_n", "out_p")
FINGERS = {"input_n": 1, "input_p": 1, "pull_n": 2, "latch_p": 1, "out_n": 1, "out_p": 2}

# FLOORPLAN (nm)
THIN_X = 200                  # input inverter's Activ, 0.2 um from the side for a mirrored neighbour
THIN_N_Y = 500                # clear of the substrate tie's pSD by pSD.j
STRIP_Y = 770                 # ThickGateOx half of TGO.e above the bottom side, and so clear of the substrate tie
STRIP_LEAD = 1120             # the strip starts this far left of the PMOS rows, so each drain meets its gate uncrossed
PIN_A = (1500, 1800)          # between the inverter's transistors, holding the Metal1 track at y = 1.68 um
AB_RISER = (1350, 1550)       # AB from the NMOS drain up to the route above the strip
TRACK_N2 = (4670, 4930)       # first Metal1 track between the PMOS rows
PIN_X = (1150, 1450)          # holding the Metal1 track at y = 1.26 um


def fingers(sizing, name):
    size = sizing["devices"][name]
    if size["fingers"] != FINGERS[name]:
        raise DeviceError(f"{sizing['path']}: field 'devices.{name}.fingers' must be {FINGERS[name]}; "
                          f"{NAME} is drawn with that many")
    return [size["w"] // size["fingers"]] * size["fingers"], size["l"]


def box(x1, y1, x2, y2):
    return db.Box(x1, y1, x2, y2)


def build(sizing):
    """The layout of ovel_lsup_1 for a sizing, as (layout, cell)."""
    expect(sizing, DEVICES)
    rule = kit.rule
    metal_space, wide_space = rule("M1_b"), rule("M1_e")
    contact, to_activ = rule("Cnt_a"), rule("Cnt_e")
    poly_space, poly_to_activ, endcap = rule("Gat_b"), rule("Gat_d"), rule("Gat_c")
    enclosure = rule("Cnt_c")

    input_n, thin_length = fingers(sizing, "input_n")
    input_p, thin_length_p = fingers(sizing, "input_p")
    pull_n, pull_length = fingers(sizing, "pull_n")
    latch_p, latch_length = fingers(sizing, "latch_p")
    out_n, out_n_length = fingers(sizing, "out_n")
    out_p, out_p_length = fingers(sizing, "out_p")
    if thin_length != thin_length_p:
        raise DeviceError(f"{sizing['path']}: the input inverter is drawn with one gate, so input_n.l must equal input_p.l")
    if pull_length != out_n_length or latch_length != out_p_length:
        raise DeviceError(f"{sizing['path']}: pull_n and out_n, latch_p and out_p share a strip and need one length each")

    layout, cell, drawing = frame.new_cell(NAME)
    metal_top = ROW - RAIL // 2 - wide_space          # highest Metal1 of the lower half
    metal_bottom = ROW + RAIL // 2 + wide_space       # lowest Metal1 of the upper half
    deep_bar = (RAIL_TAP + poly_to_activ, RAIL_TAP + poly_to_activ + endcap)

    # INPUT INVERTER
    thin_n = draw_strip(drawing, "sg13_lv_nmos", thin_length, input_n, THIN_X, THIN_N_Y)
    p_top = ROW - RAIL_TAP - rule("pSD_d1") - rule("pSD_i")
    thin_p = draw_strip(drawing, "sg13_lv_pmos", thin_length, input_p, THIN_X, p_top - input_p[0])
    if thin_p.y < frame.BAND[0] + rule("NW_c"):
        raise DeviceError(f"{sizing['path']}: input_p.w does not fit between the VDD band edge and the VDD rail")
    gate = thin_n.gates[0]
    drawing.box("GatPoly.drawing", gate[0], deep_bar[0], gate[1], thin_p.y + input_p[0] + endcap)
    implant = implant_box(thin_p)
    drawing.box("pSD.drawing", -frame.IMPLANT_REACH, frame.BAND[0] + 10, implant.right, implant.top)
    left_piece = frame.vdd_piece(drawing, 0, "left", well_box(thin_p).right)

    # A PIN
    pin_a = box(THIN_X, PIN_A[0], AB_RISER[0] - metal_space, PIN_A[1])
    if pin_a.bottom < thin_n.metal[1].top + metal_space or pin_a.top > thin_p.metal[0].bottom - metal_space:
        raise DeviceError(f"{sizing['path']}: no room for pin A between the inverter's transistors; "
                          "input_n.w or input_p.w is too wide for this floorplan")
    poly_contact(drawing, (gate[0] + gate[1]) // 2, (pin_a.bottom + pin_a.top) // 2)
    for layer in ("Metal1.drawing", "Metal1.pin"):
        drawing.region(layer, db.Region(pin_a))
    drawing.label("Metal1.text", "A", (pin_a.left + pin_a.right) // 2, (pin_a.bottom + pin_a.top) // 2)

    # INVERTER SUPPLIES
    source_n, drain_n = thin_n.metal
    source_p, drain_p = thin_p.metal
    drawing.box("Metal1.drawing", source_n.left, 0, source_n.right, source_n.top)
    drawing.box("Metal1.drawing", source_p.left, source_p.bottom, source_p.right, ROW)

    # UPPER ROWS: latch PMOS below, output PMOS above, sharing three columns
    well_top = HEIGHT - RAIL_TAP - rule("NW_f")
    row2_top = well_top - rule("NW_c1")
    row1_bottom = metal_bottom + rule("M1_c1") - enclosure
    track_n1 = (TRACK_N2[1] + metal_space, TRACK_N2[1] + metal_space + TRACK_N2[1] - TRACK_N2[0])
    row2_bottom = row2_top - out_p[0]
    least_bottom = track_n1[1] + metal_space - enclosure + rule("M1_c1")
    if row2_bottom < least_bottom:
        raise DeviceError(f"{sizing['path']}: out_p.w per finger exceeds the {row2_top - least_bottom} nm "
                          "that the upper half leaves")
    tap_width = contact + 2 * enclosure
    well_gap = left_piece.right + rule("NW_b1")
    least_x = well_gap + rule("NW_c1") + tap_width + rule("Act_b")
    column_centre = enclosure + contact + rule("Cnt_f") + latch_length + rule("Cnt_f") + contact // 2
    pmos_x = least_x
    while (pmos_x + column_centre) % frame.TRACK_X:
        pmos_x += 5
    row1 = draw_strip(drawing, "sg13_hv_pmos", latch_length, latch_p * 2, pmos_x, row1_bottom)
    row2 = draw_strip(drawing, "sg13_hv_pmos", out_p_length, out_p, pmos_x, row2_bottom)
    vddh_tap = box(pmos_x - rule("Act_b") - tap_width, row1_bottom, pmos_x - rule("Act_b"), row2_top)
    well_tie(drawing, vddh_tap.left, vddh_tap.bottom, vddh_tap.right, vddh_tap.top)
    tap_centre = (vddh_tap.left + vddh_tap.right) // 2
    pmos_implant = implant_box(row1) + implant_box(row2)
    drawing.region("pSD.drawing", db.Region(pmos_implant))
    well = box(vddh_tap.left - rule("NW_c1"), row1_bottom - rule("NW_c1"), row1.box.right + rule("NW_c1"), well_top)
    drawing.region("NWell.drawing", db.Region(well))

    # LOWER STRIP: pull-downs on AB and A, then the output pull-down
    strip_x = pmos_x - STRIP_LEAD
    if out_n[0] > pull_n[0]:
        raise DeviceError(f"{sizing['path']}: out_n.w may not exceed a pull_n finger, whose top sets the AB and N1 bars")
    lower = draw_strip(drawing, "sg13_hv_nmos", pull_length, pull_n * 2 + out_n, strip_x, STRIP_Y)
    if well_box(thin_p).right + rule("NW_d1") > strip_x:
        raise DeviceError(f"{sizing['path']}: the lower strip is too close to the VDD NWell")
    strip_top = lower.y + max(pull_n)
    gates = lower.gates

    # STRIP SOURCES
    for column in (0, 2, 4):
        metal = lower.metal[column]
        drawing.box("Metal1.drawing", metal.left, 0, metal.right, metal.top)

    # A: deep poly bar under the strip from the inverter gate to the pull-down gates
    drawing.box("GatPoly.drawing", gate[0], deep_bar[0], gates[3][1], deep_bar[1])
    for number in (2, 3):
        drawing.box("GatPoly.drawing", gates[number][0], deep_bar[0], gates[number][1], lower.y - endcap)

    # AB: inverter drains to the pull-down gates
    # A strip whose contacts reach higher pushes the route up, to keep Metal1 space over the source column.
    ab_low = max(strip_top + 110, lower.metal[0].top + metal_space)
    ab_route = (ab_low, ab_low + 220)
    drawing.box("Metal1.drawing", drain_n.left, drain_n.bottom, AB_RISER[1], drain_n.bottom + 230)
    drawing.box("Metal1.drawing", AB_RISER[0], drain_n.bottom, AB_RISER[1], ab_route[1])
    drawing.box("Metal1.drawing", drain_p.left, ab_route[0], gates[0][0] + 430, ab_route[1])
    if ab_route[0] < pin_a.top + metal_space:
        raise DeviceError(f"{sizing['path']}: pull_n.w per finger is too short for AB to pass above pin A")
    drawing.box("Metal1.drawing", drain_p.left, min(drain_p.bottom, ab_route[0]), drain_p.right,
                max(drain_p.top, ab_route[1]))
    ab_bar = (strip_top + poly_to_activ, strip_top + poly_to_activ + endcap)
    drawing.box("GatPoly.drawing", gates[0][0], ab_bar[0], gates[1][1], ab_bar[1])
    ab_contact_y = strip_top + to_activ + contact // 2
    drawing.box("GatPoly.drawing", gates[0][0], lower.y, gates[0][1], ab_contact_y + contact // 2 + rule("Cnt_d"))
    poly_contact(drawing, (gates[0][0] + gates[0][1]) // 2, ab_contact_y)

    # N2: pull-down drain up to the latch PMOS gate that comes down from row 1
    upper_gate0, upper_gate1 = row1.gates
    n2_low = ab_bar[1] + poly_space
    n2_contact_y = n2_low + rule("Cnt_d") + contact // 2
    drawing.box("GatPoly.drawing", upper_gate0[0], n2_low, upper_gate0[1], TRACK_N2[1] + 20)
    n2_pad = poly_contact(drawing, (upper_gate0[0] + upper_gate0[1]) // 2, n2_contact_y)
    n2_metal = lower.metal[1]
    drawing.box("Metal1.drawing", n2_metal.left, n2_metal.bottom, n2_metal.right, n2_contact_y + 100)
    drawing.box("Metal1.drawing", n2_metal.left, n2_contact_y - 100, n2_pad.right, n2_contact_y + 100)

    # N1: pull-down drain to the gate that runs through both rows, and on to the output pull-down
    n1_bar = (strip_top + endcap + poly_space, strip_top + endcap + poly_space + 200)
    drawing.box("GatPoly.drawing", upper_gate1[0], n1_bar[0], upper_gate1[1], row2.y + out_p[0] + endcap)
    drawing.box("GatPoly.drawing", upper_gate1[0], n1_bar[0], gates[4][1], n1_bar[1])
    drawing.box("GatPoly.drawing", gates[4][0], lower.y, gates[4][1], n1_bar[1])
    n1_contact_y = n1_bar[0] + rule("Cnt_d") + contact // 2
    n1_pad = poly_contact(drawing, (upper_gate1[0] + upper_gate1[1]) // 2, n1_contact_y)
    n1_metal = lower.metal[3]
    drawing.box("Metal1.drawing", n1_metal.left, n1_metal.bottom, n1_metal.right, n1_contact_y + 100)
    drawing.box("Metal1.drawing", n1_pad.left, n1_contact_y - 100, n1_metal.right, n1_contact_y + 100)
    if max(n1_contact_y, n2_contact_y) + 100 > metal_top:
        raise DeviceError(f"{sizing['path']}: pull_n.w per finger leaves no room above the lower strip")

    # LATCH TRACKS between the rows
    n2_track_y = (TRACK_N2[0] + TRACK_N2[1]) // 2
    n2_track_pad = poly_contact(drawing, (upper_gate0[0] + upper_gate0[1]) // 2, n2_track_y)
    drawing.box("Metal1.drawing", n2_track_pad.left, TRACK_N2[0], row1.metal[2].right, TRACK_N2[1])
    drawing.box("Metal1.drawing", row1.metal[2].left, row1.metal[2].bottom, row1.metal[2].right, TRACK_N2[1])
    n1_track_y = (track_n1[0] + track_n1[1]) // 2
    n1_track_pad = poly_contact(drawing, (upper_gate1[0] + upper_gate1[1]) // 2, n1_track_y)
    drawing.box("Metal1.drawing", row1.metal[0].left, track_n1[0], n1_track_pad.right, track_n1[1])
    drawing.box("Metal1.drawing", row1.metal[0].left, row1.metal[0].bottom, row1.metal[0].right, track_n1[1])

    # output PMOS gate 0 joins gate 1 above row 2
    top_gate = row2.gates[0]
    drawing.box("GatPoly.drawing", top_gate[0], row2.y - endcap, top_gate[1], row2.y + out_p[0] + endcap + 180)
    drawing.box("GatPoly.drawing", top_gate[0], row2.y + out_p[0] + endcap, upper_gate1[1],
                row2.y + out_p[0] + endcap + 180)

    # VDDH: bar over the shared column, tie and both rows' sources
    bar_track = (pmos_x + column_centre) // frame.TRACK_X
    bar = frame.vddh_bar(drawing, bar_track, "upper")
    bar_x = bar_track * frame.TRACK_X
    source = row1.metal[1]
    if source.top + 5 + metal_space > TRACK_N2[0]:
        raise DeviceError(f"{sizing['path']}: latch_p.w per finger leaves no Metal1 space between the VDDH strap "
                          "and the N2 track")
    drawing.box("Metal1.drawing", bar_x - 180, source.bottom, bar_x + 180, source.top + 5)
    via1(drawing, bar_x, bar.bottom + 100, m2_along="x")
    via_y = (row2.y + row2.y + out_p[0]) // 2
    via1(drawing, bar_x, via_y, m2_along="x")
    # Short output fingers leave the via's pad alone under M1.d, so it grows across the bar.
    pad_height = rule("V1_a") + 2 * rule("V1_c")
    pad = kit.up(-(-kit.area_rule("M1_d") // (2 * pad_height)))
    drawing.box("Metal1.drawing", bar_x - pad, via_y - pad_height // 2, bar_x + pad, via_y + pad_height // 2)
    via1(drawing, tap_centre, via_y, m2_along="x")
    drawing.box("Metal2.drawing", tap_centre - 145, via_y - 100, bar_x + 145, via_y + 100)

    # X: output PMOS drains over the top, down the right side, poly jumper to the output pull-down
    x_strip = (row2.metal[0].top + metal_space, row2.metal[0].top + metal_space + 260)
    x_right = (row1.box.right + metal_space + 110, row1.box.right + metal_space + 310)
    for column in (0, 2):
        metal = row2.metal[column]
        drawing.box("Metal1.drawing", metal.left, metal.bottom, metal.right, x_strip[1])
    drawing.box("Metal1.drawing", row2.metal[0].left, x_strip[0], x_right[1], x_strip[1])
    drawing.box("Metal1.drawing", x_right[0], metal_bottom, x_right[1], x_strip[1])
    jumper_x = gates[4][1] + poly_space + 150
    drawing.box("Metal1.drawing", x_right[0], metal_bottom, jumper_x + 130, metal_bottom + 260)
    low_y = lower.y + out_n[0] + to_activ + contact // 2
    drawing.box("GatPoly.drawing", jumper_x - 100, low_y, jumper_x + 100, metal_bottom + 130)
    poly_contact(drawing, jumper_x, low_y)
    poly_contact(drawing, jumper_x, metal_bottom + 130)
    x_metal = lower.metal[5]
    drawing.box("Metal1.drawing", x_metal.left, x_metal.bottom, x_metal.right, low_y + 80)
    drawing.box("Metal1.drawing", x_metal.left, low_y - 80, jumper_x + 130, low_y + 80)

    # X PIN
    pin_x = box(x_metal.left - 120, PIN_X[0], frame.pin_reach(x_metal.left - 120), PIN_X[1])
    for layer in ("Metal1.drawing", "Metal1.pin"):
        drawing.region(layer, db.Region(pin_x))
    gap = low_y - 80 - pin_x.top
    if 0 < gap < metal_space:
        drawing.box("Metal1.drawing", x_metal.left, pin_x.top, jumper_x + 130, low_y - 80)
    drawing.label("Metal1.text", "X", (pin_x.left + pin_x.right) // 2, (pin_x.bottom + pin_x.top) // 2)

    # THICK OXIDE over every hv device, and the frame around all
    oxide = thick_box(lower) + thick_box(row1) + thick_box(row2) + vddh_tap.enlarged(rule("TGO_a"), rule("TGO_a"))
    drawing.region("ThickGateOx.drawing", db.Region(oxide))
    width = frame.cell_width(max(lower.box.right + rule("NW_d1") + frame.piece_width(),
                                 well.right + frame.side_clearance(), pin_x.right + 300))
    frame.check_oxide(db.Region(oxide), width, NAME)
    right_piece = frame.vdd_piece(drawing, width, "right", 0)
    frame.check_vddh_well(well, width, [left_piece, right_piece], NAME)
    frame.draw_frame(drawing, width, NAME)
    return layout, cell
