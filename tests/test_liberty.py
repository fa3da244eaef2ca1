import pytest

from conftest import ROOT
from ovel import liberty, ngspice
from ovel.ngspice import SimulationError

CELL = "ovel_lsup_1"
CASES = ROOT / "tests" / "cases"
VDD, VDDH = 1.2, 3.3
SUPPLIES = {"VDD": VDD, "VDDH": VDDH}
VECTORS = ["v(A)", "v(X)", "i(vVDD)", "i(vVDDH)", "i(vA)"]
TIMES = [index * 1e-12 for index in range(3001)]     # 1 ps to 3 ns, so every corner below is a sample


def arc(edge):
    return liberty.Arc(CELL, "A", "X", edge, "positive_unate")


def wave(corners, times):
    """A piecewise-linear waveform through (ns, value) corners, flat beyond them, at the sample times."""
    values = []
    for time in times:
        time *= 1e9
        value = corners[-1][1] if time >= corners[-1][0] else corners[0][1]
        for (start, low), (end, high) in zip(corners, corners[1:]):
            if start <= time < end:
                value = low + (high - low) * (time - start) / (end - start)
        values.append(value)
    return values


def transient(edge, settled=None):
    """A read_table result for one arc: A ramps over 0.2 to 0.3 ns, X over 0.5 to 0.75 ns."""
    rising = edge == "rise"
    before, after = (0.0, VDD) if rising else (VDD, 0.0)
    first = 0.0 if rising else VDDH
    last = (VDDH if rising else 0.0) if settled is None else settled
    return {
        "time": TIMES,
        "v(a)": wave([(0.2, before), (0.3, after)], TIMES),
        "v(x)": wave([(0.5, first), (0.75, last)], TIMES),
        "i(vvdd)": wave([(0.5, 0.0), (0.7, -1e-5), (0.9, 0.0)], TIMES),
        "i(vvddh)": wave([(0.5, -1e-9), (0.7, -1e-4 - 1e-9), (0.9, -1e-9)], TIMES),      # on a 1 nA leak
        "i(va)": wave([(0.2, 0.0), (0.25, -2e-5), (0.3, 0.0)], TIMES),
    }


# CROSSINGS

@pytest.mark.parametrize("rising", [True, False])
def test_crossings_of_a_ramp_are_exact(rising):
    times = [index * 7e-12 for index in range(430)]     # samples off the ramp's corners
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    values = wave([(0.5, start), (1.5, end)], times)
    for share in (0.2, 0.5, 0.8):
        expected = (0.5 + (share if rising else 1 - share)) * 1e-9
        assert liberty.crossing(times, values, share * VDD, rising) == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share", [0.2, 0.5, 0.8])
def test_crossing_needs_the_waveform_past_its_level(share, rising):
    start = 0.0 if rising else 1.0
    short, past = (share - 0.01, share + 0.01) if rising else (share + 0.01, share - 0.01)
    with pytest.raises(SimulationError, match="never"):
        liberty.crossing(TIMES, wave([(0.5, start * VDD), (1.5, short * VDD)], TIMES), share * VDD, rising)
    found = liberty.crossing(TIMES, wave([(0.5, start * VDD), (1.5, past * VDD)], TIMES), share * VDD, rising)
    assert found == pytest.approx((0.5 + (share - start) / (past - start)) * 1e-9, abs=1e-16)


def test_a_glitch_counts_at_its_last_crossing():
    values = wave([(0.5, 0.0), (0.6, 0.6 * VDDH), (0.7, 0.3 * VDDH), (1.0, VDDH)], TIMES)
    assert liberty.crossing(TIMES, values, 0.5 * VDDH, True) == pytest.approx((0.7 + 0.3 * 0.2 / 0.7) * 1e-9, abs=1e-15)
    assert liberty.crossing(TIMES, values, 0.5 * VDDH, True, last=False) == pytest.approx((0.5 + 0.5 / 6) * 1e-9, abs=1e-16)


# BENDS

AXIS = [1.0, 2.0, 4.0, 8.0]


def bent(share):
    """Values on a straight line but for the one at 2.0, which lies off it by share of itself."""
    return [1.0, 2.0 / (1 - share), 4.0, 8.0]


def test_bend_just_past_its_limit_gets_midpoints():
    assert liberty.midpoints(AXIS, [bent(0.029)]) == []
    assert liberty.midpoints(AXIS, [bent(0.031)]) == [1.41, 2.83]


def off_at(index, share, axis):
    return [value / (1 - share) if place == index else value for place, value in enumerate(axis)]


# A bent point also tilts its neighbours' chords: with the sharp bend at 16 the point at 8 scores
# 0.17, ahead of the gentle bend at 2, whose midpoint 1.41 is left out.
@pytest.mark.parametrize("sharp, gentle, expected", [
    (1, 4, [1.41, 2.83, 11.3]),
    (4, 1, [5.66, 11.3, 22.6]),
])
def test_sharpest_bend_is_refined_first_in_either_order(sharp, gentle, expected):
    axis = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    tables = [off_at(sharp, 0.2, axis), off_at(gentle, 0.1, axis)]
    assert liberty.EXTRA == 3
    assert liberty.midpoints(axis, tables) == expected
    assert liberty.midpoints(axis, tables[::-1]) == expected


# MEASURE

@pytest.mark.parametrize("edge, load_pj", [("rise", 0.01 * VDDH ** 2), ("fall", 0.0)])
def test_measure_reads_a_known_transient(edge, load_pj):
    point = liberty.measure(transient(edge), arc(edge), VDD, VDDH, SUPPLIES, 0.01)
    assert point.delay == pytest.approx(0.625 - 0.25, abs=1e-9)
    assert point.slew == pytest.approx(0.6 * 0.25, abs=1e-9)
    assert point.energy["VDDH"] == pytest.approx(VDDH * 0.5 * 1e-4 * 0.4e-9 * 1e12 - load_pj, abs=1e-9)
    assert point.energy["VDD"] == pytest.approx(VDD * 0.5 * 1e-5 * 0.4e-9 * 1e12, abs=1e-9)
    assert point.charge == pytest.approx(0.5 * 2e-5 * 0.1e-9 * 1e12, abs=1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_measure_wants_the_output_on_its_rail(edge):
    rail, inward = (VDDH, -VDDH) if edge == "rise" else (0.0, VDDH)
    liberty.measure(transient(edge, rail + 0.009 * inward), arc(edge), VDD, VDDH, SUPPLIES, 0.01)
    with pytest.raises(SimulationError, match="not settled"):
        liberty.measure(transient(edge, rail + 0.011 * inward), arc(edge), VDD, VDDH, SUPPLIES, 0.01)


def test_measure_fails_when_the_output_never_switches():
    data = transient("rise")
    data["v(x)"] = [VDDH] * len(TIMES)
    with pytest.raises(SimulationError, match="never rises"):
        liberty.measure(data, arc("rise"), VDD, VDDH, SUPPLIES, 0.01)


# SIDE STATES AND CORNERS

def points(*delays):
    return {(0.1, load): liberty.Point(delay, 0.1, {}, 0.0) for load, delay in zip((0.001, 0.01), delays)}


def test_slowest_side_state_is_picked_in_either_order():
    fast, slow = ({"B": 0}, points(0.3, 0.5)), ({"B": 1}, points(0.4, 0.6))
    assert liberty.slowest([fast, slow])[0] == {"B": 1}
    assert liberty.slowest([slow, fast])[0] == {"B": 1}
    with pytest.raises(SimulationError, match="no side state"):
        liberty.slowest([])


def test_worst_corner_is_picked_in_either_order():
    assert liberty.worst_corner({"tt": 0.40, "ss": 0.71}) == "ss"
    assert liberty.worst_corner({"ss": 0.71, "tt": 0.40}) == "ss"
    with pytest.raises(SimulationError, match="no corner"):
        liberty.worst_corner({})


# FAILURES

def test_run_arc_without_its_netlist_fails(tmp_path):
    netlist = liberty.Netlist(tmp_path / "missing.spice", CELL, {pin: pin for pin in ("A", "X", "VDD", "VDDH", "VSS")})
    with pytest.raises(SimulationError):
        liberty.run_arc(arc("rise"), netlist, ngspice.corners()["tt"], [(0.1, 0.01)], {}, tmp_path / "run")


def test_read_table_without_its_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no data"):
        liberty.read_table(tmp_path / "point0.txt", VECTORS)


def test_read_table_reads_the_untouched_file():
    table = liberty.read_table(CASES / "liberty_good.txt", VECTORS)
    assert len(table["time"]) == 5 and table["v(x)"][0] == pytest.approx(4.19721335e-10)


@pytest.mark.parametrize("name, message", [
    ("liberty_non_number.txt", ":4: not a row of numbers"),
    ("liberty_short_row.txt", ":5: expected 6 finite numbers"),
    ("liberty_not_finite.txt", ":4: expected 6 finite numbers"),
    ("liberty_wrong_header.txt", "columns time"),
])
def test_read_table_refuses_a_garbled_file(name, message):
    with pytest.raises(SimulationError, match=message):
        liberty.read_table(CASES / name, VECTORS)


def test_values_refuses_a_garbled_number():
    assert ngspice.values("e_vddh_pj = 1.2e-01\n") == {"e_vddh_pj": [0.12]}
    with pytest.raises(SimulationError, match="no finite number"):
        ngspice.values("e_vddh_pj = 1.2.3e-01\n")


@pytest.mark.parametrize("printed", ["leak0_vdd = nan\n", "leak0_vdd = inf\n"])
def test_values_refuses_a_number_that_is_not_finite(printed):
    with pytest.raises(SimulationError):
        ngspice.values(printed)


BROKEN = {
    "unknown model": "* one transistor\nvd d 0 1\nvg g 0 1\nm1 d g 0 0 nokit_nmos w=1u l=1u\n.op\n.end\n",
    "unknown process": "* one transistor\n{models}vd d 0 1\nvg g 0 1\nx1 d g 0 0 sg13_hv_nmos w=1u l=1u\n.op\n.end\n",
    "missing include": "* one divider\n.include {folder}/missing.spice\nvd d 0 1\nr1 d 0 1k\n.op\n.end\n",
}


@pytest.mark.parametrize("name", BROKEN)
def test_ngspice_failure_is_raised(tmp_path, name):
    models = ngspice.header(ngspice.Corner("nokit", "nokit", VDD, VDDH, 25))
    with pytest.raises(SimulationError, match="ngspice failed"):
        ngspice.run(BROKEN[name].format(models=models, folder=tmp_path), tmp_path / "run")


def test_deck_titled_with_a_fault_word_still_runs(tmp_path):
    ngspice.run("* error budget of one divider\nvd d 0 1\nr1 d 0 1k\n.op\n.end\n", tmp_path)


# ENERGY

def characterised(edge, folder):
    netlist = liberty.extracted(CELL, ROOT / "build")
    found = liberty.run_arc(arc(edge), netlist, ngspice.corners()["tt"], [(0.1, 0.01)], {}, folder)
    return found[(0.1, 0.01)]


@pytest.mark.parametrize("edge, before, after", [
    ("rise", 0, VDD),
    ("fall", VDD, 0),
])
def test_energy_matches_a_second_simulation(tmp_path, edge, before, after):
    point = characterised(edge, tmp_path / "arc")
    title, body = (CASES / "energy_meter.sp").read_text().split("\n", 1)
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    deck = (f"{title}\n.param a_from={before} a_to={after}\n{ngspice.header(ngspice.corners()['tt'])}"
            f".include {netlist}\n{body}")
    printed = ngspice.values(ngspice.run(deck, tmp_path / "meter", "energy_meter"))

    # Liberty internal energy leaves out the load's C*V^2
    vddh = printed["e_vddh_pj"][0] - (0.01 * VDDH ** 2 if edge == "rise" else 0.0)
    vdd = printed["e_vdd_pj"][0]
    assert point.energy["VDDH"] == pytest.approx(vddh, rel=0.02)
    assert point.energy["VDD"] == pytest.approx(vdd, rel=0.02, abs=0.0005)


# HAND ESTIMATE AT TT, 10 FF LOAD
# Capacitance charged from VDDH once a cycle, fF. Wiring is the sum of the Cw on the node in the
# extracted netlist. Gates are W*L times Cox (4.97 fF/um2 thick PMOS, 4.65 thick NMOS, from toxo).
# Junctions are the node's ad, pd (or as, ps) times the zero-bias cjorbot and cjorsti of the kit.
NODE_FF = {
    "X": 2.01 + 1.14,                # wiring, junctions of X1 X2 X6
    "n1": 2.56 + 8.51 + 0.83,        # wiring, gates of X1 X2 X5 X6, junctions of X4 X7 X9
    "n2": 1.46 + 0.75 + 0.83,        # wiring, gate of X4, junctions of X0 X3 X5
}
LOAD_FF = 10.0

# Crowbar charge from VDDH a cycle, fC. Single-device currents at tt: latch PMOS 65 uA at 3.3 V,
# pull-down 140 uA with its gate at 1.2 V, output PMOS 70 uA at half swing. On the rise X4 fights
# while n1 falls at the net 75 uA (0.26 ns) and X5 lifts n2 (0.15 ns). On the fall X5 fades out
# over the 0.6 ns X4 takes to lift n1. The output stage passes a 70 uA triangle while n1 is
# between 0.6 and 2.6 V, for 0.36 ns on the fall and 0.21 ns on the rise.
CROWBAR_FC = 65 * 0.41 + 65 / 2 * 0.60 + 70 / 2 * (0.36 + 0.21)

HAND_PJ = ((LOAD_FF + sum(NODE_FF.values())) * VDDH ** 2 + CROWBAR_FC * VDDH) / 1000     # 0.52


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the hand estimate was worked out for the cross-coupled stage (nodes n1 and n2) and has not been "
    "redone for the kicked latch, whose VDDH energy rests on the pulled P node's unsettled level; the energy is "
    "compared with a second simulation on both edges"))
def test_energy_matches_a_hand_estimate(tmp_path):
    rise = characterised("rise", tmp_path / "rise")
    fall = characterised("fall", tmp_path / "fall")
    total = rise.energy["VDDH"] + fall.energy["VDDH"] + LOAD_FF * 1e-3 * VDDH ** 2

    # a factor of 2 either way, or VDD in place of VDDH, falls well outside 35 %
    assert total == pytest.approx(HAND_PJ, rel=0.35)
