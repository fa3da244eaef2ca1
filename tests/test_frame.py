import itertools

import klayout.db as db
import pytest

from ovel import frame, kit
from ovel.frame import BAR_CLEAR, HEIGHT, RAIL, ROW, SITE_WIDTH, TRACK_X, TRACK_Y, FrameError


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def test_width_is_whole_sites_and_height_is_two_rows(lsup_cell):
    layout, cell = lsup_cell
    boundary = region(layout, cell, "prBoundary.boundary").bbox()
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary.width() % SITE_WIDTH == 0
    assert boundary.height() == HEIGHT == 2 * 3780


def test_rails_span_the_cell_on_their_rows(lsup_cell):
    layout, cell = lsup_cell
    width = region(layout, cell, "prBoundary.boundary").bbox().width()
    pins = region(layout, cell, "Metal1.pin")
    for y in (0, ROW, HEIGHT):
        rail = db.Region(db.Box(0, y - RAIL // 2, width, y + RAIL // 2))
        assert (rail - pins).is_empty(), f"rail at y = {y} nm is not whole"


def test_every_shape_is_on_the_grid(lsup_cell):
    layout, cell = lsup_cell
    grid = kit.rule("grid")
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                assert point.x % grid == 0 and point.y % grid == 0, f"{layout.get_info(index)} {shape}"


def reachable(pin, axis):
    """Track positions whose Via1 with its Metal1 enclosure fits inside the pin."""
    half = kit.rule("V1_a") // 2
    if axis == "x":
        end, side = kit.rule("V1_c1"), kit.rule("V1_c")
        return [x for x in range(0, pin.right + 1, TRACK_X)
                if pin.left <= x - half - end and x + half + end <= pin.right
                and pin.bottom <= pin.center().y - half - side and pin.center().y + half + side <= pin.top]
    return [y for y in range(0, pin.top + 1, TRACK_Y) if pin.bottom <= y - half and y + half <= pin.top]


@pytest.mark.parametrize("port", ["A", "X"])
def test_signal_pins_reach_two_metal2_tracks_and_one_metal1_track(lsup_cell, port):
    layout, cell = lsup_cell
    texts = [shape for shape in cell.shapes(layout.layer(*kit.layer("Metal1.text"))).each() if shape.text_string == port]
    assert len(texts) == 1
    spot = texts[0].text_pos
    pins = [polygon.bbox() for polygon in region(layout, cell, "Metal1.pin").each() if polygon.bbox().contains(spot)]
    assert len(pins) == 1
    assert len(reachable(pins[0], "x")) >= 2
    assert len(reachable(pins[0], "y")) >= 1


def test_vddh_bar_is_on_a_track_and_clear_of_every_rail(lsup_cell):
    layout, cell = lsup_cell
    bar = region(layout, cell, "Metal2.pin")
    assert bar.count() == 1
    assert bar.bbox().center().x % TRACK_X == 0
    metal2 = region(layout, cell, "Metal2.drawing")
    width = cell.bbox().width()
    for y in (0, ROW, HEIGHT):
        keep_out = db.Region(db.Box(-1000, y - BAR_CLEAR + 1, width + 1000, y + BAR_CLEAR - 1))
        assert (metal2 & keep_out).is_empty(), f"Metal2 within {BAR_CLEAR} nm of the rail at y = {y} nm"


def test_thick_oxide_and_vddh_well_stay_inside(lsup_cell):
    layout, cell = lsup_cell
    boundary = region(layout, cell, "prBoundary.boundary").bbox()
    assert region(layout, cell, "ThickGateOx.drawing").bbox().inside(boundary)
    wells = region(layout, cell, "NWell.drawing")
    inside = [polygon.bbox() for polygon in wells.each() if polygon.bbox().inside(boundary)]
    # The VDDH well under the bar and the islands of the two rest switches and of the XP rest, each at its own potential
    assert len(inside) == 4
    bar = region(layout, cell, "Metal2.pin").bbox()
    assert sum(well.contains(bar.center()) for well in inside) == 1
    for well in inside:
        assert well.left >= frame.side_clearance() and boundary.right - well.right >= frame.side_clearance()
    pieces = [polygon for polygon in wells.each() if not polygon.bbox().inside(boundary)]
    assert len(pieces) == 2
    for one, two in itertools.combinations(inside, 2):
        assert db.Region(one).separation_check(db.Region(two), kit.rule("NW_b1")).is_empty()
    for well in inside:
        for piece in pieces:
            assert db.Region(well).separation_check(db.Region(piece), kit.rule("NW_b1")).is_empty()


def test_thick_oxide_clears_every_side_by_half_tgo_e(lsup_cell):
    layout, cell = lsup_cell
    boundary = region(layout, cell, "prBoundary.boundary").bbox()
    oxide = region(layout, cell, "ThickGateOx.drawing").bbox()
    assert min(oxide.left, oxide.bottom, boundary.right - oxide.right, HEIGHT - oxide.top) >= 430


@pytest.mark.parametrize("left, bottom, right, top", [(425, 430, 9170, 7130), (430, 425, 9170, 7130),
                                                      (430, 430, 9175, 7130), (430, 430, 9170, 7135)])
def test_thick_oxide_just_inside_a_side_is_refused(left, bottom, right, top):
    with pytest.raises(FrameError, match="closer than 430 nm to a side"):
        frame.check_oxide(db.Region(db.Box(left, bottom, right, top)), 9600, "probe")
    frame.check_oxide(db.Region(db.Box(430, 430, 9170, 7130)), 9600, "probe")


def well_case(gap_to_piece, gap_to_side):
    width = 10560
    piece = db.Box(-240, 1750, 1320, 5810)
    well = db.Box(1320 + gap_to_piece, 3580, width - gap_to_side, 7170)
    frame.check_vddh_well(well, width, [piece], "probe")


def test_vddh_well_just_inside_nw_b1_of_a_vdd_piece_is_refused():
    with pytest.raises(FrameError, match="under NW.b1"):
        well_case(1795, 2500)
    well_case(1800, 2500)


def test_vddh_well_just_inside_the_side_clearance_is_refused():
    with pytest.raises(FrameError, match="closer than 2040 nm to a cell side"):
        well_case(1900, 2035)
    well_case(1900, 2040)


def test_width_off_the_site_is_refused():
    layout, cell, drawing = frame.new_cell("probe")
    with pytest.raises(FrameError, match="not a whole number"):
        frame.draw_frame(drawing, 1000, "probe")


def test_rail_tie_contacts_sit_on_the_kit_pitch(lsup_cell):
    layout, cell = lsup_cell
    contacts = db.Region(cell.shapes(layout.layer(*kit.layer("Cont.drawing"))))
    under_rails = [polygon.bbox() for polygon in contacts.each()
                   if any(abs(polygon.bbox().center().y - y) < RAIL // 2 for y in (0, ROW, HEIGHT))]
    assert under_rails
    assert all(box.center().x % SITE_WIDTH == SITE_WIDTH // 2 for box in under_rails)


def test_pin_reach_covers_two_tracks():
    assert frame.pin_reach(7980) == 8640 + 145
    assert frame.pin_reach(8015) == 8640 + 145
    assert frame.pin_reach(8020) == 9120 + 145
