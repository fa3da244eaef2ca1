import os
import re
import subprocess

import pytest

from conftest import ROOT
from ovel import liberty, loop, ngspice

BENCH = ROOT / "benches" / "lowest_vdd.sp"
VDD, VDDH = 1.2, 3.3
TT = ngspice.Corner("tt", "tt", 1.2, 3.3, 25)
HOLD_RUN = "tran 1p 1.00000001102 0 10m"


def stub(rise=0.69, fall=0.69, rise_held=None, fall_held=None, sag_below=0.0):
    """A shifter of behavioural sources. An edge of A moves X only while VDD is above that edge's threshold, so a
    failed rise leaves X low and a failed fall leaves it high. Half a second into a run, which only the hold runs
    reach, each edge takes its held threshold, and a high X sags to 85 % of VDDH while VDD is below sag_below."""
    rise_held = rise if rise_held is None else rise_held
    fall_held = fall if fall_held is None else fall_held
    rising = f"(time > 0.5 ? {rise_held} : {rise})"
    falling = f"(time > 0.5 ? {fall_held} : {fall})"
    high = f"v(VDDH) * (time > 0.5 && v(VDD) < {sag_below} ? 0.85 : 1)"
    return (".subckt ovel_lsup_1 A X VDD VDDH VSS\n"
            f"bx X VSS v = v(A) > 0.5 * v(VDD) ? (v(VDD) > {rising} ? {high} : 0) : (v(VDD) > {falling} ? 0 : {high})\n"
            "rx X VSS 1meg\n.ends")


def run_bench(tmp_path, cell, text=None):
    """The bench on a stub cell, as ngspice's output and the figures it printed."""
    title, body = (text or BENCH.read_text()).split("\n", 1)
    path = tmp_path / "lowest_vdd.sp"
    path.write_text(f"{title}\n.param vdd={VDD} vddh={VDDH}\n{cell}\n{body}")
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=tmp_path,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    output = result.stdout + result.stderr
    return output, {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M)}


# THE SWEEP

@pytest.mark.parametrize("thresholds, lowest", [
    ({"rise_held": 0.89}, 0.90),
    ({"fall_held": 0.89}, 0.90),
    ({"rise": 0.89, "rise_held": 0.69}, 0.90),
    ({"fall": 0.89, "fall_held": 0.69}, 0.90),
    ({"rise_held": 0.899}, 0.90),
    ({"rise_held": 0.901}, 0.92),
    ({"fall_held": 0.901}, 0.92),
    ({}, 0.70),
])
def test_the_figure_is_the_higher_of_the_short_and_the_held_runs(tmp_path, thresholds, lowest):
    output, figures = run_bench(tmp_path, stub(**thresholds))
    assert figures.get("lowest_vdd_v") == pytest.approx(lowest, abs=1e-6), output[-3000:]


@pytest.mark.parametrize("sag_below, lowest", [(0.89, 0.90), (0.69, 0.70)])
def test_a_high_x_that_sags_during_the_hold_fails_its_step(tmp_path, sag_below, lowest):
    output, figures = run_bench(tmp_path, stub(sag_below=sag_below))
    assert figures.get("lowest_vdd_v") == pytest.approx(lowest, abs=1e-6), output[-3000:]


@pytest.mark.parametrize("thresholds", [{"rise_held": 1.5}, {"fall_held": 1.5}])
def test_a_shifter_that_does_not_switch_after_a_hold_at_1v2_prints_no_figure(tmp_path, thresholds):
    output, figures = run_bench(tmp_path, stub(**thresholds))
    assert "lowest_vdd_v" not in figures
    assert "x_high_after_hold" in figures or "x_low_after_hold" in figures, output[-3000:]


# MISSING RUNS

@pytest.mark.parametrize("which, said", [(0, "rise after the 1 s hold"), (1, "fall after the 1 s hold")])
def test_a_missing_hold_run_prints_no_figure(tmp_path, which, said):
    text = BENCH.read_text()
    assert text.count(HOLD_RUN) == 2
    first = text.index(HOLD_RUN)
    place = text.index(HOLD_RUN, first + 1) if which else first
    output, figures = run_bench(tmp_path, stub(), text[:place] + text[place + len(HOLD_RUN):])
    assert "lowest_vdd_v" not in figures
    assert f"no measure of the {said} at VDD 1.2" in output


def test_a_missing_short_run_prints_no_figure(tmp_path):
    text = BENCH.read_text()
    assert text.count("tran 5p 22n\n") == 1
    output, figures = run_bench(tmp_path, stub(), text.replace("tran 5p 22n\n", ""))
    assert "lowest_vdd_v" not in figures
    assert "no measure of the short run at VDD 1.2" in output


def test_a_bench_without_its_cell_prints_no_figure(tmp_path):
    output, figures = run_bench(tmp_path, "")
    assert "lowest_vdd_v" not in figures
    assert re.search(r"unknown subckt|error", output, re.I)


# THE LOOP'S READING

@pytest.mark.parametrize("thresholds, lowest", [({"rise_held": 1.09}, 1.10), ({}, 1.08)])
def test_the_loop_sweep_judges_the_held_runs(tmp_path, thresholds, lowest):
    path = tmp_path / "stub.spice"
    path.write_text(stub(**thresholds) + "\n")
    found = loop.lowest_vdd(liberty.own_netlist("ovel_lsup_1", path), TT, tmp_path / "run")
    assert found == pytest.approx(lowest, abs=1e-6)
    held = ngspice.values((tmp_path / "run" / "lowest_vdd.out").read_text())["x_high_after_hold"]
    assert len(held) == 7
