import pytest

from ovel import library, lsup, schematic, sizing
from ovel.devices import DeviceError
from ovel.sizing import SizingError

GOOD = (library.sizing_path("ovel_lsup_1")).read_text()


def write(tmp_path, text):
    path = tmp_path / "sizing.yaml"
    path.write_text(text)
    return path


def test_missing_file_names_the_file(tmp_path):
    with pytest.raises(SizingError, match="nothere.yaml: no such sizing file"):
        sizing.load(tmp_path / "nothere.yaml")


def test_garbled_yaml_names_the_file(tmp_path):
    path = write(tmp_path, "devices: {pull_n: [w: 1\n")
    with pytest.raises(SizingError, match="sizing.yaml: not readable as YAML"):
        sizing.load(path)


def test_missing_field_is_named(tmp_path):
    path = write(tmp_path, GOOD.replace("pull_n: {w: 3.6, l: 0.60, fingers: 2}", "pull_n: {w: 3.6, fingers: 2}"))
    with pytest.raises(SizingError, match=r"sizing.yaml: field 'devices.pull_n.l' is missing"):
        sizing.load(path)


def test_wrong_type_is_named(tmp_path):
    path = write(tmp_path, GOOD.replace("l: 0.60, fingers: 2}", "l: wide, fingers: 2}", 1))
    with pytest.raises(SizingError, match=r"field 'devices.pull_n.l' must be a positive number"):
        sizing.load(path)


def test_off_grid_width_is_named(tmp_path):
    path = write(tmp_path, GOOD.replace("w: 0.74", "w: 0.742"))
    with pytest.raises(SizingError, match=r"field 'devices.input_n.w' = 0.742 um is off the 5 nm grid"):
        sizing.load(path)


def test_missing_device_is_named(tmp_path):
    text = "\n".join(line for line in GOOD.splitlines() if "out_n" not in line)
    with pytest.raises(SizingError, match=r"field 'devices.out_n' is missing"):
        lsup.build(sizing.load(write(tmp_path, text)))


def test_fingers_the_generator_cannot_draw_are_named(tmp_path):
    path = write(tmp_path, GOOD.replace("pull_n: {w: 3.6, l: 0.60, fingers: 2}", "pull_n: {w: 3.6, l: 0.60, fingers: 3}"))
    with pytest.raises(DeviceError, match=r"field 'devices.pull_n.fingers' must be 2"):
        lsup.build(sizing.load(path))


def test_thick_device_below_its_stated_length_is_refused(tmp_path):
    path = write(tmp_path, GOOD.replace("pull_n: {w: 3.6, l: 0.60", "pull_n: {w: 3.6, l: 0.59").replace(
        "out_n: {w: 1.0, l: 0.60", "out_n: {w: 1.0, l: 0.59"))
    with pytest.raises(DeviceError, match="shorter than 0.6 um"):
        lsup.build(sizing.load(path))


def test_schematic_takes_every_size_from_the_sizing(tmp_path):
    path = write(tmp_path, GOOD.replace("latch_p: {w: 0.30", "latch_p: {w: 0.35"))
    text = schematic.fill(library.template_path("ovel_lsup_1"), sizing.load(path))
    assert "xlatch1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.35u l=0.5u ng=1" in text
    assert ".param" not in text
