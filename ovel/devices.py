from dataclasses import dataclass, field

import klayout.db as db

from ovel import kit

MODELS = {
    "sg13_lv_nmos": {"thick": False},
    "sg13_lv_pmos": {"thick": False},
    "sg13_hv_nmos": {"thick": True},
    "sg13_hv_pmos": {"thick": True},
}

# The process specification states the 3.3 V gate limit only from these lengths on (nm).
THICK_MIN_LENGTH = {"sg13_hv_nmos": 600, "sg13_hv_pmos": 500}


class DeviceError(ValueError):
    pass


def check_size(model, width, length):
    """Refuse a size that the kit cannot draw or that the limits do not cover."""
    if model not in MODELS:
        raise DeviceError(f"unknown device model {model}")
    grid = kit.rule("grid")
    if width % grid or length % grid:
        raise DeviceError(f"{model}: w={width} nm, l={length} nm is off the {grid} nm grid")
    if model in THICK_MIN_LENGTH and length < THICK_MIN_LENGTH[model]:
        raise DeviceError(f"{model}: l={length / 1000:g} um is shorter than {THICK_MIN_LENGTH[model] / 1000:g} um, "
                          "where the 3.3 V gate limit is not stated")
    least_length = kit.rule("Gat_a3" if model == "sg13_hv_nmos" else "Gat_a4" if model == "sg13_hv_pmos" else "Gat_a1")
    if length < least_length:
        raise DeviceError(f"{model}: l={length / 1000:g} um is below the drawing rule of {least_length / 1000:g} um")
    if width < contacted_width():
        raise DeviceError(f"{model}: w={width / 1000:g} um leaves no room for a contact "
                          f"(at least {contacted_width() / 1000:g} um)")


def contacted_width():
    return kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")


class Drawing:
    """Shapes of one cell by layer name, drawn in nm."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def index(self, name):
        number, datatype = kit.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise DeviceError(f"empty {name} box ({left}, {bottom}; {right}, {top})")
        self.cell.shapes(self.index(name)).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(text, db.Trans(x, y)))


def contact_count(span):
    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    return max(0, (span + space) // (size + space))


def contact_column(drawing, left, bottom, top):
    """A column of contacts centred in [bottom, top], left edge at x = left; returns their span."""
    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    count = contact_count(top - bottom)
    if count < 1:
        raise DeviceError(f"no room for a contact between y = {bottom} and {top}")
    used = count * size + (count - 1) * space
    start = bottom + (top - bottom - used) // 2
    start -= start % 5
    for number in range(count):
        y = start + number * (size + space)
        drawing.box("Cont.drawing", left, y, left + size, y + size)
    return start, start + used


@dataclass
class Strip:
    """A row of fingers sharing source and drain columns, gates vertical, bottoms aligned."""
    model: str
    length: int
    widths: list
    x: int
    y: int
    columns: list = field(default_factory=list)     # (left, right) of each column's contacts
    gates: list = field(default_factory=list)       # (left, right) of each gate
    metal: list = field(default_factory=list)       # Metal1 box of each column
    activ: db.Region = None

    @property
    def thick(self):
        return MODELS[self.model]["thick"]

    def column_top(self, column):
        return self.y + min(self.widths[max(0, column - 1):column + 1])

    @property
    def box(self):
        return self.activ.bbox()


def draw_strip(drawing, model, length, widths, x, y, columns=None):
    """Draw the fingers with contacts and Metal1 on every column; implants are the caller's.

    columns may name the columns that get no contacts (a column only shared by gates in series).
    """
    for width in widths:
        check_size(model, width, length)
    size, enclosure, to_gate = kit.rule("Cnt_a"), kit.rule("Cnt_c"), kit.rule("Cnt_f")
    endcap, metal_end = kit.rule("Gat_c"), kit.rule("M1_c1")
    strip = Strip(model, length, list(widths), x, y)
    left = x + enclosure
    for number in range(len(widths) + 1):
        strip.columns.append((left, left + size))
        if number < len(widths):
            gate = left + size + to_gate
            strip.gates.append((gate, gate + length))
            left = gate + length + to_gate

    # ACTIV
    activ = db.Region()
    for number, width in enumerate(widths):
        column_left, column_right = strip.columns[number], strip.columns[number + 1]
        # A finger taller than its neighbour stops at the shared column's contacts, which only reach the lower one.
        before = widths[number - 1] if number else width
        after = widths[number + 1] if number + 1 < len(widths) else width
        left = column_left[0] - (enclosure if before >= width else 0)
        right = column_right[1] + (enclosure if after >= width else 0)
        activ.insert(db.Box(left, y, right, y + width))
    activ.merge()
    strip.activ = activ
    drawing.region("Activ.drawing", activ)

    # GATES
    for number, (left, right) in enumerate(strip.gates):
        drawing.box("GatPoly.drawing", left, y - endcap, right, y + widths[number] + endcap)

    # CONTACTS
    for number, (left, right) in enumerate(strip.columns):
        top = strip.column_top(number)
        first, last = contact_column(drawing, left, y + enclosure, top - enclosure)
        strip.metal.append(drawing.box("Metal1.drawing", left, first - metal_end, right, last + metal_end))
    return strip


def implant_box(strip):
    """pSD a PMOS strip needs (its Activ and gates enclosed)."""
    box = strip.box
    side = kit.rule("pSD_c")
    ends = kit.rule("pSD_i1" if strip.thick else "pSD_i")
    return db.Box(box.left - side, box.bottom - ends, box.right + side, box.top + ends)


def well_box(strip):
    """NWell a PMOS strip needs around its Activ."""
    grow = kit.rule("NW_c1" if strip.thick else "NW_c")
    return strip.box.enlarged(grow, grow)


def thick_box(strip):
    """ThickGateOx a thick-oxide strip needs around its Activ and gates."""
    box = strip.box
    side, ends = kit.rule("TGO_a"), kit.rule("TGO_c")
    return db.Box(box.left - side, box.bottom - ends, box.right + side, box.top + ends)


def well_tie(drawing, left, bottom, right, top):
    """An N+ tie inside an NWell: Activ, a column of contacts and Metal1 over it; returns the Metal1 box."""
    enclosure, size = kit.rule("Cnt_c"), kit.rule("Cnt_a")
    drawing.box("Activ.drawing", left, bottom, right, top)
    column = left + (right - left - size) // 2
    first, last = contact_column(drawing, column, bottom + enclosure, top - enclosure)
    end = kit.rule("M1_c1")
    return drawing.box("Metal1.drawing", column, first - end, column + size, last + end)


def tie_row(drawing, left, bottom, right, top):
    """An N+ tie inside an NWell with its contacts in a row along x and Metal1 over them; returns the Metal1 box."""
    enclosure, size, space = kit.rule("Cnt_c"), kit.rule("Cnt_a"), kit.rule("Cnt_b")
    drawing.box("Activ.drawing", left, bottom, right, top)
    count = contact_count(right - left - 2 * enclosure)
    if count < 1 or top - bottom < size + 2 * enclosure:
        raise DeviceError(f"no room for a tie contact in ({left}, {bottom}; {right}, {top})")
    used = count * size + (count - 1) * space
    start = left + (right - left - used) // 2
    start -= start % 5
    y = bottom + (top - bottom - size) // 2
    for number in range(count):
        x = start + number * (size + space)
        drawing.box("Cont.drawing", x, y, x + size, y + size)
    end = kit.rule("M1_c1")
    return drawing.box("Metal1.drawing", start - end, y, start + used + end, y + size)


def poly_contact(drawing, x, y):
    """A contact on GatPoly centred at (x, y), with its poly and Metal1 pads; returns the Metal1 box."""
    half = kit.rule("Cnt_a") // 2
    grow = kit.rule("Cnt_d")
    drawing.box("GatPoly.drawing", x - half - grow, y - half - grow, x + half + grow, y + half + grow)
    drawing.box("Cont.drawing", x - half, y - half, x + half, y + half)
    end = kit.rule("M1_c1")
    return drawing.box("Metal1.drawing", x - half - end, y - half, x + half + end, y + half)


def via1(drawing, x, y, m1_along="x", m2_along="y"):
    """A Via1 centred at (x, y) with Metal1 and Metal2 pads; each pad takes its endcap along the axis given."""
    half = kit.rule("V1_a") // 2
    drawing.box("Via1.drawing", x - half, y - half, x + half, y + half)
    for layer, along, end, side in (("Metal1.drawing", m1_along, kit.rule("V1_c1"), kit.rule("V1_c")),
                                    ("Metal2.drawing", m2_along, kit.rule("Vn_c1"), kit.rule("Vn_c"))):
        grow_x, grow_y = (end, side) if along == "x" else (side, end)
        drawing.box(layer, x - half - grow_x, y - half - grow_y, x + half + grow_x, y + half + grow_y)


def via_stack(drawing, x, y, low, high):
    """Vias from Metal`low` up to Metal`high` at (x, y), each metal with a pad of its least area, long along x."""
    size, end = kit.rule("Vn_a"), kit.rule("Vn_c1")
    half = size // 2
    long = kit.up(-(-kit.area_rule("Mn_d") // (size + 2 * end)))
    for level in range(low, high):
        drawing.box(f"Via{level}.drawing", x - half, y - half, x + half, y + half)
        for metal in (level, level + 1):
            drawing.box(f"Metal{metal}.drawing", x - long // 2, y - half - end, x + long // 2, y + half + end)
