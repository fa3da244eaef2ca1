import klayout.db as db
import pytest

from ovel import frame
from ovel.devices import DeviceError, check_size, draw_strip


def strip(model, length, widths):
    layout, cell, drawing = frame.new_cell("probe")
    draw_strip(drawing, model, length, widths, 0, 0)
    return layout, cell


def test_thick_nmos_just_short_is_refused():
    with pytest.raises(DeviceError, match="0.59 um is shorter than 0.6 um"):
        strip("sg13_hv_nmos", 590, [1000])


def test_thick_nmos_at_the_stated_length_is_drawn():
    layout, cell = strip("sg13_hv_nmos", 600, [1000])
    gates = db.Region(cell.shapes(layout.layer(5, 0)))
    assert [box.width() for box in (polygon.bbox() for polygon in gates.each())] == [600]


def test_thick_pmos_limits():
    with pytest.raises(DeviceError, match="shorter than 0.5 um"):
        check_size("sg13_hv_pmos", 1000, 495)
    check_size("sg13_hv_pmos", 1000, 500)


def test_thin_device_below_the_drawing_rule_is_refused():
    with pytest.raises(DeviceError, match="below the drawing rule"):
        check_size("sg13_lv_nmos", 1000, 125)
    check_size("sg13_lv_nmos", 1000, 130)


def test_width_without_room_for_a_contact_is_refused():
    with pytest.raises(DeviceError, match="no room for a contact"):
        check_size("sg13_hv_nmos", 295, 600)
    check_size("sg13_hv_nmos", 300, 600)


def test_off_grid_size_is_refused():
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        check_size("sg13_lv_pmos", 1002, 130)


def test_unknown_model_is_refused():
    with pytest.raises(DeviceError, match="unknown device model"):
        check_size("nokit_nmos", 1000, 130)


def test_strip_with_unequal_fingers_keeps_the_taller_activ_off_the_next_gate():
    layout, cell = strip("sg13_hv_nmos", 600, [1800, 1000])
    activ = db.Region(cell.shapes(layout.layer(1, 0))).merged()
    gates = db.Region(cell.shapes(layout.layer(5, 0)))
    second = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)[1]
    above_short = db.Region(db.Box(second.left, 1000, second.right, 1800))
    assert (activ & above_short).is_empty()
    assert activ.space_check(1).is_empty()
