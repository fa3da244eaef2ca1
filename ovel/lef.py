from decimal import Decimal
from pathlib import Path

import klayout.db as db

from ovel import frame, kit

PIN_METALS = ("Metal1", "Metal2")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")   # names as in the kit's tech LEF
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG")


class LefError(ValueError):
    pass


def read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: not readable as a layout ({error})") from None
    if not layout.has_cell(cell_name):
        raise LefError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def region(layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return []
    found = [(text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each()]
    return sorted(found)


def boundary(layout, cell):
    shapes = region(layout, cell, "prBoundary.boundary")
    if shapes.is_empty():
        raise LefError(f"{cell.name}: no prBoundary.boundary shape")
    if shapes.count() != 1 or not shapes.is_box():
        raise LefError(f"{cell.name}: the prBoundary.boundary is not one rectangle")
    box = shapes.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: the prBoundary.boundary {box} does not start at the origin")
    if box.height() != frame.HEIGHT or box.width() % frame.SITE_WIDTH:
        raise LefError(f"{cell.name}: the prBoundary.boundary {box.width()} x {box.height()} nm is not a whole "
                       f"number of {frame.SITE} sites ({frame.SITE_WIDTH} x {frame.HEIGHT} nm)")
    return box


def microns(nm):
    sign = "-" if nm < 0 else ""
    whole, part = divmod(abs(nm), 1000)
    return f"{sign}{whole}.{part:03d}".rstrip("0").rstrip(".")


def rectangles(shapes, where):
    """The shapes as sorted boxes on the kit's grid."""
    grid = kit.rule("grid")
    boxes = []
    for piece in shapes.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise LefError(f"{where}: {piece} is not rectilinear and has no LEF RECT")
        box = piece.bbox()
        if any(value % grid for value in (box.left, box.bottom, box.right, box.top)):
            raise LefError(f"{where}: {box} is off the {grid} nm grid")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def rect_line(box):
    return f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"


def pin_shapes(layout, cell, ports):
    """{port: {metal: Region}} of the pin-layer shapes that each port's labels touch."""
    found = {name: {} for name in ports}
    for metal in PIN_METALS:
        pins = list(region(layout, cell, f"{metal}.pin").each())
        owners = {}
        for name, x, y in labels(layout, cell, f"{metal}.text"):
            if name not in ports:
                raise LefError(f"{cell.name}: label {name} on {metal}.text at ({x}, {y}) nm is not a port of the cell")
            under = [number for number, polygon in enumerate(pins) if polygon.inside(db.Point(x, y))]
            if not under:
                raise LefError(f"{cell.name}: port {name} has no {metal}.pin shape under its label at ({x}, {y}) nm")
            for number in under:
                owner = owners.setdefault(number, name)
                if owner != name:
                    raise LefError(f"{cell.name}: ports {owner} and {name} are labelled on one {metal}.pin shape "
                                   f"{pins[number].bbox()}")

        for number, polygon in enumerate(pins):
            if number not in owners:
                raise LefError(f"{cell.name}: the {metal}.pin shape {polygon.bbox()} has no port label")

        # pin shapes over drawn metal
        drawn = region(layout, cell, f"{metal}.drawing")
        for number, name in sorted(owners.items()):
            shapes = found[name].setdefault(metal, db.Region())
            shapes.insert(pins[number])
            bare = db.Region(pins[number]) - drawn
            if not bare.is_empty():
                raise LefError(f"{cell.name}: port {name} has {metal}.pin at {bare.bbox()} without "
                               f"{metal}.drawing under it")

    for name in ports:
        if not found[name]:
            raise LefError(f"{cell.name}: port {name} has no label on Metal1.text or Metal2.text")
    return found


def check_ports(cell_name, ports):
    if not ports:
        raise LefError(f"{cell_name}: no ports given")
    for name, (direction, use) in ports.items():
        if direction not in DIRECTIONS:
            raise LefError(f"{cell_name}: port {name} has direction {direction}, not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"{cell_name}: port {name} has use {use}, not one of {', '.join(USES)}")


def macro(layout, cell, ports):
    """The MACRO of a cell as LEF lines."""
    check_ports(cell.name, ports)
    box = boundary(layout, cell)
    pins = pin_shapes(layout, cell, ports)
    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {microns(box.width())} BY {microns(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {frame.SITE} ;",
    ]

    # PINS
    for name, (direction, use) in ports.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in PIN_METALS:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {rect_line(piece)}"
                          for piece in rectangles(pins[name][metal], f"{cell.name}: port {name} on {metal}.pin")]
        lines += ["    END", f"  END {name}"]

    # OBSTRUCTIONS
    # Pins are cut out of the drawn metal so that routers can reach them.
    obstruction = []
    for metal in METALS:
        metal_pins = db.Region()
        for name in ports:
            metal_pins += pins[name].get(metal, db.Region())
        blocked = region(layout, cell, f"{metal}.drawing") - metal_pins
        if not blocked.is_empty():
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      {rect_line(piece)}"
                            for piece in rectangles(blocked, f"{cell.name}: {metal}.drawing")]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines.append(f"END {cell.name}")
    return lines


def write(gds_path, cell_name, ports, out_path):
    """Write the LEF abstract of one cell of a layout."""
    layout, cell = read_cell(gds_path, cell_name)
    lines = [
        f"# Generated by ovel/lef.py from the layout of {cell_name} in {Path(gds_path).name}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        *macro(layout, cell, ports),
        "",
        "END LIBRARY",
    ]
    Path(out_path).write_text("\n".join(lines) + "\n")


# READING OBSTRUCTIONS

def nanometres(word):
    value = Decimal(word) * 1000
    if not value.is_finite() or value != value.to_integral_value():
        raise ValueError(word)
    return int(value)


def obstructions(path, cell_name):
    """{layer: [(left, bottom, right, top)]} in nm from the OBS of one MACRO of a LEF file.

    Only the LAYER and RECT lines that write() puts in an OBS are read, and anything else there
    fails, so that a shape the reader does not know is never left out.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise LefError(f"{path}: no such LEF file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: not readable ({error})") from None

    found, inside, blocked, layer = {}, False, False, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not inside:
            inside = words == ["MACRO", cell_name]
            continue
        if words == ["END", cell_name]:
            if blocked:
                raise LefError(f"{path}:{number}: MACRO {cell_name} ends inside its OBS")
            return found
        if not blocked:
            blocked = words == ["OBS"]
            continue

        if words == ["END"]:
            blocked, layer = False, None
        elif len(words) == 3 and words[0] == "LAYER" and words[2] == ";":
            layer = words[1]
        elif len(words) == 6 and words[0] == "RECT" and words[5] == ";" and layer is not None:
            try:
                left, bottom, right, top = map(nanometres, words[1:5])
            except (ArithmeticError, ValueError):
                raise LefError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            box = (min(left, right), min(bottom, top), max(left, right), max(bottom, top))
            found.setdefault(layer, []).append(box)
        else:
            raise LefError(f"{path}:{number}: cannot read '{line.strip()}' in the OBS of {cell_name}")
    if inside:
        raise LefError(f"{path}: MACRO {cell_name} has no END")
    raise LefError(f"{path}: no MACRO {cell_name}")
