import re

import pytest

from conftest import ROOT
from ovel import extract, kit, liberty, ngspice
from ovel.extract import ExtractError

CELL = "ovel_lsup_1"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
CDL = ROOT / "build" / "cells" / f"{CELL}.cdl"
CASES = ROOT / "tests" / "cases"
PORTS = {"A", "X", "VDD", "VDDH", "VSS"}


def devices(path):
    return [line for line in path.read_text().splitlines() if line.lower().startswith("x")]


def ports(path):
    return set(liberty.Netlist(path, CELL, {}).ports())


@pytest.fixture(scope="module")
def kpex_run(tmp_path_factory):
    return extract.extract(GDS, CELL, CDL, tmp_path_factory.mktemp("kpex"))


@pytest.fixture(scope="module")
def magic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(extract, "KPEX", folder / "missing" / "kpex")
        return extract.extract(GDS, CELL, CDL, folder)


def fake_kpex(folder, body):
    path = folder / "kpex"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


# ENGINES

def test_kpex_serves_the_built_cell(kpex_run):
    assert kpex_run.engine == "kpex"
    assert kpex_run.log.startswith("kpex extracted")
    assert ports(kpex_run.path) == PORTS
    assert "\\$" not in kpex_run.path.read_text()
    assert not [line for line in kpex_run.path.read_text().splitlines() if line.startswith("+")]


@pytest.mark.parametrize("run", ["kpex_run", "magic_run"])
def test_every_device_is_post_layout(request, run):
    path = request.getfixturevalue(run).path
    found = devices(path)
    assert found
    for line in found:
        if " cap_cmim " in f" {line} ":
            continue
        assert line.split()[-1] == "pre_layout=0"
        assert line.count("pre_layout") == 1
    assert extract.wiring_capacitance(path) > 0


def test_magic_serves_when_kpex_is_missing(magic_run):
    assert magic_run.engine == "magic"
    assert "Magic extracted" in magic_run.log
    assert "kpex is missing" in magic_run.log
    assert ports(magic_run.path) == PORTS


@pytest.mark.parametrize("body, said", [("echo broken >&2\nexit 2", "exited with status 2 (broken)"),
                                        ("exit 0", "kpex wrote no")])
def test_magic_serves_when_kpex_fails(tmp_path, monkeypatch, body, said):
    monkeypatch.setattr(extract, "KPEX", fake_kpex(tmp_path, body))
    found = extract.extract(GDS, CELL, CDL, tmp_path / "run")
    assert found.engine == "magic"
    assert said in found.log


def test_both_engines_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "KPEX", tmp_path / "missing" / "kpex")
    monkeypatch.setattr(extract, "MAGIC", "missing-magic")
    with pytest.raises(ExtractError, match="kpex is missing.*missing-magic is not on the PATH"):
        extract.extract(GDS, CELL, CDL, tmp_path)


def test_magic_script_error_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "KPEX", tmp_path / "missing" / "kpex")
    monkeypatch.setattr(extract, "magic_script", lambda gds, cell, netlist: "nosuchcommand\nquit -noprompt\n")
    with pytest.raises(ExtractError, match="Error parsing"):
        extract.extract(GDS, CELL, CDL, tmp_path)


# INPUTS

def test_missing_cell_raises_from_both(tmp_path):
    schematic = tmp_path / "nowhere.cdl"
    schematic.write_text(".subckt nowhere A X\n.ends nowhere\n")
    with pytest.raises(ExtractError, match="kpex failed.*Magic failed .*no cell nowhere"):
        extract.extract(GDS, "nowhere", schematic, tmp_path)


def test_garbled_gds_raises(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(ExtractError, match="kpex failed .*Magic failed .*no cell ovel_lsup_1 in .*garbled.gds"):
        extract.extract(gds, CELL, CDL, tmp_path / "run")


@pytest.mark.parametrize("which", ["gds", "schematic"])
def test_missing_input_raises(tmp_path, which):
    gds, schematic = (tmp_path / "none.gds", CDL) if which == "gds" else (GDS, tmp_path / "none.cdl")
    with pytest.raises(ExtractError, match=f"{tmp_path}/none.*: no such file"):
        extract.extract(gds, CELL, schematic, tmp_path)


def test_schematic_without_the_cell_raises(tmp_path):
    with pytest.raises(ExtractError, match=f"{re.escape(str(CASES))}/wiring.spice: no .subckt {CELL}"):
        extract.extract(GDS, CELL, CASES / "wiring.spice", tmp_path)


# NETLIST

def test_kpex_netlist_is_made_plain():
    text = extract.simulation_netlist(CASES / "kpex_raw.spice", "pair", ["A", "X", "VSS"], "kpex")
    assert text.splitlines()[2:] == [
        "X$1 net3 A VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06 pre_layout=0",
        "X$2 X net3 VSS VSS sg13_hv_nmos w=1e-06 l=6e-07 pre_layout=0",
        "Cext_1 net3 X 0.272588f",
        ".ENDS pair",
    ]


def test_renamed_net_that_exists_raises():
    with pytest.raises(ExtractError, match="kpex_clash.spice: net net3 exists already"):
        extract.simulation_netlist(CASES / "kpex_clash.spice", "pair", ["A", "X", "VSS"], "kpex")


def test_ports_other_than_the_schematic_raise():
    with pytest.raises(ExtractError, match="ports X A VSS of pair differ from the schematic's A X VDD"):
        extract.simulation_netlist(CASES / "kpex_raw.spice", "pair", ["A", "X", "VDD"], "kpex")


# WIRING

def test_wiring_capacitance_is_the_hand_sum():
    assert extract.wiring_capacitance(CASES / "wiring.spice") == pytest.approx(4.5, abs=1e-12)


@pytest.mark.parametrize("name, said", [("wiring_bad_value", "capacitance 1.5xf is not a number"),
                                        ("wiring_no_value", "is not 'name node node value'"),
                                        ("wiring_extra_word", "is not 'name node node value'"),
                                        ("missing", "no such file")])
def test_wiring_capacitance_of_a_bad_netlist_raises(name, said):
    with pytest.raises(ExtractError, match=f"{name}.spice: .*{re.escape(said)}"):
        extract.wiring_capacitance(CASES / f"{name}.spice")


# SIMULATION

def simulated(extraction, folder):
    corner = ngspice.corners()["tt"]
    netlist = liberty.Netlist(extraction.path, CELL, {pin: pin for pin in PORTS})
    deck = "\n".join([
        f"* {CELL} from {extraction.engine}, A up and down",
        ngspice.header(corner).rstrip(),
        f".include {extraction.path}",
        liberty.instance(netlist),
        f"vVDD VDD 0 {corner.vdd:g}",
        f"vVDDH VDDH 0 {corner.vddh:g}",
        "vVSS VSS 0 0",
        f"vA A 0 pwl(0 0 1n 0 1.05n {corner.vdd:g} 3n {corner.vdd:g} 3.05n 0)",
        ".tran 2p 6n",
        ".measure tran high find v(X) at=2.9n",
        ".measure tran low find v(X) at=5.9n",
        f".measure tran rise trig v(A) val={corner.vdd / 2:g} rise=1 targ v(X) val={corner.vddh / 2:g} rise=1",
        f".measure tran fall trig v(A) val={corner.vdd / 2:g} fall=1 targ v(X) val={corner.vddh / 2:g} fall=1",
        ".end",
    ]) + "\n"
    printed = ngspice.values(ngspice.run(deck, folder, extraction.engine))
    return {name: printed[name][0] for name in ("high", "low", "rise", "fall")}, corner


def mim_capacitance(path):
    """fF of the cap_cmim instances of a netlist at the kit's typical capacitance per um2."""
    per_area = float(re.search(r"^\.LIB cap_typ\s.*?cap_carea\s*=\s*(\S+)", kit.tech_path(
        "ngspice", "models", "cornerCAP.lib").read_text(), re.S | re.M | re.I)[1]) * 1e15
    total = 0.0
    for line in devices(path):
        if " cap_cmim " in f" {line} ":
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            total += float(sizes["w"]) * float(sizes["l"]) * per_area
    return total


def test_mims_count_at_the_kits_capacitance_per_area(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text("X1 p1 d1 cap_cmim l=5.5u w=5.5u\nX2 p2 d2 cap_cmim w=2u l=3u\nX3 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    assert mim_capacitance(path) == pytest.approx(1.5 * (5.5 * 5.5 + 2 * 3))


def test_both_engines_simulate_and_agree_on_wiring(tmp_path, kpex_run, magic_run):
    totals = {}
    for extraction in (kpex_run, magic_run):
        found, corner = simulated(extraction, tmp_path / extraction.engine)
        assert found["high"] > 0.95 * corner.vddh
        assert found["low"] < 0.05 * corner.vddh
        assert 0 < found["rise"] < 1e-9 and 0 < found["fall"] < 1e-9
        # kpex writes each MIM as a plate-to-plate capacitance and Magic as a cap_cmim, so Magic's MIMs are added at the
        # kit's typical capacitance per area
        totals[extraction.engine] = extract.wiring_capacitance(extraction.path) + mim_capacitance(extraction.path)
        print(f"{extraction.engine}: {totals[extraction.engine]:.3f} fF, rise {found['rise'] * 1e12:.1f} ps, "
              f"fall {found['fall'] * 1e12:.1f} ps")
    assert max(totals.values()) < 2 * min(totals.values())
