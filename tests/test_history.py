import pytest

from conftest import ROOT
from ovel import history, liberty, ngspice
from ovel.history import HistoryError

CASES = ROOT / "tests" / "cases" / "history"
KIT_CELL = ROOT / "cells" / "ovel_lsup_1" / "ovel_lsup_1.spice"
NODES = ["ab", "m1", "m2", "d1", "d2", "p1", "p2", "xp", "xn"]
PS, FJ, NS = 1e-12, 1e-15, 1e-9


# SPREAD

@pytest.mark.parametrize("values, share_floor, expected", [
    ([100 * PS, 105.1 * PS], history.DELAY, 1.02),        # 5 % of 100 ps
    ([100 * PS, 104.9 * PS], history.DELAY, 0.98),
    ([104.9 * PS, 100 * PS, 102 * PS], history.DELAY, 0.98),
    ([20 * PS, 22.1 * PS], history.DELAY, 1.05),          # 2 ps floor over 5 % of 20 ps
    ([20 * PS, 21.9 * PS], history.DELAY, 0.95),
    ([400 * FJ, 420.4 * FJ], history.ENERGY, 1.02),       # 5 % of 400 fJ
    ([400 * FJ, 419.6 * FJ], history.ENERGY, 0.98),
    ([40 * FJ, 45.1 * FJ], history.ENERGY, 1.02),         # 5 fJ floor over 5 % of 40 fJ
    ([40 * FJ, 44.9 * FJ], history.ENERGY, 0.98),
])
def test_spread_just_past_and_just_inside_its_bound(values, share_floor, expected):
    assert history.spread(values, share_floor) == pytest.approx(expected, rel=1e-9)


def test_allowances_are_those_of_the_spec():
    assert history.DELAY == (0.05, 2e-12)
    assert history.ENERGY == (0.05, 5e-15)
    assert history.RETURNED == 0.03


# WORST PICK

def flipped(named, order):
    return dict(list(named.items())[::order])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_unequal_figures_in_either_order(order):
    assert history.worst(flipped({"rise": 0.5, "fall": 0.9}, order)) == (0.9, "fall")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_edge_of_the_starts_in_either_order(order):
    delays = {"rise": flipped({"10ns": 100 * PS, "1s": 103 * PS, "dc": 100 * PS}, order),
              "fall": flipped({"10ns": 200 * PS, "1s": 200 * PS, "dc": 212 * PS}, order)}
    energies = {"rise": {"vdd": flipped({"10ns": 20 * FJ, "1s": 24 * FJ, "dc": 20 * FJ}, order),
                         "vddh": flipped({"10ns": 400 * FJ, "1s": 404 * FJ, "dc": 400 * FJ}, order)},
                "fall": {"vdd": flipped({"10ns": 30 * FJ, "1s": 31 * FJ, "dc": 30 * FJ}, order),
                         "vddh": flipped({"10ns": 300 * FJ, "1s": 300 * FJ, "dc": 318 * FJ}, order)}}
    result = history.judge_starts(flipped(delays, order), flipped(energies, order))
    assert result.judged == pytest.approx({"delay_spread": 1.2, "energy_spread_vdd": 0.8, "energy_spread_vddh": 1.2})
    assert result.worst == {"delay_spread": "fall", "energy_spread_vdd": "rise", "energy_spread_vddh": "fall"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_push_in_either_order(order):
    references = {"rise": 600 * PS, "fall": 550 * PS}
    pushed = {("rise", "ab", "up"): 600 * PS, ("rise", "xp", "down"): 660 * PS, ("fall", "p1", "up"): 561 * PS}
    figure, where = history.push_moved(references, flipped(pushed, order))
    assert figure == pytest.approx(2.0)
    assert where == "the fall after xdut.xp pushed down after the rise"


@pytest.mark.parametrize("reference, moved, expected", [
    (600 * PS, 630.6 * PS, 1.02),       # 5 % of 600 ps
    (600 * PS, 629.4 * PS, 0.98),
    (600 * PS, 569.4 * PS, 1.02),       # a faster edge counts as well
    (20 * PS, 22.1 * PS, 1.05),         # 2 ps floor
    (20 * PS, 21.9 * PS, 0.95),
])
def test_push_just_past_and_just_inside_its_bound(reference, moved, expected):
    figure, _ = history.judge_pushes({"rise": reference}, {("rise", "xp", "up"): moved})
    assert figure == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_node_furthest_from_its_level_in_either_order(order):
    returns = {("rise", "p1", "up"): 0.0294, ("fall", "xp", "down"): 0.0306}
    figure, where = history.push_returned(flipped(returns, order))
    assert figure == pytest.approx(1.02)
    assert where == "xdut.xp pushed down after the fall, 30.6 mV off when the rise starts"
    assert history.push_returned({("rise", "p1", "up"): 0.0294})[0] == pytest.approx(0.98)


# SELF-CHECK

def held(rise, fall):
    """Delays and energies of the 1 s holds at default options: rise and fall are (ps, VDD fJ, VDDH fJ)."""
    delays, energies = {}, {}
    for edge, (delay, vdd, vddh) in {"rise": rise, "fall": fall}.items():
        delays[edge] = {"1s": delay * PS}
        energies[edge] = {"vdd": {"1s": vdd * FJ}, "vddh": {"1s": vddh * FJ}}
    return delays, energies


def checked(rise, fall):
    return {edge: (delay * PS, {"vdd": vdd * FJ, "vddh": vddh * FJ})
            for edge, (delay, vdd, vddh) in {"rise": rise, "fall": fall}.items()}


@pytest.mark.parametrize("rise, fall, expected, where", [
    ((315.1, 20, 400), (500, 30, 300), 1.0067, "rise delay"),
    ((314.9, 20, 400), (500, 30, 300), 0.9933, "rise delay"),
    ((300, 20, 400), (500, 30, 315.3), 1.02, "fall VDDH energy"),
    ((300, 20, 400), (500, 30, 314.7), 0.98, "fall VDDH energy"),
    ((300, 25.1, 400), (500, 30, 300), 1.02, "rise VDD energy"),
    ((300, 24.9, 400), (500, 30, 300), 0.98, "rise VDD energy"),
])
def test_self_check_pair_just_past_and_just_inside_its_bound(rise, fall, expected, where):
    delays, energies = held((300, 20, 400), (500, 30, 300))
    figure, found = history.judge_check(delays, energies, checked(rise, fall))
    assert figure == pytest.approx(expected, abs=1e-4)
    assert found == where


# ENERGY WINDOW

TIMES = [index * 10e-12 for index in range(10001)]      # 0 to 100 ns
EDGE = 20.1 * NS                                         # the 50 % time of A
PULSE = 2.5e-14 + 0.5 * NS * (1e-4 + 1e-7) / 2           # C, 20 to 21 ns


def current(corners, settled, times=TIMES):
    """A supply current on a settled leakage, piecewise linear through (ns, excess) corners, flat beyond them."""
    values = []
    for time in times:
        time /= NS
        excess = corners[-1][1] if time >= corners[-1][0] else corners[0][1]
        for (start, low), (end, high) in zip(corners, corners[1:]):
            if start <= time < end:
                excess = low + (high - low) * (time - start) / (end - start)
        values.append(settled + excess)
    return values


def waves(corners, settled, times=TIMES):
    return {"time": times, "vdd": [1.2] * len(times), "ivdd": current(corners, settled, times),
            "path": CASES / "synthetic.raw"}


# The tail falls from 100 nA at 21 ns to nothing at 41.25 ns, so it crosses the band off the sample times.
@pytest.mark.parametrize("settled", [1e-9, 1e-6])
def test_window_closes_where_the_current_enters_its_band(settled):
    band = max(0.01 * settled, 2e-9)
    closed = 41.25 - 20.25 * band / 1e-7
    run = waves([(0, 0), (20, 0), (20.5, 1e-4), (21, 1e-7), (41.25, 0)], settled)
    found, fault = history.energy(run, "vdd", EDGE, settled)
    assert fault is None
    assert found == pytest.approx(1.2 * (PULSE + (closed - 21) * NS * (1e-7 + band) / 2), rel=1e-9)


def test_window_that_never_closes_is_a_fault():
    run = waves([(0, 0), (20, 0), (20.5, 1e-4), (21, 1e-7)], 1e-9)
    found, fault = history.energy(run, "vdd", EDGE, 1e-9)
    assert "VDD draws 101 nA at the end of the run" in fault
    assert found == pytest.approx(1.2 * (PULSE + 79 * NS * 1e-7), rel=1e-9)


def test_window_is_at_least_10_ns():
    run = waves([(0, 0), (20, 0), (20.5, 1e-4), (21, 1.5e-9)], 1e-9)
    found, fault = history.energy(run, "vdd", EDGE, 1e-9)
    earliest = EDGE - history.RAMP / 2 + 10 * NS
    pulse = 2.5e-14 + 0.5 * NS * (1e-4 + 1.5e-9) / 2
    assert fault is None
    assert found == pytest.approx(1.2 * (pulse + 1.5e-9 * (earliest - 21 * NS)), rel=1e-9)


def test_run_shorter_than_the_least_window_fails():
    times = [index * 10e-12 for index in range(3001)]    # to 30 ns
    with pytest.raises(HistoryError, match="the run ends"):
        history.energy(waves([(0, 0)], 1e-9, times), "vdd", EDGE, 1e-9)


# WAVEFORMS

@pytest.fixture(scope="module")
def waveform(tmp_path_factory):
    """The raw file of a run of one rise of A after a 10 ns hold, from ngspice in binary."""
    folder = tmp_path_factory.mktemp("waveform")
    ngspice.run((CASES / "waveform.sp").read_text(), folder, "waveform")
    return folder / "hold_rise_10ns.raw"


def test_a_run_of_the_right_shape_is_read(waveform):
    run = history.read(waveform.parent, "hold_rise_10ns")
    moment, first = history.last_edge(run, "rise", 2)
    assert moment - first - history.RAMP == pytest.approx(10 * NS, rel=1e-6)
    assert 50 * PS < history.delay(run, "rise", moment) < 100 * PS


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(HistoryError, match="no waveform"):
        history.read(tmp_path, "hold_rise_10ns")
    with pytest.raises(HistoryError, match="hold_rise_10ns.raw: no waveform"):
        history.measure(tmp_path, history.BENCH)


def test_a_garbled_run_fails(tmp_path):
    (tmp_path / "hold_rise_10ns.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(HistoryError, match="header ends"):
        history.read(tmp_path, "hold_rise_10ns")


def test_a_truncated_run_fails(tmp_path, waveform):
    data = waveform.read_bytes()
    (tmp_path / "hold_rise_10ns.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(HistoryError, match="truncated"):
        history.read(tmp_path, "hold_rise_10ns")


def test_a_run_without_a_meter_fails(tmp_path):
    deck = (CASES / "waveform.sp").read_text().replace("vmeter_vddh IVDDH 0 50n\n", "")
    ngspice.run(deck, tmp_path, "waveform")
    with pytest.raises(HistoryError, match="no vector ivddh"):
        history.read(tmp_path, "hold_rise_10ns")


def test_a_run_with_too_many_edges_of_a_fails(tmp_path):
    deck = (CASES / "waveform.sp").read_text().replace(" 10n 2)", " 10n 20n)")
    ngspice.run(deck, tmp_path, "waveform")
    run = history.read(tmp_path, "hold_rise_10ns")
    with pytest.raises(HistoryError, match="A has edges fall, rise, fall, rise; the run needs 2"):
        history.last_edge(run, "rise", 2)


# SCHEMATIC AND DECK

def test_internal_nodes_of_the_kit_cell():
    assert history.internal_nodes(KIT_CELL) == NODES


def test_the_capacitor_held_case_has_exactly_the_pushed_nodes():
    assert set(history.internal_nodes(CASES / "capacitor_held.spice")) == set(NODES)
    assert history.pushed_nodes(history.BENCH) == set(NODES)


def test_a_schematic_without_the_cell_fails(tmp_path):
    schematic = tmp_path / "other.spice"
    schematic.write_text((CASES / "capacitor_held.spice").read_text().replace("ovel_lsup_1", "ovel_other_1"))
    with pytest.raises(HistoryError, match="no .subckt ovel_lsup_1"):
        history.internal_nodes(schematic)
    with pytest.raises(HistoryError, match="no such netlist"):
        history.internal_nodes(tmp_path / "none.spice")


def test_a_deck_without_a_push_switch_for_a_node_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("".join(line for line in history.BENCH.read_text().splitlines(keepends=True)
                            if not line.startswith("spush_xp ")))
    with pytest.raises(HistoryError, match="no switch pushes xdut.xp"):
        history.measure(tmp_path, deck)


def test_post_without_a_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(HistoryError, match="no run folder"):
        history.post()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(HistoryError, match="no deck"):
        history.post()


def test_a_figure_left_unmeasured_is_no_pass():
    result = history.Result(judged={"energy_spread_vdd": 0.1, "push_moved": 0.2},
                            worst={"energy_spread_vdd": "rise", "push_moved": "somewhere"},
                            faults=[({"energy_spread_vdd"}, "VDD draws 5 nA at the end of the run")])
    assert "energy_spread_vdd = 0.1000" not in history.lines(result)
    assert "push_moved = 0.2000" in history.lines(result)
    assert history.misses(result, "tt") == [
        "history energy_spread_vdd not measured at tt: VDD draws 5 nA at the end of the run"]


# NETLIST AGAINST THE DECK

def deck_only(deck, folder, name="deck"):
    """Stands in for ngspice: writes the deck and runs nothing."""
    (folder / f"{name}.sp").write_text(deck)


@pytest.mark.parametrize("name, old, new, said", [
    ("extra_node", ".ends", "cextra XN HOLD 1f\n.ends", r"xdut\.hold"),
    ("no_xn", " XN ", " VSS ", r"xdut\.xn")], ids=["a net without a push switch", "a pushed node the netlist lacks"])
def test_netlist_nets_and_pushed_nodes_must_agree(tmp_path, monkeypatch, name, old, new, said):
    cell = tmp_path / f"{name}.spice"
    cell.write_text((CASES / "capacitor_held.spice").read_text().replace(old, new))
    monkeypatch.setattr(history.ngspice, "run", deck_only)
    corner = ngspice.Corner("tt", "tt", 1.2, 3.3, 25)
    with pytest.raises(HistoryError, match=said):
        history.run(liberty.own_netlist("ovel_lsup_1", cell), corner, tmp_path)


# SECOND OPINION

# A buffer whose output foot has its gate held by two capacitors and nothing else. Every row but the push rows
# passes, because the divider's level comes back from the DC point in every run.
def test_a_node_held_only_by_capacitors_fails_the_push_test(tmp_path):
    netlist = liberty.own_netlist("ovel_lsup_1", CASES / "capacitor_held.spice")
    result = history.run(netlist, ngspice.Corner("tt", "tt", 1.2, 3.3, 25), tmp_path)
    assert result.faults == []
    assert result.judged["push_moved"] > 1
    assert "xdut.xp" in result.worst["push_moved"]
    assert result.judged["push_returned"] > 1
    assert "xdut.xp" in result.worst["push_returned"]
    for name in ("delay_spread", "energy_spread_vdd", "energy_spread_vddh", "self_check"):
        assert result.judged[name] < 1, name
