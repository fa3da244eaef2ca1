import re

import pytest

from conftest import ROOT, kit_run
from ovel import kit, library, lsup, schematic, sizing
from ovel.devices import DeviceError

CASES = ROOT / "tests" / "cases"


def listed_miss(reason):
    # Only a failed check counts as the miss. A refusal added later, or a run without a verdict, fails the test.
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss: {reason}")


VARIANTS = ["ovel_lsup_1_small", "ovel_lsup_1_long", "ovel_lsup_1_tall_contacts", "ovel_lsup_1_fingers_few",
            "ovel_lsup_1_fingers_many", "ovel_lsup_1_output_wide"]


@pytest.mark.parametrize("case", VARIANTS)
def test_other_sizings_pass_the_kits_drc_and_lvs(tmp_path, case):
    size = sizing.load(CASES / f"{case}.yaml")
    layout, cell = lsup.build(size)
    gds = tmp_path / "ovel_lsup_1.gds"
    layout.write(str(gds))
    netlist = tmp_path / "ovel_lsup_1.cdl"
    netlist.write_text(schematic.cdl(schematic.fill(library.template_path("ovel_lsup_1"), size)))
    failures = []

    # DRC
    code, log = kit_run(kit.tech_path("klayout", "tech", "drc", "run_drc.py"),
                        [f"--path={gds}", "--topcell=ovel_lsup_1", f"--run_dir={tmp_path / 'drc'}", "--mp=2",
                         "--no_density"], tmp_path)
    if "No DRC violations" not in log:
        violated = re.findall(r"Violated rules.*", log)
        if not violated:
            raise RuntimeError(f"the kit's DRC gave no verdict:\n{log[-2000:]}")
        failures.append(" ".join(violated))

    # LVS
    code, log = kit_run(kit.tech_path("klayout", "tech", "lvs", "run_lvs.py"),
                        [f"--layout={gds}", f"--netlist={netlist}", "--topcell=ovel_lsup_1",
                         f"--run_dir={tmp_path / 'lvs'}", "--run_mode=deep"], tmp_path)
    if code != 0 or "Netlists match" not in log:
        if "Netlists don't match" not in log:
            raise RuntimeError(f"the kit's LVS gave no verdict:\n{log[-2000:]}")
        failures.append(f"LVS: {log[-2000:]}")
    assert not failures, "\n".join(failures)


@pytest.mark.parametrize("case, reason", [
    ("ovel_lsup_1_wide_input", "input_p.w per finger exceeds the 1240 nm between the VDD band edge"),
    ("ovel_lsup_1_tall_output", "out_p.w per finger leaves no room for its gate contact"),
])
def test_sizing_the_generator_cannot_draw_is_refused_with_the_file_named(case, reason):
    with pytest.raises(DeviceError, match=f"{case}.yaml: .*{reason}"):
        lsup.build(sizing.load(CASES / f"{case}.yaml"))


def start_with(changes):
    """The start sizing with some devices at (fingers, width per finger in nm)."""
    chosen = sizing.load(library.sizing_path("ovel_lsup_1"))
    for name, (count, width) in changes.items():
        chosen["devices"][name].update(fingers=count, w=count * width)
    return chosen


@pytest.mark.parametrize("device, count, least, others, reason", [
    ("pull_n", 4, 1090, {}, "Gat.b notch between the AB bar and the AB contact's poly pad"),
    ("out_p", 5, 490, {}, "gate contact within M1.b of the Via1 pads on the XP track"),
    ("floor_p", 2, 300, {}, "floor_p: .* leaves no room for a contact"),
    ("out_cas_p", 3, 300, {"out_p": (5, 760)}, "out_cas_p: .* leaves no room for a contact"),
    ("rest_p", 1, 300, {}, "rest_p: .* leaves no room for a contact"),
    ("out_pre_p", 1, 300, {}, "out_pre_p: .* leaves no room for a contact"),
    ("out_rest_p", 1, 300, {}, "out_rest_p: .* leaves no room for a contact"),
])
def test_one_step_under_each_least_width_is_refused(device, count, least, others, reason):
    lsup.build(start_with({**others, device: (count, least)}))
    with pytest.raises(DeviceError, match=f"sizing.yaml: .*{reason}"):
        lsup.build(start_with({**others, device: (count, least - 10)}))


@pytest.mark.parametrize("device, drawn, refused, others, reason", [
    ("pull_n", 2, 3, {}, "pull_n must have an even number of fingers"),
    ("floor_p", 2, 4, {}, "floor_p must have two fingers"),
    ("latch_p", 1, 2, {}, "latch_p must have one finger"),
    ("out_pre_p", 1, 2, {}, "out_pre_p must have one finger"),
    ("out_rest_p", 1, 2, {}, "out_rest_p must have one finger"),
    ("out_n", 10, 11, {"pull_n": (4, 1250)}, "cas_n end their ThickGateOx 610 nm under a thick PMOS row's"),
    ("out_cas_n", 5, 6, {"pull_n": (6, 1250), "cas_n": (5, 2000)}, "the NMOS cascodes sit so far right that the D1 "
                                                                     "and D2 tracks"),
    # The XP rest switch's island moves the cascodes 3.8 um right, so eight pull_n fingers no longer draw
    pytest.param("out_n", 10, 11, {"pull_n": (8, 1250)}, "cas_n end their ThickGateOx 610 nm under a thick PMOS row's",
                 marks=pytest.mark.xfail(strict=True, raises=DeviceError,
                                         reason="pull_n at eight fingers is refused since the XP rest island")),
    pytest.param("out_cas_n", 7, 8, {"pull_n": (8, 1250), "cas_n": (5, 2000)}, "the NMOS cascodes sit so far right "
                 "that the D1 and D2 tracks",
                 marks=pytest.mark.xfail(strict=True, raises=DeviceError,
                                         reason="pull_n at eight fingers is refused since the XP rest island")),
])
def test_one_finger_past_each_drawn_count_is_refused(device, drawn, refused, others, reason):
    width = lsup.fingers(start_with({}), device)[0][0]
    lsup.build(start_with({**others, device: (drawn, width)}))
    with pytest.raises(DeviceError, match=f"sizing.yaml: {reason}"):
        lsup.build(start_with({**others, device: (refused, width)}))


@pytest.mark.parametrize("device, count, greatest, others, reason", [
    ("out_n", 3, 1200, {}, "pull_n.w or out_n.w per finger is too tall for the AB contact row"),
    ("out_cas_n", 4, 2330, {}, "out_cas_n.w per finger brings its XN columns within M1.b of the X bar"),
    ("out_cas_n", 6, 2090, {}, "out_cas_n end their ThickGateOx 860 nm under a thick PMOS row's, .* under TGO.f"),
    ("pull_n", 4, 1270, {"out_n": (1, 300)}, "pull_n.w per finger brings its Activ within Gat.d or Cnt.e of the AB "
                                             "contact"),
])
def test_one_step_over_each_greatest_width_of_the_output_pull_down_is_refused(device, count, greatest, others, reason):
    lsup.build(start_with({**others, device: (count, greatest)}))
    with pytest.raises(DeviceError, match=f"sizing.yaml: {reason}"):
        lsup.build(start_with({**others, device: (count, greatest + 10)}))


@pytest.mark.parametrize("device, greatest, reason", [
    ("pre_p", 500, "pre_p.w leaves no room for the XN precharge above it"),
    ("out_pre_p", 500, "out_pre_p.w exceeds the 500 nm between the second precharge and the VDD rail's tie"),
    ("out_rest_p", 360, "out_rest_p.w brings its NWell island within NW.b1 of the VDDH well above it"),
])
def test_one_step_over_each_greatest_width_of_the_precharges_and_the_xp_rest_is_refused(device, greatest, reason):
    lsup.build(start_with({device: (1, greatest)}))
    with pytest.raises(DeviceError, match=f"sizing.yaml: {reason}"):
        lsup.build(start_with({device: (1, greatest + 10)}))


@pytest.mark.parametrize("length, refused", [(130, False), (140, True), (120, True)])
def test_xn_precharge_off_the_precharge_length_is_refused(length, refused):
    size = start_with({})
    size["devices"]["out_pre_p"]["l"] = length
    if not refused:
        lsup.build(size)
        return
    with pytest.raises(DeviceError, match="sizing.yaml: out_pre_p.l must equal pre_p.l"):
        lsup.build(size)


@pytest.mark.parametrize("count", [1, 3])
def test_one_step_over_the_rest_switchs_greatest_width_is_refused(count):
    lsup.build(start_with({"rest_p": (count, 1035)}))
    with pytest.raises(DeviceError, match="sizing.yaml: rest_p.w per finger brings the N\\+ tie above the rest switch "
                                          "within M1.b of the X bar"):
        lsup.build(start_with({"rest_p": (count, 1040)}))


def test_cdl_turns_only_kit_devices_into_m_elements():
    text = "xinn AB A VSS VSS sg13_lv_nmos w=1u l=0.13u\nxsub A B ovel_other\n"
    assert schematic.cdl(text) == "Minn AB A VSS VSS sg13_lv_nmos w=1u l=0.13u\nxsub A B ovel_other\n"


def test_cdl_turns_two_net_mims_into_c_elements():
    odd = "xodd P1 D1 VSS cap_cmim w=5.5u l=5.5u\nxlone P1 cap_cmim w=5.5u l=5.5u\n"
    assert schematic.cdl("xkick1 P1 D1 cap_cmim w=5.5u l=5.5u\n" + odd) == "Ckick1 P1 D1 cap_cmim w=5.5u l=5.5u\n" + odd
