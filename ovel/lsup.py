import math

import klayout.db as db

from ovel import frame, kit
from ovel.devices import (DeviceError, check_size, contacted_width, draw_strip, implant_box, poly_contact, thick_box,
                          tie_row, via1, via_stack, well_box, well_tie)
from ovel.frame import HEIGHT, ROW
from ovel.sizing import expect

NAME = "ovel_lsup_1"
DEVICES = ("input_n", "input_p", "pull_n", "pre_p", "cas_n", "floor_p", "kick", "rest_p", "latch_p", "out_p",
           "out_cas_p", "out_cas_n", "out_n", "out_pre_p", "out_rest_p")

# FLOORPLAN (nm)
# Lower half, VSS rail to VDD rail: the input inverter and the precharge PMOS at the left side with the XN precharge
# over them, then the output's NMOS cascode, the XP rest switch in an NWell island of its own, the thin pull-downs with
# the output's thin NMOS, and the two NMOS cascodes. The island sits low enough to keep NW.b1 under the VDDH well, so
# that it takes the lower half's spare width rather than a place in the upper half's row of wells.
THIN_X = 200                  # inverter Activ, 0.2 um from the side for a mirrored neighbour
THIN_N_Y = 500                # thin NMOS, clear of the substrate tie's pSD by pSD.j
BAND_P_Y = 2060               # thin PMOS in the VDD band, NW.c above its edge
OUT_PRE_Y = 2800              # XN precharge over the second precharge, on its AB gate, Gat.d from the end of the A gate
THICK_Y = 770                 # ThickGateOx half of TGO.e above the bottom side
DEEP_BAR = (220, 400)         # A on poly under the thin NMOS, Gat.d above the substrate tie
A_BAR = (1820, 1990)          # A on poly under the thin PMOS
AB_BAR = (1700, 1860)         # AB on Metal1 from the inverter to the precharge gate
PIN_A = (1160, 1480)          # holds the Metal1 track at y = 1.26 um, M1.e below the AB bar
JUMPER = (240, 540)           # X on poly under the VDD rail, this far right of the left VDD piece
X_LOW = (3100, 3300)          # X on Metal1 over the output cascode, on to the XP rest switch's gate
XN_BAR = (2735, 2895)         # XN on Metal1 from the precharge to the output cascode, M1.b over the M2 Via1 pad
OUT_REST_Y = 1010             # XP rest switch and its tie, NW.c1 over an island edge NW.f above the rail's tie
XP_LOW = 900                  # XP from the rest switch up to Metal4, under the XN track
XP_RISE = 3100                # XP from Metal4 to Metal3, above the row's VDDH Metal3 stripe, then across the VDD rail
XP_HIGH = 4860                # XP on Metal3 over to the first XP column, Mn.e under the VDDH Metal3 stripe of the row
STACK_LOW = 900               # via stacks to the kick plates, below the VDDH Metal3 stripe of the row
TRACK_D = 900                 # Metal2 tracks of the lower half
TRACK_XN = 1400
TRACK_AB = 1990
TRACK_M1 = 2900               # M2 under M1, so that the precharge's M2 column keeps clear of the XN precharge above it
TRACK_M2 = 2400
STRIP_GAP = 600               # thin to thick Activ, TGO.a and TGO.b
# Upper half, VDD rail to VSS rail: the X pin, the first rest switch in an NWell island of its own, the VDDH well with
# the output PMOS, the first floor and latch, the VDDH tie under its bar, the second latch and floor, then the second
# rest switch in its island. Each island keeps NW.b1 from the VDD pieces, the VDDH well and the other island.
UPPER_Y = 4410                # thick PMOS, NW.d1 from the VDDH well to the NMOS cascodes below
REST_Y = 4715                 # rest switch Activ, its ThickGateOx more than TGO.e above a cascode's at the height that
                              # NW.d1 allows, so that the two never merge
REST_GATE = 4490              # D gate contacts, Cnt.e under the rest switch, and their via stacks to Metal4: the Metal3
                              # pad below the VDDH Metal3 stripe of the row
PIN_X = (4450, 4750)          # holds the Metal1 track at y = 4.62 um
X_UP = 4600                   # jumper contact, and X on Metal1 up from the pin to the bar over the first rest switch
TRACK_VDDH = 4540             # Metal2 tracks of the upper half
TRACK_XP = 4950
TRACK_P = 6020
LATCH_CONTACT = (5130, 5510)  # first and second latch gate contacts, their Metal1 crossing under the bar
TIE_Y = (5800, 6410)
STACK_UP = 6690               # via stacks to the kick plates, above the VDDH Metal3 stripe of the row
X_TOP = 6590                  # X on Metal1 over the output PMOS cascode and the first rest switch, to the pin
# Kick capacitors, over the cell on Metal5 and TopMetal1. TopMetal1 keeps TM1.b from a 2.2 um power stripe over the
# VDDH bar and from the stripes 25.2 um to either side of it, as the routed block places them, with half a site more
# because a placement on the site grid leaves the bar up to that far from the stripe's centre.
STRIPE_HALF = 1100
STRIPE_PITCH = 25200
PLATE_EDGE = 430              # Metal5 plates from the top and bottom sides, so that a neighbour's plate stays clear


def fingers(sizing, name):
    size = sizing["devices"][name]
    return [size["w"] // size["fingers"]] * size["fingers"], size["l"]


def box(x1, y1, x2, y2):
    return db.Box(x1, y1, x2, y2)


def spacing(one, two):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    return math.hypot(max(0, one.left - two.right, two.left - one.right),
                      max(0, one.bottom - two.top, two.bottom - one.top))


class Floorplan:
    """The drawing and the nets of the columns drawn so far."""

    def __init__(self, sizing):
        self.sizing = sizing
        self.layout, self.cell, self.drawing = frame.new_cell(NAME)
        self.columns = []       # (net, Metal1 box, strip)
        self.gates = []         # (net, (left, right), strip, index)
        self.oxide = db.Region()
        self.implant = db.Region()
        self.p_vias = {}        # Via1 of a P net off its columns, by net

    def refuse(self, text):
        raise DeviceError(f"{self.sizing['path']}: {text}")

    def box(self, layer, x1, y1, x2, y2):
        return self.drawing.box(layer, x1, y1, x2, y2)

    def chain(self, model, parts, x, y):
        """Devices in a row sharing diffusion where their nets meet; parts are (name, source, gate, drain)."""
        strips, nets, gates, widths, length = [], [], [], [], None
        for name, source, gate, drain in parts:
            finger_widths, finger_length = fingers(self.sizing, name)
            try:
                check_size(model, finger_widths[0], finger_length)
            except DeviceError as error:
                self.refuse(f"{name}: {error}")
            if length not in (None, finger_length):
                self.refuse(f"{name}.l must equal the other lengths of its row, {length / 1000:g} um")
            length = finger_length
            if nets and nets[-1] in (source, drain):
                first = nets[-1]
            else:
                if nets:
                    strips.append((nets, gates, widths))
                nets, gates, widths = [source], [], []
                first = source
            other = drain if first == source else source
            for number in range(len(finger_widths)):
                gates.append(gate)
                nets.append(other if number % 2 == 0 else first)
            widths += finger_widths
        strips.append((nets, gates, widths))
        drawn = []
        for nets, gates, widths in strips:
            strip = draw_strip(self.drawing, model, length, widths, x, y)
            for net, metal in zip(nets, strip.metal):
                self.columns.append((net, metal, strip))
            for index, (net, span) in enumerate(zip(gates, strip.gates)):
                self.gates.append((net, span, strip, index))
            if strip.thick:
                self.oxide.insert(thick_box(strip))
            drawn.append(strip)
            x = strip.box.right + kit.rule("Act_b")
        return drawn

    def metal(self, net, strip=None):
        return [metal for name, metal, owner in self.columns if name == net and (strip is None or owner is strip)]

    def gate_spans(self, net, strip=None):
        return [span for name, span, owner, _ in self.gates if name == net and (strip is None or owner is strip)]

    def reach(self, metal, y):
        """Extend a column's Metal1 so that a Via1 pad at height y fits on it."""
        pad = kit.rule("V1_a") // 2 + kit.rule("V1_c1")
        return self.box("Metal1.drawing", metal.left, min(metal.bottom, y - pad), metal.right, max(metal.top, y + pad))

    def column_via(self, metal, y):
        self.reach(metal, y)
        pad = self.pad(metal.center().x, y)
        via1(self.drawing, metal.center().x, y, m1_along="y", m2_along="x")
        return pad

    def pad(self, x, y):
        """A square of Metal1 with the least area of M1.d, so that a Via1 on a short column stands alone."""
        half = kit.up(-(-int(kit.area_rule("M1_d") ** 0.5) // 2)) + 5
        return self.box("Metal1.drawing", x - half, y - half, x + half, y + half)

    def bus(self, y, xs):
        """A Metal2 track at height y through the Via1 pads at xs."""
        pad = kit.rule("V1_a") // 2 + kit.rule("Vn_c1")
        half = (kit.rule("V1_a") + 2 * kit.rule("Vn_c")) // 2
        return self.box("Metal2.drawing", min(xs) - pad, y - half, max(xs) + pad, y + half)

    def rail(self, metal, y):
        """Join a column to the rail at height y."""
        self.box("Metal1.drawing", metal.left, min(metal.bottom, y), metal.right, max(metal.top, y))


# STAGES


def input_stage(plan):
    """The input inverter and the precharge PMOS in the left VDD piece, pin A between them."""
    rule = kit.rule
    inverter_n = plan.chain("sg13_lv_nmos", [("input_n", "AB", "A", "VSS")], THIN_X, THIN_N_Y)[0]
    inverter_p = plan.chain("sg13_lv_pmos", [("input_p", "AB", "A", "VDD")], THIN_X, BAND_P_Y)[0]
    band_top = ROW - frame.RAIL_TAP - rule("pSD_d1") - rule("pSD_i")
    if inverter_p.box.top > band_top:
        plan.refuse(f"input_p.w per finger exceeds the {band_top - BAND_P_Y} nm between the VDD band edge "
                    "and the VDD rail's tie")
    if max(metal.top for metal in inverter_n.metal) + rule("M1_b") > AB_BAR[0] or \
            inverter_n.box.top + rule("NW_d") > frame.BAND[0]:
        plan.refuse("input_n.w is too wide for the room below the VDD band and the AB bar")
    if inverter_n.gates[0] != inverter_p.gates[0]:
        plan.refuse("input_n and input_p must start with the same column, so that they share their first gate")
    if plan.sizing["devices"]["pre_p"]["fingers"] != 1:
        plan.refuse("pre_p must have one finger, so that both precharge PMOS share their VDD column")
    precharge = plan.chain("sg13_lv_pmos", [("pre_p", "M1", "A", "VDD"), ("pre_p", "VDD", "AB", "M2")],
                           inverter_p.box.right + rule("Act_b"), BAND_P_Y)[0]
    if precharge.box.top > band_top:
        plan.refuse(f"pre_p.w exceeds the {band_top - BAND_P_Y} nm between the VDD band edge and the VDD rail's tie")
    xn_pre = xn_precharge(plan, precharge, band_top)

    # A ON POLY
    gate = inverter_n.gates[0]
    plan.box("GatPoly.drawing", gate[0], inverter_n.box.top, gate[1], A_BAR[1])
    plan.box("GatPoly.drawing", gate[0], A_BAR[0], precharge.gates[0][1], A_BAR[1])
    left = inverter_p.metal[-1].right + rule("M1_b")
    contact_x = left + 170
    plan.box("GatPoly.drawing", contact_x - 150, (PIN_A[0] + PIN_A[1]) // 2, contact_x + 150, A_BAR[0] + 10)
    poly_contact(plan.drawing, contact_x, (PIN_A[0] + PIN_A[1]) // 2)

    # PIN A
    pin = box(left, PIN_A[0], frame.pin_reach(left), PIN_A[1])
    for layer in ("Metal1.drawing", "Metal1.pin"):
        plan.drawing.region(layer, db.Region(pin))
    plan.drawing.label("Metal1.text", "A", pin.center().x, pin.center().y)
    if pin.top + rule("M1_b") > AB_BAR[0]:
        plan.refuse("no room for pin A under the AB bar")

    # AB ON METAL1
    precharge_ab = precharge.gates[1]
    ab_x = (precharge_ab[0] + precharge_ab[1]) // 2
    ab_y = (AB_BAR[0] + AB_BAR[1]) // 2
    plan.box("GatPoly.drawing", precharge_ab[0], ab_y, precharge_ab[1], precharge.y)
    poly_contact(plan.drawing, ab_x, ab_y)
    for metal in plan.metal("AB", inverter_n) + plan.metal("AB", inverter_p):
        plan.rail(metal, AB_BAR[0])
    plan.box("Metal1.drawing", inverter_p.metal[0].left, AB_BAR[0], ab_x + 130, AB_BAR[1])

    # SUPPLIES
    for metal in plan.metal("VSS", inverter_n):
        plan.rail(metal, 0)
    for metal in plan.metal("VDD", inverter_p) + plan.metal("VDD", precharge) + plan.metal("VDD", xn_pre):
        plan.rail(metal, ROW)

    # PIECE
    implant = implant_box(inverter_p) + implant_box(precharge) + implant_box(xn_pre)
    plan.box("pSD.drawing", -frame.IMPLANT_REACH, frame.BAND[0] + 10, implant.right, implant.top)
    piece = frame.vdd_piece(plan.drawing, 0, "left", max(well_box(precharge).right, well_box(xn_pre).right))
    return inverter_p, precharge, xn_pre, piece


def xn_precharge(plan, precharge, band_top):
    """The precharge of XN over the second precharge PMOS, on the same AB gate, its VDD column on the first one's."""
    rule = kit.rule
    if plan.sizing["devices"]["out_pre_p"]["fingers"] != 1:
        plan.refuse("out_pre_p must have one finger, on the AB gate of the second precharge")
    if fingers(plan.sizing, "out_pre_p")[1] != precharge.length:
        plan.refuse("out_pre_p.l must equal pre_p.l, because the two share their AB gate")
    # The A gate ends 40 nm left of the XN precharge's Activ, so Gat.d is taken across the corner
    across = rule("Cnt_f") - rule("Cnt_c")
    corner = kit.up(math.ceil(math.sqrt(max(0, rule("Gat_d") ** 2 - across ** 2))))
    if max(precharge.box.top + rule("Gat_c") + corner, precharge.box.top + rule("Act_b")) > OUT_PRE_Y:
        plan.refuse("pre_p.w leaves no room for the XN precharge above it")
    vdd = plan.metal("VDD", precharge)[0]
    strip = plan.chain("sg13_lv_pmos", [("out_pre_p", "VDD", "AB", "XN")], vdd.left - rule("Cnt_c"), OUT_PRE_Y)[0]
    if strip.box.top > band_top:
        plan.refuse(f"out_pre_p.w exceeds the {band_top - OUT_PRE_Y} nm between the second precharge and the VDD "
                    "rail's tie")
    gate = strip.gates[0]
    plan.box("GatPoly.drawing", gate[0], precharge.box.top, gate[1], strip.y)
    return strip


def pull_downs(plan, piece, xn_pre):
    """The output's NMOS cascode, the XP rest switch, then the thin pull-downs and the output's thin NMOS in one
    strip."""
    rule = kit.rule
    cascode = plan.chain("sg13_hv_nmos", [("out_cas_n", "XN", "VDD", "X")], piece.right + rule("NW_d1"), THICK_Y)[0]
    if cascode.box.left < piece.right + JUMPER[1] + rule("Gat_d"):
        plan.refuse("the output cascode leaves no room for the X jumper beside the VDD piece")
    if max(metal.top for metal in plan.metal("XN", cascode)) + rule("M1_b") > X_LOW[0]:
        plan.refuse("out_cas_n.w per finger brings its XN columns within M1.b of the X bar above them")
    rest, island, rest_gate, rest_xp = xp_rest(plan, cascode.box.right + rule("NW_d1"))
    pulls = plan.chain("sg13_lv_nmos", [("pull_n", "VSS", "A", "M1"), ("pull_n", "VSS", "AB", "M2"),
                                        ("out_n", "VSS", "AB", "XN")],
                       island.right + rule("NW_d"), THIN_N_Y)
    if len(pulls) != 1:
        plan.refuse("pull_n must have an even number of fingers, so that it shares its VSS columns with out_n")
    pulls = pulls[0]
    top = pulls.box.top
    out_top = pulls.y + fingers(plan.sizing, "out_n")[0][0]
    if top + rule("Gat_d") + rule("Gat_a") + 50 > TRACK_AB + 150 or out_top + rule("M1_b") > TRACK_AB - 105:
        plan.refuse("pull_n.w or out_n.w per finger is too tall for the AB contact row above them")

    # A UNDER THE STRIPS
    a_spans = plan.gate_spans("A", pulls)
    plan.box("GatPoly.drawing", plan.gate_spans("A")[0][0], DEEP_BAR[0], a_spans[-1][1], DEEP_BAR[1])

    # AB OVER THE STRIP
    ab_spans = plan.gate_spans("AB", pulls)
    bar = top + rule("Gat_d")
    notch = TRACK_AB - rule("Cnt_a") // 2 - rule("Cnt_d") - (bar + rule("Gat_a") + 50)
    if 0 < notch < rule("Gat_b"):
        plan.refuse(f"pull_n.w or out_n.w per finger leaves a {notch} nm Gat.b notch between the AB bar and the "
                    "AB contact's poly pad")
    plan.box("GatPoly.drawing", ab_spans[0][0], bar, ab_spans[-1][1], bar + rule("Gat_a") + 50)
    for left, right in ab_spans:
        plan.box("GatPoly.drawing", left, pulls.y, right, bar + 10)
    out_spans = ab_spans[-len(fingers(plan.sizing, "out_n")[0]):]
    contact = out_spans[len(out_spans) // 2]
    contact_x = (contact[0] + contact[1]) // 2
    half = rule("Cnt_a") // 2
    cut = db.Region(box(contact_x - half, TRACK_AB - half, contact_x + half, TRACK_AB + half))
    pad = cut.sized(rule("Cnt_d"))
    # With one out_n finger the contact sits beside pull_n's last finger, which may be the taller
    if not (pulls.activ & pad).is_empty() or not pulls.activ.separation_check(pad, rule("Gat_d")).is_empty() or \
            not pulls.activ.separation_check(cut, rule("Cnt_e")).is_empty():
        plan.refuse("pull_n.w per finger brings its Activ within Gat.d or Cnt.e of the AB contact on out_n's "
                    "one finger")
    plan.box("GatPoly.drawing", contact[0], bar, contact[1], TRACK_AB)
    poly_contact(plan.drawing, contact_x, TRACK_AB)
    via1(plan.drawing, contact_x, TRACK_AB, m1_along="x", m2_along="x")
    plan.pad(contact_x, TRACK_AB)

    # SOURCES AND DRAINS
    for metal in plan.metal("VSS", pulls):
        plan.rail(metal, 0)
    for metal in plan.metal("M1", pulls):
        plan.column_via(metal, TRACK_M1)
    for metal in plan.metal("M2", pulls):
        plan.column_via(metal, TRACK_M2)
    xn = plan.metal("XN", pulls) + plan.metal("XN", cascode)
    for metal in xn:
        plan.column_via(metal, TRACK_XN)
    plan.bus(TRACK_XN, [metal.center().x for metal in xn])

    # XN FROM THE PRECHARGE TO THE CASCODE
    precharge_xn, cascode_xn = plan.metal("XN", xn_pre)[0], plan.metal("XN", cascode)[0]
    plan.rail(precharge_xn, XN_BAR[0])
    plan.rail(cascode_xn, XN_BAR[1])
    plan.box("Metal1.drawing", precharge_xn.left, XN_BAR[0], cascode_xn.right, XN_BAR[1])

    # X OVER THE CASCODE, DOWN TO THE JUMPER AND ON TO THE REST SWITCH
    x_columns = plan.metal("X", cascode)
    for metal in x_columns:
        plan.rail(metal, X_LOW[1])
    plan.box("Metal1.drawing", piece.right + JUMPER[0] + 20, X_LOW[0], rest_gate + 130, X_LOW[1])
    return cascode, rest, pulls, contact_x, rest_xp


def xp_rest(plan, left):
    """The rest switch of XP, gate on X, in an NWell island from `left` that an N+ tie beside its XP column ties to XP;
    XP climbs over Metal4 and Metal3 across the VDD rail into the upper half."""
    rule = kit.rule
    if plan.sizing["devices"]["out_rest_p"]["fingers"] != 1:
        plan.refuse("out_rest_p must have one finger, because its tie sits beside the one XP column")
    # The tie takes the island's whole height under the VDDH well and grows along x to Act.d
    top = UPPER_Y - rule("NW_c1") - rule("NW_b1") - rule("NW_e1")
    tie_width = max(contacted_width(), kit.up(-(-kit.area_rule("Act_d") // (top - OUT_REST_Y))))
    tie = box(left + rule("NW_e1"), OUT_REST_Y, left + rule("NW_e1") + tie_width, top)
    strip = plan.chain("sg13_hv_pmos", [("out_rest_p", "XP", "X", "VDD")],
                       tie.right + max(rule("Act_b"), rule("pSD_c") + rule("pSD_d1")), OUT_REST_Y)[0]
    if strip.box.top > top:
        plan.refuse("out_rest_p.w brings its NWell island within NW.b1 of the VDDH well above it")
    island = box(left, OUT_REST_Y - rule("NW_c1"), strip.box.right + rule("NW_c1"), top + rule("NW_e1"))
    plan.drawing.region("NWell.drawing", db.Region(island))
    plan.implant.insert(implant_box(strip))
    plan.oxide.insert(tie.enlarged(rule("TGO_a"), rule("TGO_a")))
    tie_metal = tie_row(plan.drawing, tie.left, tie.bottom, tie.right, tie.top)
    for metal in plan.metal("VDD", strip):
        plan.rail(metal, ROW)

    # XP TO THE TIE AND UP TO THE XP TRACK
    column = plan.metal("XP", strip)[0]
    x = column.center().x
    plan.reach(column, XP_LOW)
    plan.box("Metal1.drawing", tie_metal.left, XP_LOW - rule("V1_a") // 2 - rule("V1_c1"), column.right, tie_metal.top)
    via1(plan.drawing, x, XP_LOW, m1_along="y", m2_along="x")
    via_stack(plan.drawing, x, XP_LOW, 2, 4)
    strap = (rule("Vn_a") + 2 * rule("Vn_c1")) // 2
    plan.box("Metal4.drawing", x - strap, XP_LOW, x + strap, XP_RISE)
    via_stack(plan.drawing, x, XP_RISE, 3, 4)
    plan.box("Metal3.drawing", x - strap, XP_RISE, x + strap, XP_HIGH + strap)

    # X ON A POLY STRAP UP TO THE X BAR
    gate = strip.gates[0]
    gate_x = (gate[0] + gate[1]) // 2
    contact_y = (X_LOW[0] + X_LOW[1]) // 2
    plan.box("GatPoly.drawing", gate_x - 150, strip.box.top, gate_x + 150, contact_y)
    poly_contact(plan.drawing, gate_x, contact_y)
    return strip, island, gate_x, x


def cascodes(plan, start):
    """The two NMOS cascodes under the latch, gates on the VDD rail."""
    rule = kit.rule
    first = plan.chain("sg13_hv_nmos", [("cas_n", "M1", "VDD", "D1")], start, THICK_Y)[0]
    second = plan.chain("sg13_hv_nmos", [("cas_n", "M2", "VDD", "D2")], first.box.right + 300, THICK_Y)[0]
    if first.box.top + rule("NW_d1") > UPPER_Y - rule("NW_c1"):
        plan.refuse("cas_n.w per finger brings the cascodes within NW.d1 of the VDDH well")
    for strip, source, track in ((first, "M1", TRACK_M1), (second, "M2", TRACK_M2)):
        for metal in plan.metal(source, strip):
            plan.column_via(metal, track)
    return first, second


def upper_rows(plan, left):
    """The output PMOS and its cascode, the first floor and latch, the VDDH tie, the second latch and floor."""
    rule = kit.rule
    if plan.sizing["devices"]["latch_p"]["fingers"] != 1:
        plan.refuse("latch_p must have one finger, because the crossing under the VDDH bar serves one gate a side")
    well_left = left + rule("NW_c1")
    output = plan.chain("sg13_hv_pmos", [("out_cas_p", "X", "VDD", "XP"), ("out_p", "XP", "P1", "VDDH")],
                        well_left, UPPER_Y)
    if len(output) != 1:
        plan.refuse("out_cas_p must have an odd number of fingers, to share its last column with out_p")
    output = output[0]
    first = plan.chain("sg13_hv_pmos", [("floor_p", "P1", "VDD", "D1"), ("latch_p", "P1", "P2", "VDDH")],
                       output.box.right + rule("Act_b"), UPPER_Y)
    if len(first) != 1 or plan.metal("VDDH", first[0])[-1] is not first[0].metal[-1]:
        plan.refuse("floor_p must have an even number of fingers, so that the latch shares its P column")
    if plan.sizing["devices"]["floor_p"]["fingers"] != 2:
        plan.refuse("floor_p must have two fingers, because only the first D column of a floor is wired to its kick")
    first = first[0]
    tie = box(first.box.right + rule("Act_b"), TIE_Y[0], first.box.right + rule("Act_b") + 300, TIE_Y[1])
    bar_track = -(-(tie.left + 150) // frame.TRACK_X)
    tie = box(bar_track * frame.TRACK_X - 150, TIE_Y[0], bar_track * frame.TRACK_X + 150, TIE_Y[1])
    second = plan.chain("sg13_hv_pmos", [("latch_p", "VDDH", "P1", "P2"), ("floor_p", "P2", "VDD", "D2")],
                        tie.right + rule("Act_b"), UPPER_Y)[0]
    for strip in (output, first, second):
        if strip.box.top + rule("NW_c1") > HEIGHT - frame.RAIL_TAP - rule("NW_f"):
            plan.refuse("a PMOS finger is too tall for the VDDH well under the VSS rail's tie")
        plan.implant.insert(implant_box(strip))
    tie_metal = well_tie(plan.drawing, tie.left, tie.bottom, tie.right, tie.top)
    # The tie's own oxide is drawn TGO.e wide, so that it never stands alone narrower above short PMOS
    plan.oxide.insert(tie.enlarged(max(rule("TGO_a"), kit.up((rule("TGO_e") - tie.width()) // 2 + 5)), rule("TGO_a")))
    bar = frame.vddh_bar(plan.drawing, bar_track, "upper")
    via1(plan.drawing, bar.center().x, tie_metal.center().y, m1_along="y", m2_along="y")
    plan.pad(bar.center().x, tie_metal.center().y)
    well = box(output.box.left - rule("NW_c1"), UPPER_Y - rule("NW_c1"), second.box.right + rule("NW_c1"),
               max([strip.box.top + rule("NW_c1") for strip in (output, first, second)] + [tie.top + rule("NW_e1")]))
    plan.drawing.region("NWell.drawing", db.Region(well))
    return output, first, second, bar, well


def output_wiring(plan, output, pin_left, rest_xp):
    """X from the pin over the first rest switch to the cascode's drains, XP between the rows, the output PMOS gates
    to P1."""
    rule = kit.rule
    x_columns = plan.metal("X", output)
    if max(metal.top for metal in output.metal if metal not in x_columns) + rule("M1_b") > X_TOP:
        plan.refuse("out_cas_p.w per finger brings its XP columns within M1.b of the X bar above them")
    for metal in x_columns:
        plan.rail(metal, X_TOP + 200)
    plan.box("Metal1.drawing", pin_left, X_TOP, x_columns[-1].right, X_TOP + 200)
    plan.box("Metal1.drawing", pin_left, X_UP, pin_left + 200, X_TOP + 200)
    xp = plan.metal("XP", output)
    pads = [plan.column_via(metal, TRACK_XP) for metal in xp]
    plan.bus(TRACK_XP, [metal.center().x for metal in xp])

    # XP FROM THE REST SWITCH, DOWN ON THE FIRST XP COLUMN, LEFT OF EVERY VDDH SOURCE
    landing = xp[0].center().x
    strap = (rule("Vn_a") + 2 * rule("Vn_c1")) // 2
    plan.box("Metal3.drawing", min(rest_xp, landing) - strap, XP_HIGH - strap, max(rest_xp, landing) + strap,
             XP_HIGH + strap)
    via_stack(plan.drawing, landing, XP_HIGH, 2, 3)

    # OUTPUT PMOS GATES
    spans = plan.gate_spans("P1", output)
    top = output.y + fingers(plan.sizing, "out_p")[0][0]
    bar = (top + rule("Gat_d") + 110, top + rule("Gat_d") + 290)
    plan.box("GatPoly.drawing", spans[0][0], bar[0], spans[-1][1], bar[1])
    for left, right in spans:
        plan.box("GatPoly.drawing", left, top, right, bar[0] + 10)
    middle = spans[len(spans) // 2]
    x = (middle[0] + middle[1]) // 2
    contact_y = bar[1] + 20
    if contact_y - 80 > TRACK_P + 145 - rule("M1_a"):
        plan.refuse("out_p.w per finger leaves no room for its gate contact below the P track")
    poly_contact(plan.drawing, x, contact_y)
    contact = plan.box("Metal1.drawing", x - 130, contact_y - 80, x + 130, TRACK_P + 145)
    if min(spacing(contact, pad) for pad in pads) < rule("M1_b"):
        plan.refuse("out_p.w per finger brings its gate contact within M1.b of the Via1 pads on the XP track")
    via1(plan.drawing, x, TRACK_P, m1_along="y", m2_along="x")
    plan.pad(x, TRACK_P)
    return x


def latch_wiring(plan, first, second):
    """Each latch gate to the far side's P node on Metal1 under the VDDH bar."""
    rule = kit.rule
    latch_top = UPPER_Y + fingers(plan.sizing, "latch_p")[0][0]
    if latch_top + rule("Cnt_e") + 80 > LATCH_CONTACT[0]:
        plan.refuse("latch_p.w leaves no room for the latch gate contacts above it")
    one = plan.gate_spans("P2", first)[0]
    two = plan.gate_spans("P1", second)[0]
    for span, y in ((one, LATCH_CONTACT[0]), (two, LATCH_CONTACT[1])):
        x = (span[0] + span[1]) // 2
        plan.box("GatPoly.drawing", span[0], latch_top, span[1], y)
        poly_contact(plan.drawing, x, y)
    p2 = plan.metal("P2", second)[0]
    p1 = plan.metal("P1", first)[-1]
    plan.box("Metal1.drawing", (one[0] + one[1]) // 2 - 130, LATCH_CONTACT[0] - 80, p2.right, LATCH_CONTACT[0] + 80)
    plan.rail(p2, LATCH_CONTACT[0])
    plan.box("Metal1.drawing", p1.left, LATCH_CONTACT[1] - 80, (two[0] + two[1]) // 2 + 130, LATCH_CONTACT[1] + 80)
    plan.rail(p1, LATCH_CONTACT[1])


def rest_switch(plan, left, p_net, d_net):
    """A rest switch from VDD to a P node, gate on its D node, in an NWell island from `left` that an N+ row above the
    switch ties to P; the drains reach the VDD rail below, the gates a contact under the Activ."""
    rule = kit.rule
    strip = plan.chain("sg13_hv_pmos", [("rest_p", p_net, d_net, "VDD")], left + rule("NW_c1"), REST_Y)[0]
    bottom = strip.box.top + rule("pSD_i1") + rule("pSD_d1")
    tie = box(strip.box.left, bottom, strip.box.right, bottom + rule("Cnt_a") + 2 * rule("Cnt_c"))
    island = box(left, REST_Y - rule("NW_c1"), strip.box.right + rule("NW_c1"), tie.top + rule("NW_e1"))
    tie_metal = tie_row(plan.drawing, tie.left, tie.bottom, tie.right, tie.top)
    if tie_metal.top + rule("M1_b") > X_TOP or island.top > HEIGHT - frame.RAIL_TAP - rule("NW_f"):
        plan.refuse("rest_p.w per finger brings the N+ tie above the rest switch within M1.b of the X bar over the "
                    "first one")
    plan.drawing.region("NWell.drawing", db.Region(island))
    plan.implant.insert(implant_box(strip))
    plan.oxide.insert(tie.enlarged(rule("TGO_a"), rule("TGO_a")))
    # Each P column, its Via1 pad on the P track and the tie row in one piece of Metal1, without a notch between them
    for metal in plan.metal(p_net, strip):
        pad = plan.pad(metal.center().x, TRACK_P)
        plan.box("Metal1.drawing", pad.left, min(pad.top, tie_metal.bottom), pad.right, max(pad.top, tie_metal.top))
        plan.rail(metal, pad.bottom)
    for metal in plan.metal("VDD", strip):
        plan.rail(metal, ROW)

    # D ON A POLY BAR UNDER THE ACTIV, UP TO METAL4
    spans = strip.gates
    half = rule("Cnt_a") // 2 + rule("Cnt_d")
    plan.box("GatPoly.drawing", spans[0][0], REST_GATE - half, spans[-1][1], REST_GATE + half)
    middle = spans[len(spans) // 2]
    x = (middle[0] + middle[1]) // 2
    poly_contact(plan.drawing, x, REST_GATE)
    plan.pad(x, REST_GATE)
    via1(plan.drawing, x, REST_GATE, m1_along="y", m2_along="x")
    via_stack(plan.drawing, x, REST_GATE, 2, 4)
    return strip, island, x


def stacked_oxide(plan, lower, upper):
    """Refuse thick NMOS whose ThickGateOx, merged with the PMOS rows' above it, leaves a neck or notch."""
    rule = kit.rule
    merge = kit.up(rule("TGO_e") // 2)

    def pieces(strips):
        region = db.Region()
        for strip in strips:
            region.insert(thick_box(strip))
        return [polygon.bbox() for polygon in region.sized(merge).sized(-merge).each()]

    # Strips that merge on their own are taken whole, so that a join under a row is not mistaken for an end
    for low in pieces([strip for _, strip in lower]):
        for high in pieces(upper):
            overlap = min(low.right, high.right) - max(low.left, high.left)
            if spacing(low, high) <= 2 * merge and overlap < rule("TGO_f"):
                names = " and ".join(dict.fromkeys(name for name, strip in lower if low.contains(thick_box(strip).p1)))
                plan.refuse(f"{names} end their ThickGateOx {high.bottom - low.top} nm under a thick PMOS row's, "
                            f"which merge over {max(0, overlap)} nm into a neck under TGO.f or a notch under TGO.e")


def supplies(plan, bar, rows):
    """VDDH from the bar to the PMOS sources, every thick VDD gate to the VDD rail."""
    rule = kit.rule
    sources = [metal for strip in rows for metal in plan.metal("VDDH", strip)]
    for metal in sources:
        plan.column_via(metal, TRACK_VDDH)
    centre = bar.center().x
    plan.bus(TRACK_VDDH, [metal.center().x for metal in sources if metal.right < bar.left] + [centre])
    plan.bus(TRACK_VDDH, [metal.center().x for metal in sources if metal.left > bar.right] + [centre])

    # VDD GATES ON THE RAIL
    rail = (ROW - frame.RAIL_TAP, ROW + frame.RAIL_TAP)
    half = rule("Cnt_a") // 2
    spans = []
    for name, (left, right), strip, index in plan.gates:
        if name != "VDD":
            continue
        spans.append((left, right))
        if strip.y < ROW:
            plan.box("GatPoly.drawing", left, strip.y + strip.widths[index], right, rail[1])
        else:
            plan.box("GatPoly.drawing", left, rail[0], right, strip.y)
    left, right = min(spans)[0], max(spans)[1]
    # Contacts on the kit's tie pitch, as every contact under a rail is
    for x in range(frame.SITE_WIDTH // 2, right, frame.SITE_WIDTH):
        if left + rule("Cnt_d") <= x - half and x + half <= right - rule("Cnt_d"):
            plan.box("Cont.drawing", x - half, ROW - half, x + half, ROW + half)
    plan.box("GatPoly.drawing", min(spans)[0], rail[0], max(spans)[1], rail[1])


def via_grid(span):
    """Vmim count, first offset and last end along one side of a MIM, centred as the kit's cap_cmim does."""
    size, space, over = kit.rule("TV1_a"), 840, kit.rule("Mim_d")
    count = (span - 2 * over + space) // (size + space)
    used = count * (size + space) - space + 2 * over
    first = (span - used) // 2 // 5 * 5 + over
    return count, first, first + (count - 1) * (size + space) + size


def kick_places(plan, bar):
    """The left edges of the two MIMs and the right edge that the second one's TopMetal1 needs."""
    rule = kit.rule
    widths, length = fingers(plan.sizing, "kick")
    if len(widths) != 1:
        plan.refuse("kick must have one finger, each capacitor is one MIM")
    width = widths[0]
    if length + 2 * rule("Mim_c") > HEIGHT - 2 * PLATE_EDGE:
        plan.refuse("kick.l does not fit the cell's height with its Metal5 plate")
    _, first, last = via_grid(width)
    enclosure = rule("TV1_d")
    clear = STRIPE_HALF + rule("TM1_b") + frame.SITE_WIDTH // 2
    reach = rule("Mim_c") + rule("Mn_b") + rule("TV1_c") + rule("TV1_a") + enclosure
    one = kit.up(bar.center().x - clear - (last + enclosure)) - 5
    two = kit.up(bar.center().x + clear - (first - enclosure))
    centre = bar.center().x
    if one - reach < rule("TM1_b") // 2 or max(centre - (one - reach), two + width + reach - centre) > \
            STRIPE_PITCH - clear:
        plan.refuse("the kick capacitors do not fit between the power stripes beside the VDDH bar")
    return (one, two), width, length, two + width + reach + rule("TM1_b") // 2


def capacitor(plan, x, width, length, toward):
    """One cap_cmim at x, centred in height; its top plate reaches a TopVia1 on a Metal5 island on side `toward`."""
    rule = kit.rule
    y = (HEIGHT - length) // 2
    plan.box("MIM.drawing", x, y, x + width, y + length)
    edge = rule("Mim_c")
    plate = plan.box("Metal5.drawing", x - edge, y - edge, x + width + edge, y + length + edge)
    size, pitch = rule("TV1_a"), rule("TV1_a") + 840
    columns, first_x, last_x = via_grid(width)
    rows, first_y, last_y = via_grid(length)
    for column in range(columns):
        for row in range(rows):
            left, bottom = x + first_x + column * pitch, y + first_y + row * pitch
            plan.box("Vmim.drawing", left, bottom, left + size, bottom + size)
    enclosure = rule("TV1_d")
    top = plan.box("TopMetal1.drawing", x + first_x - enclosure, y + first_y - enclosure, x + last_x + enclosure,
                   y + last_y + enclosure)

    # TOPVIA1 ON AN ISLAND BESIDE THE PLATE
    island = size + 2 * rule("TV1_c")
    island_x = plate.left - rule("Mn_b") - island // 2 if toward < 0 else plate.right + rule("Mn_b") + island // 2
    plan.box("Metal5.drawing", island_x - island // 2, ROW - island // 2, island_x + island // 2, ROW + island // 2)
    plan.box("TopVia1.drawing", island_x - size // 2, ROW - size // 2, island_x + size // 2, ROW + size // 2)
    reach = size // 2 + enclosure
    band = max(rule("TM1_a"), 2 * reach) // 2
    if toward < 0:
        plan.box("TopMetal1.drawing", island_x - reach, ROW - band, top.left + 10, ROW + band)
    else:
        plan.box("TopMetal1.drawing", top.right - 10, ROW - band, island_x + reach, ROW + band)
    strap = (rule("Vn_a") + 2 * rule("Vn_c1")) // 2
    plan.box("Metal5.drawing", island_x - strap, ROW, island_x + strap, STACK_UP)
    return plate, island_x


def kick_wiring(plan, caps, rests):
    """D stacks from each bottom plate to both D columns and, over Metal4, to the rest switch's gate; P stacks from each
    island to the P track."""
    size, end = kit.rule("Vn_a"), kit.rule("Vn_c1")
    long = kit.up(-(-kit.area_rule("Mn_d") // (size + 2 * end)))    # the Metal2 pad of via_stack
    tracks, short = [], []     # short: the D columns stop left of the plate's stack
    for (plate, island_x), d_net, p_net, gate_x in zip(caps, ("D1", "D2"), ("P1", "P2"), rests):
        lower = [metal for metal in plan.metal(d_net) if metal.top < ROW]
        upper = [metal for metal in plan.metal(d_net) if metal.bottom > ROW]
        for metal in lower:
            plan.column_via(metal, TRACK_D)
        x_low = min(max(lower[0].center().x, plate.left + 250), plate.right - 250)
        via_stack(plan.drawing, x_low, STACK_LOW, 2, 5)
        stack = box(x_low - long // 2, STACK_LOW - size // 2 - end, x_low + long // 2, STACK_LOW + size // 2 + end)
        tracks.append(plan.bus(TRACK_D, [metal.center().x for metal in lower] + [x_low]) + stack)
        short.append(lower[0].center().x < x_low)
        x_up = upper[0].center().x
        if not plate.left <= x_up <= plate.right:
            plan.refuse(f"the {d_net} column of the floor is not under its kick plate")
        plan.column_via(upper[0], STACK_UP)
        via_stack(plan.drawing, x_up, STACK_UP, 2, 5)
        via_stack(plan.drawing, island_x, STACK_UP, 2, 5)
        # The plate's Metal5 border, outside the MIM, or the plate over the gate
        x_rest = min(max(gate_x, plate.left + long // 2), plate.right - long // 2)
        plan.box("Metal4.drawing", min(gate_x, x_rest) - long // 2, REST_GATE - size // 2 - end,
                 max(gate_x, x_rest) + long // 2, REST_GATE + size // 2 + end)
        via_stack(plan.drawing, x_rest, REST_GATE, 4, 5)
        p_columns = [metal for metal in plan.metal(p_net) if metal.bottom > ROW]
        for metal in p_columns:
            plan.column_via(metal, TRACK_P)
        plan.box("Metal2.drawing", island_x - 100, TRACK_P, island_x + 100, STACK_UP)
        plan.bus(TRACK_P, [metal.center().x for metal in p_columns] + [island_x] + plan.p_vias.get(p_net, []))
    if spacing(*tracks) < kit.rule("Mn_b"):
        side = "left" if short[0] else "right"
        plan.refuse(f"the NMOS cascodes sit so far {side} that the D1 and D2 tracks to the kick plates meet on Metal2")


def build(sizing):
    """The layout of ovel_lsup_1 for a sizing, as (layout, cell)."""
    expect(sizing, DEVICES)
    rule = kit.rule
    plan = Floorplan(sizing)

    # LOWER HALF
    inverter_p, precharge, xn_pre, piece = input_stage(plan)
    output_n, rest_out, pulls, ab_x, rest_x = pull_downs(plan, piece, xn_pre)
    first_n, second_n = cascodes(plan, pulls.box.right + STRIP_GAP)
    ab_column = plan.metal("AB", inverter_p)[-1]
    plan.column_via(ab_column, TRACK_AB)
    plan.bus(TRACK_AB, [ab_column.center().x, ab_x])
    plan.column_via(plan.metal("M1", precharge)[0], TRACK_M1)
    plan.column_via(plan.metal("M2", precharge)[0], TRACK_M2)
    for net, track in (("M1", TRACK_M1), ("M2", TRACK_M2)):
        plan.bus(track, [metal.center().x for metal in plan.metal(net)])

    # UPPER HALF
    rest_one, island_one, gate_one = rest_switch(plan, piece.right + rule("NW_b1"), "P1", "D1")
    output, first_p, second_p, bar, well = upper_rows(plan, island_one.right + rule("NW_b1"))
    jumper = (piece.right + JUMPER[0], piece.right + JUMPER[1])
    plan.p_vias["P1"] = [output_wiring(plan, output, jumper[0], rest_x)]
    latch_wiring(plan, first_p, second_p)
    rest_two, island_two, gate_two = rest_switch(plan, well.right + rule("NW_b1"), "P2", "D2")
    stacked_oxide(plan, [("out_cas_n", output_n), ("out_rest_p", rest_out), ("cas_n", first_n),
                         ("cas_n", second_n)], [output, first_p, second_p, rest_one, rest_two])
    supplies(plan, bar, (output, first_p, second_p))

    # X JUMPER AND PIN
    plan.box("GatPoly.drawing", jumper[0], (X_LOW[0] + X_LOW[1]) // 2 - 150, jumper[1], X_UP + 150)
    jumper_x = (jumper[0] + jumper[1]) // 2
    poly_contact(plan.drawing, jumper_x, (X_LOW[0] + X_LOW[1]) // 2)
    poly_contact(plan.drawing, jumper_x, X_UP)
    pin = box(jumper[0], PIN_X[0], frame.pin_reach(jumper[0]), PIN_X[1])
    for layer in ("Metal1.drawing", "Metal1.pin"):
        plan.drawing.region(layer, db.Region(pin))
    plan.drawing.label("Metal1.text", "X", pin.center().x, pin.center().y)

    # KICKS AND WIDTH
    (one, two), kick_width, kick_length, kick_right = kick_places(plan, bar)
    least = max(second_n.box.right + rule("NW_d1"), island_two.right + rule("NW_b1")) + frame.piece_width()
    width = frame.cell_width(max(least, kick_right))
    caps = [capacitor(plan, one, kick_width, kick_length, -1), capacitor(plan, two, kick_width, kick_length, 1)]
    kick_wiring(plan, caps, (gate_one, gate_two))

    # IMPLANTS, OXIDE AND FRAME
    plan.drawing.region("pSD.drawing", plan.implant)
    # ThickGateOx closer than TGO.e merges, as the deck asks
    merge = kit.up(kit.rule("TGO_e") // 2)
    plan.oxide = plan.oxide.sized(merge).sized(-merge)
    plan.drawing.region("ThickGateOx.drawing", plan.oxide)
    frame.check_oxide(plan.oxide, width, NAME)
    right_piece = frame.vdd_piece(plan.drawing, width, "right", 0)
    frame.check_vddh_well(well, width, [piece, right_piece], NAME)
    frame.draw_frame(plan.drawing, width, NAME)
    return plan.layout, plan.cell
