import pytest

from ovel import library, lsup, schematic, sizing
from ovel.devices import DeviceError
from ovel.sizing import SizingError

GOOD = (library.sizing_path("ovel_lsup_1")).read_text()


def write(tmp_path, text):
    path = tmp_path / "sizing.yaml"
    path.write_text(text)
    return path


def edited(*changes):
    """The hand-sized start with each (old, new) swapped in; an old text it no longer holds fails the test."""
    text = GOOD
    for old, new in changes:
        assert text.count(old) == 1, f"the sizing no longer holds {old!r} exactly once"
        text = text.replace(old, new)
    return text


def test_missing_file_names_the_file(tmp_path):
    with pytest.raises(SizingError, match="nothere.yaml: no such sizing file"):
        sizing.load(tmp_path / "nothere.yaml")


def test_garbled_yaml_names_the_file(tmp_path):
    path = write(tmp_path, "devices: {pull_n: [w: 1\n")
    with pytest.raises(SizingError, match="sizing.yaml: not readable as YAML"):
        sizing.load(path)


def test_missing_field_is_named(tmp_path):
    path = write(tmp_path, edited(("pull_n: {w: 4.92, l: 0.13, fingers: 4}", "pull_n: {w: 4.92, fingers: 4}")))
    with pytest.raises(SizingError, match=r"sizing.yaml: field 'devices.pull_n.l' is missing"):
        sizing.load(path)


def test_wrong_type_is_named(tmp_path):
    path = write(tmp_path, edited(("pull_n: {w: 4.92, l: 0.13,", "pull_n: {w: 4.92, l: wide,")))
    with pytest.raises(SizingError, match=r"field 'devices.pull_n.l' must be a positive number"):
        sizing.load(path)


def test_off_grid_width_is_named(tmp_path):
    path = write(tmp_path, edited(("w: 0.74", "w: 0.742")))
    with pytest.raises(SizingError, match=r"field 'devices.input_n.w' = 0.742 um is off the 5 nm grid"):
        sizing.load(path)


def test_missing_device_is_named(tmp_path):
    lines = GOOD.splitlines()
    kept = [line for line in lines if not line.strip().startswith("out_n:")]
    assert len(kept) == len(lines) - 1
    with pytest.raises(SizingError, match=r"field 'devices.out_n' is missing"):
        lsup.build(sizing.load(write(tmp_path, "\n".join(kept))))


@pytest.mark.parametrize("old, new, reason", [
    ("out_cas_p: {w: 5.76, l: 0.50, fingers: 3}", "out_cas_p: {w: 5.76, l: 0.50, fingers: 2}",
     "out_cas_p must have an odd number of fingers"),
    ("floor_p: {w: 3.8, l: 0.50, fingers: 2}", "floor_p: {w: 4.5, l: 0.50, fingers: 3}",
     "floor_p must have an even number of fingers"),
    ("  pre_p: {w: 0.5, l: 0.13, fingers: 1}", "  pre_p: {w: 1.0, l: 0.13, fingers: 2}", "pre_p must have one finger"),
    ("  pre_p: {w: 0.5, l: 0.13, fingers: 1}", "  pre_p: {w: 1.5, l: 0.13, fingers: 3}", "pre_p must have one finger"),
    ("kick: {w: 5.5, l: 5.5, fingers: 1}", "kick: {w: 5.5, l: 5.5, fingers: 5}", "kick must have one finger"),
], ids=["out_cas_p_even", "floor_p_odd", "pre_p_two", "pre_p_three", "kick_five"])
def test_fingers_the_generator_cannot_draw_are_named(tmp_path, old, new, reason):
    path = write(tmp_path, edited((old, new)))
    with pytest.raises(DeviceError, match=f"sizing.yaml: {reason}"):
        lsup.build(sizing.load(path))


@pytest.mark.parametrize("changes, least", [
    ([("cas_n: {w: 11.75, l: 0.60", "cas_n: {w: 11.75, l: 0.59")], "0.6 um"),
    ([("floor_p: {w: 3.8, l: 0.50", "floor_p: {w: 3.8, l: 0.49"),
      ("latch_p: {w: 0.5, l: 0.50", "latch_p: {w: 0.5, l: 0.49")], "0.5 um"),
    ([("rest_p: {w: 1.0, l: 0.50", "rest_p: {w: 1.0, l: 0.49")], "0.5 um"),
], ids=["hv_nmos", "hv_pmos", "rest_p"])
def test_thick_device_below_its_stated_length_is_refused(tmp_path, changes, least):
    path = write(tmp_path, edited(*changes))
    with pytest.raises(DeviceError, match=f"shorter than {least}"):
        lsup.build(sizing.load(path))


def test_schematic_takes_every_size_from_the_sizing(tmp_path):
    path = write(tmp_path, edited(("latch_p: {w: 0.5,", "latch_p: {w: 0.45,"),
                                  ("kick: {w: 5.5, l: 5.5,", "kick: {w: 5.0, l: 4.5,"),
                                  ("rest_p: {w: 1.0, l: 0.50, fingers: 1}", "rest_p: {w: 1.6, l: 0.50, fingers: 2}")))
    text = schematic.fill(library.template_path("ovel_lsup_1"), sizing.load(path))
    assert "xlatch1 P1 P2 VDDH VDDH sg13_hv_pmos w=0.45u l=0.5u ng=1" in text
    assert "xrest2 VDD D2 P2 P2 sg13_hv_pmos w=1.6u l=0.5u ng=2" in text
    assert "xkick1 P1 D1 cap_cmim w=5u l=4.5u" in text
    assert "xresto VDD X XP XP sg13_hv_pmos w=0.3u l=1u ng=1" in text
    assert ".param" not in text
