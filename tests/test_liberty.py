import math
from concurrent.futures import ThreadPoolExecutor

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
TT = ngspice.Corner("tt", "tt", VDD, VDDH, 25)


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


def samples(end_ns, step_ps=10):
    """Sample times every step_ps up to end_ns, so that every corner on that grid is a sample."""
    return [index * step_ps * 1e-12 for index in range(round(end_ns * 1000 / step_ps) + 1)]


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


# STIMULUS

@pytest.mark.parametrize("edge, final, other", [("rise", VDD, 0.0), ("fall", 0.0, VDD)])
def test_stimulus_runs_the_opposite_edge_first(edge, final, other):
    points, begin, finish, stop = liberty.stimulus(arc(edge), TT, 0.12)
    moments, levels = points[0::2], points[1::2]
    length = 0.12 / 0.6
    assert levels == [final, final, other, other, final]
    assert [moment * 1e9 for moment in moments] == pytest.approx(
        [0.0, liberty.LEAD, liberty.LEAD + length, begin, finish], abs=1e-9)
    assert begin - (liberty.LEAD + length) == pytest.approx(liberty.HOLD, abs=1e-9)
    assert (finish - begin, stop - finish) == pytest.approx((length, liberty.RUN), abs=1e-9)
    assert liberty.HOLD == 10.0


@pytest.mark.parametrize("edge, final", [("rise", VDD), ("fall", 0.0)])
def test_arc_deck_starts_at_the_measured_edge_final_level(tmp_path, edge, final):
    path = tmp_path / "ports.spice"
    path.write_text(f".subckt {CELL} A X VDD VDDH VSS\n.ends\n")
    deck, _ = liberty.arc_deck(arc(edge), liberty.own_netlist(CELL, path), TT, [(0.12, 0.01)], {})
    assert f"vA A 0 pwl(0 {final:g} 1 {final:g})" in deck
    assert f"itl1={liberty.ITERATIONS}" in deck
    points, _, _, stop = liberty.stimulus(arc(edge), TT, 0.12)
    assert f"alter @vA[pwl] = [ {' '.join(f'{value:g}' for value in points)} ]" in deck
    assert f"tran {liberty.STEP / 5:g}n {stop:g}n 0 {liberty.STEP:g}n" in deck


# MEASURE
# A run laid out as stimulus() lays it out at a 0.12 ns slew (0.2 ns ramps): the opposite edge of A over 0.2 to
# 0.4 ns, the measured one over 10.4 to 10.6 ns, the run ending at 40.6 ns. X follows each edge 0.3 ns after its
# start over 0.25 ns. The currents are negative while drawn and sit on a leakage; the VDDH current of the measured
# edge ends on a tail that falls from 100 nA to 10 nA off its leakage over 11.1 to 29.1 ns and stays there.
SLEW = 0.12
LEAK_VDD, LEAK_VDDH = -2e-10, -1e-9


def transient(edge, dc=0.0, held=0.0, settled=0.0, tail=-1e-8):
    """A read_table result for one arc; dc, held and settled move X off its rail at the DC start, before the
    measured edge and at the end, as fractions of the swing towards the other rail."""
    rising = edge == "rise"
    points, begin, finish, stop = liberty.stimulus(arc(edge), TT, SLEW)
    target, before = (VDDH, 0.0) if rising else (0.0, VDDH)
    inward = (before - target) / VDDH
    times = samples(stop)
    start, middle, end = target + dc * VDDH * inward, before - held * VDDH * inward, target + settled * VDDH * inward
    output = [(0.0, start), (0.5, start), (0.75, middle), (begin + 0.3, middle), (begin + 0.55, end)]
    return {
        "time": times,
        "v(a)": wave(list(zip([moment * 1e9 for moment in points[0::2]], points[1::2])), times),
        "v(x)": wave(output, times),
        "i(vvdd)": wave([(0.5, LEAK_VDD), (0.7, LEAK_VDD - 3e-5), (0.9, LEAK_VDD),
                         (begin + 0.3, LEAK_VDD), (begin + 0.5, LEAK_VDD - 1e-5), (begin + 0.7, LEAK_VDD)], times),
        "i(vvddh)": wave([(0.5, LEAK_VDDH), (0.7, LEAK_VDDH - 3e-4), (0.9, LEAK_VDDH),
                          (begin + 0.3, LEAK_VDDH), (begin + 0.5, LEAK_VDDH - 1e-4), (begin + 0.7, LEAK_VDDH - 1e-7),
                          (begin + 18.7, LEAK_VDDH + tail)], times),
        "i(va)": wave([(0.2, 0.0), (0.3, 2e-5), (0.4, 0.0), (begin, 0.0), (begin + 0.1, -2e-5), (finish, 0.0)], times),
    }, (begin * 1e-9, finish * 1e-9)


def measured(data, ramp, edge):
    return liberty.measure(data, arc(edge), VDD, VDDH, SUPPLIES, 0.01, ramp)


@pytest.mark.parametrize("edge, load_pj", [("rise", 0.01 * VDDH ** 2), ("fall", 0.0)])
def test_measure_reads_a_known_transient(edge, load_pj):
    point = measured(*transient(edge), edge)

    # 50 % of A at 10.5 ns, of X at 10.825 ns; the VDDH window closes 16 ns into the tail, where it is 20 nA off
    assert point.delay == pytest.approx(0.325, abs=1e-9)
    assert point.slew == pytest.approx(0.6 * 0.25, abs=1e-9)
    vddh_charge = (-1e-4 / 2 * 0.2e-9) + (-1e-4 - 1e-7) / 2 * 0.2e-9 + (-1e-7 - 2e-8) / 2 * 16e-9
    assert point.energy["VDDH"] == pytest.approx(-VDDH * vddh_charge * 1e12 - load_pj, abs=1e-9)
    assert point.energy["VDD"] == pytest.approx(VDD * 0.5 * 1e-5 * 0.4e-9 * 1e12, abs=1e-9)
    assert point.charge == pytest.approx(0.5 * 2e-5 * 0.2e-9 * 1e12, abs=1e-12)
    assert point.window == pytest.approx({"VDD": 10.0, "VDDH": 16.5}, abs=1e-6)


# The known transient's VDDH tail ends 10 nA off the DC start's current, inside its band, so taking the last sample
# for the leakage would change its figures; a current moved whole by 1 nA reads the same.
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_measure_subtracts_the_leakage_of_the_dc_start(edge):
    data, ramp = transient(edge)
    data["i(vvddh)"] = [value - 1e-9 for value in data["i(vvddh)"]]
    plain = measured(*transient(edge), edge)
    assert measured(data, ramp, edge).energy["VDDH"] == pytest.approx(plain.energy["VDDH"], abs=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("where, message", [
    ("dc", "the DC start"),
    ("held", "the opposite edge leaves"),
    ("settled", "ends at"),
])
def test_measure_wants_the_output_on_its_rail(edge, where, message):
    measured(*transient(edge, **{where: 0.009}), edge)
    with pytest.raises(SimulationError, match=message):
        measured(*transient(edge, **{where: 0.011}), edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_measure_fails_when_the_output_never_switches(edge):
    data, ramp = transient(edge)
    data["v(x)"] = [data["v(x)"][0]] * len(data["time"])
    with pytest.raises(SimulationError, match="the opposite edge leaves X"):
        measured(data, ramp, edge)
    data, ramp = transient(edge, settled=1.0)
    with pytest.raises(SimulationError, match="ends at"):
        measured(data, ramp, edge)


def test_measure_fails_on_a_tail_that_never_settles():
    data, ramp = transient("rise", tail=-3e-8)
    with pytest.raises(SimulationError, match="A_X_rise: the VDDH current never settles"):
        measured(data, ramp, "rise")


def test_measure_fails_on_a_missing_vector_or_a_ramp_past_the_run():
    data, ramp = transient("fall")
    del data["i(vvddh)"]
    with pytest.raises(SimulationError, match="no vector i\\(vvddh\\)"):
        measured(data, ramp, "fall")
    data, _ = transient("fall")
    with pytest.raises(SimulationError, match="the run spans"):
        measured(data, (41e-9, 41.2e-9), "fall")


# ENERGY METER
# A current on a leakage of its own: 0 until 1 ns, then the shape under test, in a 60 ns run sampled every 10 ps.
# Each shape crosses its band on a sample, so every expected moment is exact.
RUN_NS = 60.0


def metered(deviation, leakage=-1e-9, earliest=10.0, end=RUN_NS):
    times = samples(end)
    current = [leakage + value for value in wave([(0.0, 0.0), *deviation], times)]
    charge, closed = liberty.meter(times, current, leakage, 0.0, earliest * 1e-9, "the test current")
    return charge, closed * 1e9


def falling(bound, at, start=2.0, height=-2e-7):
    """A deviation that falls linearly to zero and is `bound` off its leakage at `at` ns."""
    zero = start + (at - start) * height / (height + bound)
    return [(1.0, 0.0), (start, height), (zero, 0.0)]


@pytest.mark.parametrize("leakage, bound", [
    (-1e-5, 1e-7),            # 1 % of 10 uA is past the floor
    (1e-5, 1e-7),
    (-1e-6, 2e-8),            # 1 % of 1 uA is inside it
    (-2.01e-6, 2.01e-8),      # just past and just inside the leakage at which the two meet
    (-1.99e-6, 2e-8),
])
def test_meter_closes_on_the_larger_of_one_percent_and_the_floor(leakage, bound):
    assert (liberty.RATIO, liberty.FLOOR, liberty.WINDOW, liberty.CONFIRM) == (0.01, 20e-9, 10.0, 5.0)
    charge, closed = metered(falling(bound, 20.0), leakage, earliest=1.0)
    assert closed == pytest.approx(20.0, abs=1e-6)
    assert charge == pytest.approx(-2e-7 / 2 * 1e-9 - (2e-7 + bound) / 2 * 18e-9, rel=1e-9)


@pytest.mark.parametrize("leakage, bound", [(-1e-5, 1e-7), (-1e-9, 2e-8)])
@pytest.mark.parametrize("sign", [1, -1])
def test_meter_band_just_inside_and_just_past(leakage, bound, sign):
    def resting(share):
        return [(1.0, 0.0), (2.0, -3e-7 * sign), (4.0, share * bound * sign)]

    _, closed = metered(resting(0.99), leakage)
    assert closed == pytest.approx(10.0, abs=1e-6)
    with pytest.raises(SimulationError, match="never settles"):
        metered(resting(1.01), leakage)


# least window of 10 ns after the ramp, against a settling moment either side of it
@pytest.mark.parametrize("earliest, settled, expected", [
    (10.0, 9.9, 10.0),
    (10.0, 10.1, 10.1),
    (10.2, 10.1, 10.2),
])
def test_meter_window_is_the_later_of_the_least_window_and_the_settling(earliest, settled, expected):
    shape = [(0.5, -4e-8), (settled - 1, -4e-8), (settled + 1, 0.0)]
    charge, closed = metered(shape, earliest=earliest)
    assert closed == pytest.approx(expected, abs=1e-6)

    # the part of the ramp inside the window: -20 nA/ns for (settled + 1 - t) ns
    ramp = -1e-8 * (4 - (settled + 1 - min(closed, settled + 1)) ** 2) * 1e-9
    assert charge == pytest.approx(-4e-8 / 2 * 0.5e-9 - 4e-8 * (settled - 1.5) * 1e-9 + ramp, rel=1e-9)


def bump(peak, height=-4e-8):
    """A triangle 1 ns either side of its peak, past a 20 nA band for 0.5 ns either side."""
    return [(peak - 1, 0.0), (peak, height), (peak + 1, 0.0)]


# a current back in its band at 54.9 or 55.1 ns of a 60 ns run, either for the first time or after it settled at
# 20 ns and left the band again for a second
@pytest.mark.parametrize("again", [False, True])
def test_meter_confirmation_just_inside_and_just_past(again):
    def shape(settled):
        if again:
            return [*falling(2e-8, 20.0), *bump(settled - 0.5)]
        return [(1.0, 0.0), (2.0, -4e-8), (settled - 1, -4e-8), (settled + 1, 0.0)]

    _, closed = metered(shape(54.9))
    assert closed == pytest.approx(54.9, abs=1e-6)
    with pytest.raises(SimulationError, match="never settles within the run"):
        metered(shape(55.1))


def test_meter_counts_the_charge_of_a_current_that_leaves_the_band_again():
    plain, closed = metered(falling(2e-8, 20.0))
    again, reclosed = metered([*falling(2e-8, 20.0), *bump(40.0)])
    assert (closed, reclosed) == pytest.approx((20.0, 40.5), abs=1e-6)
    tail = -2e-8 / 2 * 2e-9                                    # 20 to 22 ns
    back = -4e-8 / 2 * 1e-9 - (4e-8 + 2e-8) / 2 * 0.5e-9       # 39 to 40.5 ns
    assert again - plain == pytest.approx(tail + back, rel=1e-9)


def test_meter_fails_on_a_run_that_ends_before_it_settles():
    with pytest.raises(SimulationError, match="never settles within the run: 4e-08 A off"):
        metered([(1.0, 0.0), (2.0, -4e-8)])
    with pytest.raises(SimulationError, match="the run spans"):
        metered(falling(2e-8, 20.0), earliest=60.1)


@pytest.mark.parametrize("first, second, worst", [(-5e-8, -8e-8, "8e-08 A off .* at 58.50 ns"),
                                                   (-8e-8, -5e-8, "8e-08 A off .* at 56.50 ns")])
def test_meter_names_the_worst_sample_near_the_end_in_either_order(first, second, worst):
    with pytest.raises(SimulationError, match=worst):
        metered([(1.0, 0.0), *bump(56.5, first), *bump(58.5, second)])


@pytest.mark.parametrize("garble", ["short", "empty", "nan", "inf", "leakage", "backwards"])
def test_meter_refuses_garbled_input(garble):
    times = samples(RUN_NS)
    current = [-1e-9] * len(times)
    leakage = -1e-9
    if garble == "short":
        current = current[:-1]
    elif garble == "empty":
        times, current = [], []
    elif garble == "nan":
        current[3000] = math.nan
    elif garble == "inf":
        current[3000] = -math.inf
    elif garble == "leakage":
        leakage = math.nan
    else:
        times[3000], times[3001] = times[3001], times[3000]
    with pytest.raises(SimulationError):
        liberty.meter(times, current, leakage, 0.0, 10e-9, "the test current")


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


# The deck meters one edge from the DC point over the window the characteriser used before it metered until the
# current settles: 3 ns plus 40 ns/pF after the ramp, with the current at the window's end taken for leakage.
@pytest.mark.parametrize("edge, before, after", [
    ("rise", 0, VDD),
    pytest.param("fall", VDD, 0, marks=pytest.mark.xfail(strict=True, reason=(
        "the deck's 3.4 ns window ends while the fall still draws from VDDH; on the cell drawn at d3e039a it reads "
        "495 fJ against the characteriser's 510 fJ, 2.9 % apart where 2 % is allowed"))),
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


# SECOND SIMULATION
# One Liberty point at tt and one at ss (10 fF, the 100 ps slew) against a run of the extracted cell that toggles it
# every 100 ns, for the delay of each edge and each supply's energy, within 5 %.
POINT = (0.1, 0.01)
AGREE = 0.05
MEASURES = [f"{kind}_{edge}_{number}" for kind in ("d", "e_vdd", "e_vddh") for edge in ("rise", "fall")
            for number in (2, 3)]
SECOND = {}


def extracted_netlist(build):
    path = build / "extracted" / f"{CELL}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: make extract writes it, and the second simulation runs on it", pytrace=False)
    return liberty.own_netlist(CELL, path)


def toggled(netlist, corner, folder):
    """The toggling run's printed figures: delays in s, energies in fJ with the load's C VDDH^2 in the rise's."""
    title, body = (CASES / "toggle_lsup_1.sp").read_text().split("\n", 1)
    ramp = POINT[0] / (liberty.SLEW_HIGH - liberty.SLEW_LOW)
    deck = (f"{title}\n{ngspice.header(corner)}.param vdd={corner.vdd:g} vddh={corner.vddh:g} "
            f"load={POINT[1] * 1e-12:g} ramp={ramp * 1e-9:g}\n.include {netlist.path}\n{body}")
    output = ngspice.run(deck, folder, "toggle")
    if "transient op" in output.lower():
        raise SimulationError(f"{folder}: the toggling run's DC start took ngspice's pseudo-transient fallback")
    printed = ngspice.values(output)
    missing = [name for name in MEASURES if len(printed.get(name, [])) != 1]
    if missing:
        raise SimulationError(f"{folder}: the toggling run printed no single {missing[0]}")
    return {name: printed[name][0] for name in MEASURES}


def second_simulation(factory):
    """{corner: ({edge: Point}, toggled figures)}, run once for every test that asks; both toggling runs go first,
    because they take the longest."""
    if "error" in SECOND:
        raise SECOND["error"]
    if not SECOND:
        netlist = extracted_netlist(ROOT / "build")
        corners = ngspice.corners()
        folder = factory.mktemp("second")
        try:
            with ThreadPoolExecutor(max_workers=2) as pool:
                toggles = {name: pool.submit(toggled, netlist, corners[name], folder / name / "toggle")
                           for name in ("tt", "ss")}
                arcs = {(name, edge): pool.submit(liberty.run_arc, arc(edge), netlist, corners[name], [POINT], {},
                                                  folder / name / edge)
                        for name in ("tt", "ss") for edge in ("rise", "fall")}
                found = {name: ({edge: arcs[(name, edge)].result()[POINT] for edge in ("rise", "fall")},
                                toggles[name].result()) for name in ("tt", "ss")}
        except SimulationError as error:
            SECOND["error"] = error
            raise
        SECOND.update(found)
    return SECOND


def test_second_simulation_without_the_extracted_cell_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="ovel_lsup_1.spice is missing: make extract writes it"):
        extracted_netlist(tmp_path)


# The third edge of each kind is compared; the second must give the same figures, or the run has not settled into
# its cycle.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_toggling_run_repeats_itself(tmp_path_factory, corner):
    _, figures = second_simulation(tmp_path_factory)[corner]
    for name in MEASURES[::2]:
        assert figures[name] == pytest.approx(figures[name[:-1] + "3"], rel=0.001), name


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_matches_the_toggling_run(tmp_path_factory, corner, edge):
    points, figures = second_simulation(tmp_path_factory)[corner]
    assert points[edge].delay == pytest.approx(figures[f"d_{edge}_3"] * 1e9, rel=AGREE)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("supply", ["VDD", "VDDH"])
def test_energy_matches_the_toggling_run(tmp_path_factory, corner, edge, supply):
    points, figures = second_simulation(tmp_path_factory)[corner]
    swing = ngspice.corners()[corner].vddh

    # Liberty internal energy leaves out the load's C VDDH^2
    load = POINT[1] * 1e3 * swing ** 2 if (edge, supply) == ("rise", "VDDH") else 0.0
    expected = figures[f"e_{supply.lower()}_{edge}_3"] - load
    assert points[edge].energy[supply] * 1e3 == pytest.approx(expected, rel=AGREE)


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
    "redone for the rested latch; the energy is compared with a toggling second simulation on both edges"))
def test_energy_matches_a_hand_estimate(tmp_path):
    rise = characterised("rise", tmp_path / "rise")
    fall = characterised("fall", tmp_path / "fall")
    total = rise.energy["VDDH"] + fall.energy["VDDH"] + LOAD_FF * 1e-3 * VDDH ** 2

    # a factor of 2 either way, or VDD in place of VDDH, falls well outside 35 %
    assert total == pytest.approx(HAND_PJ, rel=0.35)
