import importlib.util
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from ovel import datasheet, liberty, ngspice, stress

CASES = ROOT / "tests" / "cases" / "stress"
TABLE = tomllib.loads((ROOT / "limits" / "devices.toml").read_text())
ROWS = [row["name"] for row in TABLE["row"]]
GATE_AT_3V = {"d": 0.0, "g": 3.0, "s": 0.0, "b": 0.0}   # the length cases' nodes

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


def waveform(tmp_path, levels=GATE_AT_3V, edit=None):
    """The cases' waveforms are written here, never committed; edit changes the text first."""
    text = make_cases.raw(levels)
    path = tmp_path / "case.raw"
    path.write_text(edit(text) if edit else text)
    return path


def check(deck, raw, limits=stress.LIMITS):
    return stress.check(CASES / deck, raw, limits)


def row_findings(report, name):
    return [finding for finding in report.findings if finding.row.name == name and finding.peak_v > 1.0]


# LIMITS

def test_committed_decks_are_those_the_generator_writes():
    rows = make_cases.rows()
    for row in rows:
        assert (CASES / f"{row.name}.sp").read_text() == make_cases.deck(row, make_cases.lengths(rows)), row.name


@pytest.mark.parametrize("name", ROWS)
def test_each_row_passes_just_inside_and_fails_just_past_its_limit(tmp_path, name):
    row = next(row for row in make_cases.rows() if row.name == name)
    report = check(f"{name}.sp", waveform(tmp_path, make_cases.levels(row)))
    found = row_findings(report, name)
    inside = [finding for finding in found if finding.device.startswith("xinside")]
    past = [finding for finding in found if finding.device.startswith("xpast")]
    row = next(entry for entry in TABLE["row"] if entry["name"] == name)
    assert len(past) >= len(row["models"]) * len(row["pairs"])
    assert all(finding.margin_mv == pytest.approx(5.0, abs=1e-6) for finding in inside)
    assert all(finding.margin_mv == pytest.approx(-5.0, abs=1e-6) for finding in past)
    named = {(finding.device.split(".")[0], finding.pair.replace("-", "")) for finding in past}
    for model in row["models"]:
        for pair in row["pairs"]:
            assert (f"xpast_{model}_{pair.replace('-', '')}", pair.replace("-", "")) in named


def test_rows_cite_the_process_specification_and_state_their_conditions():
    for row in TABLE["row"]:
        assert row["source"].startswith("SG13G2 Process Specification Rev. 1.2, section"), row["name"]
    gates = {row["name"]: row for row in TABLE["row"]}
    assert gates["hv_nmos_gate"]["min_length_um"] == 0.6 and gates["hv_nmos_gate"]["temperature_c"] == 27
    assert gates["hv_pmos_gate"]["min_length_um"] == 0.5 and gates["hv_pmos_gate"]["temperature_c"] == 27
    assert "derating" in gates["junction"]["note"]


@pytest.mark.parametrize("deck, outside", [
    ("length_nmos_059.sp", True), ("length_nmos_060.sp", False),
    ("length_pmos_049.sp", True), ("length_pmos_050.sp", False),
])
def test_thick_oxide_shorter_than_the_stated_length_fails(tmp_path, deck, outside):
    report = check(deck, waveform(tmp_path))
    assert bool(report.outside) == outside
    assert report.worst().margin_mv == pytest.approx(300.0)


def test_a_pair_with_no_row_fails(tmp_path):
    text = (ROOT / "limits" / "devices.toml").read_text()
    limits = tmp_path / "devices.toml"
    limits.write_text(text.replace('pairs = ["d-b", "s-b"]', 'pairs = ["d-b"]'))
    with pytest.raises(stress.StressError, match="no limits row for the pair"):
        check("length_nmos_060.sp", waveform(tmp_path), limits=limits)


def test_a_garbled_limits_table_fails(tmp_path):
    limits = tmp_path / "devices.toml"
    limits.write_text((ROOT / "limits" / "devices.toml").read_text().replace("limit_v = 3.3", 'limit_v = "3.3"', 1))
    with pytest.raises(stress.StressError, match="not a positive number"):
        stress.read_limits(limits)
    limits.write_text("[[row]\n")
    with pytest.raises(stress.StressError, match="not readable"):
        stress.read_limits(limits)
    with pytest.raises(stress.StressError, match="no such file"):
        stress.read_limits(tmp_path / "none.toml")


# NETLIST AND WAVEFORM

def garble(text):
    return text.replace("\t3.000000000e+00", "\t3.0x")


def cut_in_the_first_point(text):
    return text[:text.index(" 1\t")].rstrip().rsplit("\n", 1)[0] + "\n"


def no_points(text):
    return text.replace("No. Points: 2", "No. Points: 0").split("Values:")[0] + "Values:\n"


@pytest.mark.parametrize("edit, message", [
    (garble, "no number"),
    (cut_in_the_first_point, "truncated"),
    (no_points, "empty waveform"),
])
def test_a_bad_waveform_fails(tmp_path, edit, message):
    with pytest.raises(stress.StressError, match=message):
        check("length_nmos_060.sp", waveform(tmp_path, edit=edit))


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no waveform"):
        check("length_nmos_060.sp", tmp_path / "none.raw")


def test_a_truncated_binary_waveform_fails(tmp_path):
    text = make_cases.raw(GATE_AT_3V).split("Values:")[0]
    raw = tmp_path / "cut.raw"
    raw.write_bytes(text.encode() + b"Binary:\n" + b"\0" * (5 * 8 + 3))
    with pytest.raises(stress.StressError, match="truncated"):
        stress.read_raw(raw)


def test_a_header_cut_short_fails(tmp_path):
    text = make_cases.raw(GATE_AT_3V)
    raw = tmp_path / "cut.raw"
    raw.write_text(text[:text.index("\t2\tv(")])
    with pytest.raises(stress.StressError, match="garbled variable line"):
        stress.read_raw(raw)
    raw.write_text(text.split("Variables:")[0])
    with pytest.raises(stress.StressError, match="header ends"):
        stress.read_raw(raw)


@pytest.mark.parametrize("deck, message", [
    ("unknown_device.sp", "rppd has no row"),
    ("missing_node.sp", "node source of terminal s is not in the waveform"),
    ("none.sp", "no such netlist"),
])
def test_a_bad_netlist_fails(tmp_path, deck, message):
    with pytest.raises(stress.StressError, match=message):
        check(deck, waveform(tmp_path))


# WORST PICK

def findings(peaks):
    row = stress.Row("gate", ("sg13_hv_nmos",), ("g-s", "g-d"), 3.3, "test")
    return [stress.Finding(device, "sg13_hv_nmos", pair, peak, row) for device, pair, peak in peaks]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_unequal_devices_in_either_order(order):
    report = stress.Report(findings([("x1", "g-s", 3.2), ("x2", "g-s", 3.4)][::order]))
    assert report.worst().device == "x2"
    assert report.worst().margin_mv == pytest.approx(-100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_pairs_of_one_device_in_either_order(order):
    report = stress.Report(findings([("x1", "g-s", 3.35), ("x1", "g-d", 3.25)][::order]))
    assert report.worst().pair == "g-s"
    assert report.worst().margin_mv == pytest.approx(-50.0)


def test_no_device_is_no_pass():
    with pytest.raises(stress.StressError, match="no device"):
        stress.Report().worst()


# SECOND OPINIONS

def test_margins_of_a_dc_bias_agree_with_the_hand_calculation(tmp_path):
    corner = ngspice.Corner("tt", "tt", 1.2, 3.3, 25)
    ngspice.run(ngspice.header(corner) + (CASES / "dc_bias.sp").read_text(), tmp_path, "dc_bias")
    report = stress.check(tmp_path / "dc_bias.sp", tmp_path / "stress.raw")
    margins = {(finding.device, finding.pair): finding.margin_mv for finding in report.findings}
    # NMOS d 1.7, g 3.1, s 0.4, b 0; PMOS d 0.5, g 0.2, s 3.2, b 3.25
    hand = {("xdut.xn", "g-s"): 600, ("xdut.xn", "g-d"): 1900, ("xdut.xn", "g-b"): 200, ("xdut.xn", "d-s"): 3900,
            ("xdut.xn", "d-b"): 9300, ("xdut.xn", "s-b"): 10600,
            ("xdut.xp", "g-s"): 300, ("xdut.xp", "g-d"): 3000, ("xdut.xp", "g-b"): 250, ("xdut.xp", "d-s"): 2600,
            ("xdut.xp", "d-b"): 8250, ("xdut.xp", "s-b"): 10950}
    assert margins == pytest.approx(hand, abs=0.01)
    assert (report.worst().device, report.worst().pair) == ("xdut.xn", "g-b")


def test_worst_pair_of_the_bench_agrees_with_ngspice_meas(tmp_path):
    netlist = liberty.extracted("ovel_lsup_1", ROOT / "build")
    corner = ngspice.Corner("tt", "tt", 1.2, 3.3, 25)
    report, switched = stress.measure(netlist, corner, 3.3, tmp_path / "ours")
    worst = report.worst()
    assert switched

    # the worst device's line read straight from the extracted netlist, terminals in the kit's order d g s b
    instance, device = worst.device.split(".")
    text = netlist.path.read_text()
    ports = re.search(r"^\.subckt\s+ovel_lsup_1\s+(.*)$", text, re.M | re.I)[1].lower().split()
    line = re.search(rf"^{device}\s+(.*)$", text, re.M | re.I)[1].lower().split()
    terminals = dict(zip("dgsb", line[:4]))
    connections = re.search(rf"^{instance}\s+(.*)$", (stress.BENCH).read_text(), re.M | re.I)[1].lower().split()[:-1]
    outside = dict(zip(ports, connections))
    nodes = [outside.get(terminals[end], f"{instance}.{terminals[end]}") for end in worst.pair.split("-")]

    expression = f"v({nodes[0]})-v({nodes[1]})"
    deck = stress.deck(netlist, corner, 3.3).replace(
        ".control", f".meas tran top max par('{expression}')\n.meas tran bottom min par('{expression}')\n.control")
    measures = ngspice.values(ngspice.run(deck, tmp_path / "meas", "meas"))
    assert max(abs(measures["top"][0]), abs(measures["bottom"][0])) == pytest.approx(worst.peak_v, abs=1e-4)
    assert worst.peak_v > 1.0


# BENCH

def test_bench_uses_the_fastest_slew_and_both_load_ends_of_the_liberty_grid():
    text = stress.BENCH.read_text()
    ramp = re.search(r"pwl\(0 0 1n 0 ([\d.]+)n", text)
    assert float(ramp[1]) - 1 == pytest.approx(liberty.SLEWS[0] / (liberty.SLEW_HIGH - liberty.SLEW_LOW), abs=1e-5)
    loads = sorted(float(value) * 1e-3 for value in re.findall(r"^c\w+ X\w 0 ([\d.]+)f", text, re.M))
    assert loads == [pytest.approx(liberty.LOADS[0]), pytest.approx(liberty.LOADS[-1])]


@pytest.mark.parametrize("high, low, switches", [(0.91, 0.09, 1), (0.89, 0.09, 0), (0.91, 0.11, 0)])
def test_bench_switches_needs_both_rails(tmp_path, high, low, switches):
    stub = (".subckt ovel_lsup_1 A X VDD VDDH VSS\n"
            f"vx X VSS pwl(0 0 5n 0 5.1n {high * 3.3} 12n {high * 3.3} 12.1n {low * 3.3})\n.ends")
    title, body = stress.BENCH.read_text().split("\n", 1)
    deck = f"{title}\n.param vdd=1.2 vddh=3.3\n{stub}\n{body}"
    measures = ngspice.values(ngspice.run(deck, tmp_path, "stub"))
    assert measures["switches"] == [switches]


def test_post_prints_the_margin_and_fails_outside_the_conditions(tmp_path):
    for name in ("length_nmos_060.sp", "length_nmos_059.sp"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / stress.RAW).write_text(make_cases.raw(GATE_AT_3V))
    command = [sys.executable, "-m", "ovel", "stress", str(tmp_path), "--deck"]
    legal = subprocess.run(command + ["length_nmos_060.sp"], cwd=ROOT, capture_output=True, text=True)
    assert legal.returncode == 0 and "margin_mv = 300.0" in legal.stdout
    short = subprocess.run(command + ["length_nmos_059.sp"], cwd=ROOT, capture_output=True, text=True)
    assert short.returncode == 1 and "margin_mv" not in short.stdout and "L 0.59 um" in short.stdout
    missing = subprocess.run(command + ["none.sp"], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1 and "no such netlist" in missing.stderr


# HIGHEST VDDH

def stub_measure(edge, switches_below=9.9):
    """A stand-in for one stress run whose margin falls through zero at edge volts."""
    def measure(netlist, corner, vddh, folder):
        row = stress.Row("gate", ("sg13_hv_pmos",), ("g-b",), 3.3, "test")
        finding = stress.Finding("x1", "sg13_hv_pmos", "g-b", 3.3 - (edge - vddh), row)
        return stress.Report([finding]), vddh < switches_below
    return measure


@pytest.mark.parametrize("edge, top, expected", [
    (2.7414, 3.3, pytest.approx(2.7414, abs=0.011)),
    (3.31, 3.3, 3.3),
    (1.99, 3.3, None),
])
def test_highest_vddh_search(monkeypatch, edge, top, expected):
    monkeypatch.setattr(stress, "measure", stub_measure(edge))
    found = stress.highest_vddh(None, None, None, top)
    assert found == expected
    if found is not None and found < top:
        assert found <= edge


def test_highest_vddh_needs_the_cell_to_switch(monkeypatch):
    monkeypatch.setattr(stress, "measure", stub_measure(3.31, switches_below=2.5))
    assert stress.highest_vddh(None, None, None, 3.3) == pytest.approx(2.5, abs=0.011)
    assert stress.highest_vddh(None, None, None, 3.3) < 2.5


def test_highest_vddh_from_a_floor_of_its_own(monkeypatch):
    def measure(edge):
        margin = stub_measure(edge)
        return lambda netlist, corner, vddh, folder: (margin(netlist, corner, vddh, folder)[0], vddh >= 2.7)

    monkeypatch.setattr(stress, "measure", measure(3.216))
    assert stress.highest_vddh(None, None, None, 3.3) is None
    found = stress.highest_vddh(None, None, None, 3.3, lowest=3.0)
    assert 3.216 - 0.3 / 2 ** stress.HALVINGS <= found <= 3.216
    monkeypatch.setattr(stress, "measure", measure(2.99))
    assert stress.highest_vddh(None, None, None, 3.3, lowest=3.0) is None


@pytest.mark.parametrize("cell", ["ovel_lsup_1", datasheet.KIT_CELL])
def test_datasheet_highest_vddh_meets_and_the_next_step_fails(tmp_path, cell):
    page = (ROOT / "doc" / "datasheets" / "ovel_lsup_1.md").read_text()
    highest = float(re.search(rf"^\| tt \| 3\.3 \| `{cell}` \|.*\| ([\d.]+) \|$", page, re.M)[1])
    if cell == "ovel_lsup_1":
        netlist = liberty.extracted(cell, ROOT / "build")
    else:
        netlist = liberty.Netlist(ROOT / "build" / "extracted" / f"{cell}.spice", cell, datasheet.KIT_PINS)
    corner = ngspice.Corner("tt", "tt", 1.2, 3.3, 25)
    step = (3.3 - stress.LOWEST_VDDH) / 2 ** stress.HALVINGS
    met, switched = stress.measure(netlist, corner, highest, tmp_path / "met")
    assert switched and met.worst().margin_mv >= 0

    # A cell that meets the limits up to the top of the search has no failing step above it to run
    if highest < 3.3:
        missed, _ = stress.measure(netlist, corner, highest + step + 0.005, tmp_path / "missed")
        assert missed.worst().margin_mv < 0
    else:
        assert cell == "ovel_lsup_1"
