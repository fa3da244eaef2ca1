from pathlib import Path
from xml.sax.saxutils import escape

import klayout.db as db

from ovel import kit

SCALE = 50                    # px per um, a 9.6 um cell is 480 px wide

# PICTURE (nm)
MARGIN = 300
LEGEND_GAP = 400
LEGEND_WIDTH = 2300
KEY = 300                     # legend swatch side
KEY_PITCH = 400
FONT = 240
LABEL_FONT = 300
LINE = 20                     # outline width, 1 px
BAR = 1000                    # scale bar length

# LAYERS, bottom first: (layer, colour, fill opacity); outline-only layers have no opacity
LAYERS = (
    ("NWell.drawing", "#4f9a7c", 0.25),
    ("Activ.drawing", "#2ca02c", 0.4),
    ("ThickGateOx.drawing", "#b8860b", None),
    ("GatPoly.drawing", "#d62728", 0.5),
    ("Cont.drawing", "#222222", 0.8),
    ("Metal1.drawing", "#1f77b4", 0.35),
    ("Via1.drawing", "#6a3d9a", 0.85),
    ("Metal2.drawing", "#ff7f0e", 0.35),
)
BOUNDARY = "prBoundary.boundary"
LABEL_LAYERS = ("Metal1.text", "Metal1.label", "Metal1.pin", "Metal2.text", "Metal2.label", "Metal2.pin")


class PlotError(ValueError):
    pass


def read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise PlotError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"{path}: not readable as a layout ({error})") from None
    if not layout.has_cell(cell_name):
        raise PlotError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def shapes(layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    """Every (text, x, y) on the metal label layers, once each."""
    found = set()
    for name in LABEL_LAYERS:
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            found.update((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
    return sorted(found)


def um(hundredths):
    sign = "-" if hundredths < 0 else ""
    whole, part = divmod(abs(hundredths), 100)
    return f"{sign}{whole}.{part:02d}".rstrip("0").rstrip(".")


def size(nm):
    return um((nm + 5) // 10)


class Sheet:
    """Cell coordinates in nm to picture coordinates in 0.01 um, y pointing down."""

    def __init__(self, left, top):
        self.left, self.top = left, top

    def point(self, x, y):
        return (x - self.left + 5) // 10, (self.top - y + 5) // 10

    def x(self, x):
        return um(self.point(x, 0)[0])

    def y(self, y):
        return um(self.point(0, y)[1])

    def ring(self, points):
        """A closed path through the points, with H and V steps where the edge is straight."""
        steps, last = [], None
        for point in (self.point(point.x, point.y) for point in points):
            if point == last:
                continue
            x, y = point
            if last is None:
                steps.append(f"M{um(x)} {um(y)}")
            elif y == last[1]:
                steps.append(f"H{um(x)}")
            elif x == last[0]:
                steps.append(f"V{um(y)}")
            else:
                steps.append(f"L{um(x)} {um(y)}")
            last = point
        return "".join(steps) + "Z"

    def path(self, region):
        rings = []
        for polygon in region.each():
            rings.append(self.ring(polygon.each_point_hull()))
            rings += [self.ring(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        return "\n".join(sorted(rings))

    def box(self, left, bottom, right, top):
        return self.ring([db.Point(left, bottom), db.Point(right, bottom), db.Point(right, top), db.Point(left, top)])


def paint(colour, opacity):
    if opacity is None:
        return f'fill="none" stroke="{colour}" stroke-width="{size(2 * LINE)}" stroke-dasharray="{size(120)}"'
    return f'fill="{colour}" fill-opacity="{opacity}" stroke="{colour}" stroke-width="{size(LINE)}"'


def svg(gds_path, cell_name):
    """The layout of one cell of a GDS file as an SVG picture."""
    layout, cell = read_cell(gds_path, cell_name)
    boundary = shapes(layout, cell, BOUNDARY)
    if boundary.is_empty():
        raise PlotError(f"{gds_path}: cell {cell_name} has no {BOUNDARY} shape")
    drawn = [(name, colour, opacity, shapes(layout, cell, name)) for name, colour, opacity in LAYERS]
    drawn = [entry for entry in drawn if not entry[3].is_empty()]
    if not drawn:
        raise PlotError(f"{gds_path}: cell {cell_name} has none of the layers {', '.join(name for name, *_ in LAYERS)}")
    pins = labels(layout, cell)

    # PICTURE FRAME
    extent = boundary.bbox()
    for *_, region in drawn:
        extent += region.bbox()
    extent = extent.enlarged(MARGIN, MARGIN)
    keys = len(drawn) + 1
    height = max(extent.height(), keys * KEY_PITCH + 3 * KEY_PITCH)
    width = extent.width() + LEGEND_GAP + LEGEND_WIDTH
    sheet = Sheet(extent.left, extent.top)
    lines = [
        f"<!-- Generated by ovel/plot.py from the layout of {escape(cell_name)} in {escape(Path(gds_path).name)}; "
        "do not edit. -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{round(width * SCALE / 1000)}" '
        f'height="{round(height * SCALE / 1000)}" viewBox="0 0 {size(width)} {size(height)}">',
        f"<title>{escape(cell_name)}</title>",
        f'<rect width="{size(width)}" height="{size(height)}" fill="#ffffff"/>',
    ]

    # SHAPES
    for name, colour, opacity, region in drawn:
        lines.append(f'<path id="{name.split(".")[0]}" {paint(colour, opacity)} fill-rule="evenodd" d="'
                     f'{sheet.path(region)}"/>')
    lines.append(f'<path id="prBoundary" fill="none" stroke="#000000" stroke-width="{size(2 * LINE)}" '
                 f'd="{sheet.path(boundary)}"/>')

    # PIN LABELS
    # Each label is written twice, a white outline first and the plain text over it, because not every
    # renderer honours paint-order.
    text = f'font-family="sans-serif" font-weight="bold" font-size="{size(LABEL_FONT)}" text-anchor="middle"'
    drop = LABEL_FONT * 35 // 100
    places = [f'<text x="{sheet.x(x)}" y="{sheet.y(y - drop)}">{escape(string)}</text>' for string, x, y in pins]
    lines += [f'<g {text} fill="#ffffff" stroke="#ffffff" stroke-width="{size(80)}" stroke-linejoin="round">',
              *places, "</g>", f'<g {text} fill="#000000">', *places, "</g>"]

    # LEGEND
    left = extent.right + LEGEND_GAP
    lines.append(f'<g font-family="sans-serif" font-size="{size(FONT)}">')
    keyed = [(name, paint(colour, opacity)) for name, colour, opacity, _ in drawn]
    keyed.append((BOUNDARY, f'fill="none" stroke="#000000" stroke-width="{size(2 * LINE)}"'))
    for number, (name, style) in enumerate(keyed):
        top = extent.top - MARGIN - number * KEY_PITCH
        lines.append(f'<path {style} d="{sheet.box(left, top - KEY, left + KEY, top)}"/>')
        lines.append(f'<text x="{sheet.x(left + KEY + 150)}" y="{sheet.y(top - KEY + FONT * 15 // 100)}">'
                     f'{name.split(".")[0]}</text>')

    # SCALE BAR
    bottom = extent.top - height + MARGIN
    lines.append(f'<path fill="none" stroke="#000000" stroke-width="{size(2 * LINE)}" '
                 f'd="M{sheet.x(left)} {sheet.y(bottom + 100)}V{sheet.y(bottom)}H{sheet.x(left + BAR)}'
                 f'V{sheet.y(bottom + 100)}"/>')
    lines.append(f'<text x="{sheet.x(left + BAR // 2)}" y="{sheet.y(bottom + 160)}" text-anchor="middle">'
                 f"1 \u00b5m</text>")
    lines += ["</g>", "</svg>"]
    return "\n".join(lines) + "\n"


def write(gds_path, cell_name, out_path):
    """Write the SVG picture of one cell of a GDS file."""
    out = Path(out_path)
    text = svg(gds_path, cell_name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")

