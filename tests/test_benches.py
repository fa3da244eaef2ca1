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


@pytest.mark.parametrize("bench", ["contention.sp", "static.sp", "lowest_vdd.sp"])
def test_bench_without_its_cell_fails(tmp_path, bench):
    result, measures = run_bench(tmp_path, bench, "")
    assert not {"switches", "idd_vdd_na", "lowest_vdd_v"} & set(measures)
    assert re.search(r"unknown subckt|error", result.stdout + result.stderr, re.I)


def lowest_vdd_stub(threshold):
    return (".subckt ovel_lsup_1 A X VDD VDDH VSS\n"
            f"bx X VSS v = v(VDD) > {threshold} ? (v(A) > 0.5 * v(VDD) ? v(VDDH) : 0) : 0\n.ends")


@pytest.mark.parametrize("threshold, lowest", [(0.71, 0.72), (0.69, 0.70), (0.29, 0.30)])
def test_lowest_vdd_is_the_last_step_that_switches(tmp_path, threshold, lowest):
    result, measures = run_bench(tmp_path, "lowest_vdd.sp", lowest_vdd_stub(threshold))
    assert measures["lowest_vdd_v"] == pytest.approx(lowest, abs=1e-6), result.stdout[-2000:]


def test_lowest_vdd_prints_nothing_for_a_shifter_that_never_switches(tmp_path):
    result, measures = run_bench(tmp_path, "lowest_vdd.sp", lowest_vdd_stub(1.5))
    assert result.returncode == 0
    assert "lowest_vdd_v" not in measures
