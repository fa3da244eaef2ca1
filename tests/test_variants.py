import re

import pytest

from conftest import ROOT, kit_run
from ovel import kit, library, lsup, schematic, sizing
from ovel.devices import DeviceError

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("case", ["ovel_lsup_1_small", "ovel_lsup_1_long", "ovel_lsup_1_tall_contacts"])
def test_other_sizings_pass_the_kits_drc_and_lvs(tmp_path, case):
    size = sizing.load(CASES / f"{case}.yaml")
    layout, cell = lsup.build(size)
    gds = tmp_path / "ovel_lsup_1.gds"
    layout.write(str(gds))
    netlist = tmp_path / "ovel_lsup_1.cdl"
    netlist.write_text(schematic.cdl(schematic.fill(library.template_path("ovel_lsup_1"), size)))

    code, log = kit_run(kit.tech_path("klayout", "tech", "drc", "run_drc.py"),
                        [f"--path={gds}", "--topcell=ovel_lsup_1", f"--run_dir={tmp_path / 'drc'}", "--mp=2",
                         "--no_density"], tmp_path)
    assert "No DRC violations" in log, re.findall(r"Violated rules.*", log) or log[-2000:]

    code, log = kit_run(kit.tech_path("klayout", "tech", "lvs", "run_lvs.py"),
                        [f"--layout={gds}", f"--netlist={netlist}", "--topcell=ovel_lsup_1",
                         f"--run_dir={tmp_path / 'lvs'}", "--run_mode=deep"], tmp_path)
    assert code == 0 and "Netlists match" in log, log[-2000:]


def test_input_too_wide_for_pin_a_is_refused_with_the_file_named():
    with pytest.raises(DeviceError, match="ovel_lsup_1_wide_input.yaml: no room for pin A"):
        lsup.build(sizing.load(CASES / "ovel_lsup_1_wide_input.yaml"))


def test_cdl_turns_only_kit_devices_into_m_elements():
    text = "xinn AB A VSS VSS sg13_lv_nmos w=1u l=0.13u\nxsub A B ovel_other\n"
    assert schematic.cdl(text) == "Minn AB A VSS VSS sg13_lv_nmos w=1u l=0.13u\nxsub A B ovel_other\n"
