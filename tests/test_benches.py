import os
import re
import subprocess

import pytest

from conftest import ROOT

VDD, VDDH = 1.2, 3.3


def run_bench(tmp_path, bench, stub):
    """The bench with the cell replaced by a stub subcircuit; returns ngspice's measures."""
    text = (ROOT / "benches" / bench).read_text()
    title, body = text.split("\n", 1)
    deck = f"{title}\n.param vdd={VDD} vddh={VDDH}\n{stub}\n{body}"
    path = tmp_path / bench
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            env=dict(os.environ, SPICE_ASCIIRAWFILE="1"), timeout=60)
    return result, dict((name, float(value)) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))


def contention_stub(high, low):
    return (".subckt ovel_lsup_1 A X VDD VDDH VSS\n"
            f"vx X VSS pwl(0 0 10n 0 10.1n {high} 20n {high} 20.1n {low})\n.ends")


def static_stub(vdd_low, vdd_high, vddh_low, vddh_high):
    return (".subckt ovel_lsup_1 A X VDD VDDH VSS\n"
            f"ia VDD VSS pwl(0 {vdd_low} 20n {vdd_low} 20.02n {vdd_high})\n"
            f"ib VDDH VSS pwl(0 {vddh_low} 20n {vddh_low} 20.02n {vddh_high})\n"
            "rx X VSS 1meg\n.ends")


@pytest.mark.parametrize("high, low, switches", [
    (0.91 * VDDH, 0.09 * VDDH, 1),
    (0.89 * VDDH, 0.09 * VDDH, 0),
    (0.91 * VDDH, 0.11 * VDDH, 0),
    (0.0, 0.0, 0),
])
def test_contention_needs_both_rails(tmp_path, high, low, switches):
    result, measures = run_bench(tmp_path, "contention.sp", contention_stub(high, low))
    assert measures["switches"] == switches, result.stdout[-2000:]


@pytest.mark.parametrize("currents, vdd_na, vddh_na", [
    ((50e-9, 150e-9, 7e-9, 3e-9), 150, 7),
    ((150e-9, 50e-9, 3e-9, 7e-9), 150, 7),
    ((101e-9, 0, 0, 0), 101, 0),
])
def test_static_takes_the_worse_state_of_each_supply(tmp_path, currents, vdd_na, vddh_na):
    result, measures = run_bench(tmp_path, "static.sp", static_stub(*currents))
    assert measures["idd_vdd_na"] == pytest.approx(vdd_na, rel=0.01, abs=0.01), result.stdout[-2000:]
    assert measures["idd_vddh_na"] == pytest.approx(vddh_na, rel=0.01, abs=0.01)


def test_static_current_into_a_supply_counts_by_magnitude(tmp_path):
    result, measures = run_bench(tmp_path, "static.sp", static_stub(-120e-9, 0, 0, 0))
    assert measures["idd_vdd_na"] == pytest.approx(120, rel=0.01)


@pytest.mark.parametrize("bench", ["contention.sp", "static.sp"])
def test_bench_without_its_cell_fails(tmp_path, bench):
    result, measures = run_bench(tmp_path, bench, "")
    assert "switches" not in measures and "idd_vdd_na" not in measures
    assert re.search(r"unknown subckt|error", result.stdout + result.stderr, re.I)
