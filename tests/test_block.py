import re

import pytest

from conftest import ROOT
from ovel import block, kit, library, netlist
from ovel.block import BlockError, Box, Geometry, Row, Shifter
from ovel.netlist import NetlistError

CASES = ROOT / "tests" / "cases"
SITE = 480
HEIGHT = 7560
BAR = Box(5135, 4280, 5425, 7060)             # the VDDH bar of ovel_lsup_1 in its own frame
SHIFTER = Shifter("u_0", "ovel_lsup_1", 9600, HEIGHT, (BAR,))
PLAIN = {"ovel_lsup_1": CASES / "block_plain.lef"}     # Metal1 and Metal2 obstructions only
MIM = {"ovel_lsup_1": CASES / "block_mim.lef"}         # with MIM plates and their via stacks


def rows(count=4, left=0, right=48000, first="R0"):
    orients = ["R0", "MX"] if first == "R0" else ["MX", "R0"]
    return [Row(f"ROW_{index}", "ovel_dh", orients[index % 2], Box(left, index * HEIGHT, right, (index + 1) * HEIGHT))
            for index in range(count)]


def rails(count=4):
    return [index * HEIGHT // 2 for index in range(2 * count + 1)]


def vddh_stripes(count=4, left=0, right=48000):
    """Metal3 stripes 0.8 um wide in the middle of every single row, as the block's grid draws them."""
    return [Box(left, index * HEIGHT // 2 + 1490, right, index * HEIGHT // 2 + 2290) for index in range(2 * count)]


def stripe(centre, count=4):
    return Box(centre - 1100, 0, centre + 1100, count * HEIGHT)


def grid(vdd, vss=40000, count=4):
    """TopMetal1 stripes 2.2 um wide over the rows, VDD at each centre of vdd and VSS at vss."""
    return {"VDD": [stripe(centre, count) for centre in vdd], "VSS": [stripe(vss, count)]}


# PLACEMENT

def test_shifters_pair_up_both_ways_under_the_stripe():
    shifters = [Shifter(f"u_{index}", "ovel_lsup_1", 9600, HEIGHT, (BAR,)) for index in range(2)]
    geometry = Geometry(rows(), grid([20000]), vddh_stripes(), shifters, SITE)
    placed = block.place(geometry, lefs=PLAIN)
    assert {orient for _, _, _, orient in placed} == {"R0", "MX"}
    assert placed[1][2] == placed[0][2] + HEIGHT
    for shifter, x, y, orient in placed:
        bar = block.placed_box(shifter, BAR, x, y, orient)
        assert 18900 <= bar.x1 and bar.x2 <= 21100
        assert (x - geometry.rows[0].box.x1) % SITE == 0


def test_flipped_bar_lands_in_the_lower_half():
    assert block.placed_box(SHIFTER, BAR, 0, 0, "MX") == Box(5135, 500, 5425, 3280)
    assert block.placed_box(SHIFTER, BAR, 960, HEIGHT, "R0") == Box(6095, HEIGHT + 4280, 6385, HEIGHT + 7060)


def test_cell_at_the_core_edge():
    geometry = Geometry(rows(), grid([5280]), vddh_stripes(left=6000), [SHIFTER], SITE)
    placed = block.place(geometry, lefs=PLAIN)
    assert [(x, y) for _, x, y, _ in placed] == [(0, 0)]
    vias, stubs = block.straps({"u_0": [block.placed_box(SHIFTER, BAR, 0, 0, "R0")]}, geometry.vddh, rails())
    assert vias == [("u_0", 5280, 5670)]
    assert stubs == [("u_0", Box(5135, 5270, 6000, 6070))]


def test_cell_past_the_core_edge_fails():
    with pytest.raises(BlockError, match="the VDD stripes have no room for u_0"):
        block.place(Geometry(rows(), grid([4800]), vddh_stripes(), [SHIFTER], SITE), lefs=PLAIN)


def test_a_stripe_too_near_the_core_edge_is_passed_over():
    # The bar sits 5.28 um from the cell's left side, so a stripe at 4.8 um cannot take it and the one at 20 um does,
    # the cell on the site whose bar comes nearest the stripe's centre (31 sites, the bar at 20.16 um)
    for centres in ([4800, 20000], [20000, 4800]):
        ((_, x, _, _),) = block.place(Geometry(rows(), grid(centres), vddh_stripes(), [SHIFTER], SITE), lefs=PLAIN)
        assert x == 31 * 480


def test_nearest_piece_of_a_broken_stripe_is_taken():
    bar = block.placed_box(SHIFTER, BAR, 20000, 0, "R0")
    pieces = [Box(0, 5270, 10000, 6070), Box(30000, 5270, 48000, 6070)]
    for order in (pieces, pieces[::-1]):
        vias, stubs = block.straps({"u_0": [bar]}, order, rails())
        assert vias == [("u_0", 25280, 5670)]
        assert stubs == [("u_0", Box(25135, 5270, 30000, 6070))]


def test_two_shifters_side_by_side_share_a_stripe():
    bars = {"u_0": [block.placed_box(SHIFTER, BAR, 0, 0, "R0")], "u_1": [block.placed_box(SHIFTER, BAR, 9600, 0, "R0")]}
    vias, stubs = block.straps(bars, vddh_stripes(), rails())
    assert vias == [("u_0", 5280, 5670), ("u_1", 14880, 5670)]
    assert stubs == []


def test_empty_lists_fail():
    with pytest.raises(BlockError, match="no VDDH bar"):
        block.straps({}, vddh_stripes(), rails())
    with pytest.raises(BlockError, match="no shifter"):
        block.place(Geometry(rows(), grid([20000]), vddh_stripes(), [], SITE), lefs=PLAIN)
    with pytest.raises(BlockError, match="no vertical VDD stripe"):
        block.place(Geometry(rows(), {"VSS": [stripe(40000)]}, vddh_stripes(), [SHIFTER], SITE), lefs=PLAIN)
    with pytest.raises(BlockError, match="no vertical VSS stripe"):
        block.place(Geometry(rows(), {"VDD": [stripe(20000)]}, vddh_stripes(), [SHIFTER], SITE), lefs=PLAIN)


def test_bar_with_no_stripe_fails():
    with pytest.raises(BlockError, match="no VDDH stripe crosses"):
        block.straps({"u_0": [block.placed_box(SHIFTER, BAR, 0, 0, "R0")]}, vddh_stripes()[::2], rails())


def test_stripe_just_under_the_via_pad_is_not_a_crossing():
    bar = {"u_0": [Box(0, 0, 290, 3000)]}
    assert block.straps(bar, [Box(0, 1000, 1000, 1290)], [])[0] == [("u_0", 145, 1145)]
    with pytest.raises(BlockError, match="no VDDH stripe crosses"):
        block.straps(bar, [Box(0, 1000, 1000, 1289)], [])


def test_every_bar_of_a_cell_is_joined():
    upper, lower = Box(5135, 4280, 5425, 7060), Box(5135, 500, 5425, 3280)
    shifter = Shifter("u_0", "ovel_lsup_1", 9600, HEIGHT, (upper, lower))
    placed = block.place(Geometry(rows(), grid([20000]), vddh_stripes(), [shifter], SITE), lefs=PLAIN)
    shifter, x, y, orient = placed[0]
    bars = [block.placed_box(shifter, bar, x, y, orient) for bar in shifter.bars]
    vias, _ = block.straps({"u_0": bars}, vddh_stripes(), rails())
    assert sorted(via[2] - y for via in vias) == [1890, 5670]
    with pytest.raises(BlockError, match="no VDDH stripe crosses the bar of u_0"):
        block.straps({"u_0": bars}, vddh_stripes()[1::2], rails())


def test_bar_off_the_vdd_stripe_fails():
    wide = Shifter("u_0", "ovel_lsup_1", 9600, HEIGHT, (BAR, Box(8000, 500, 8290, 3280)))
    with pytest.raises(BlockError, match="not under the stripe"):
        block.place(Geometry(rows(), grid([20000]), vddh_stripes(), [wide], SITE), lefs=PLAIN)


def test_stripe_near_a_rail_fails():
    with pytest.raises(BlockError, match="stripe at y = 1000 lies within 500"):
        block.straps({"u_0": [Box(0, 0, 290, 3000)]}, [Box(0, 1000, 1000, 1800)], [2299])
    block.straps({"u_0": [Box(0, 0, 290, 3000)]}, [Box(0, 1000, 1000, 1800)], [2300])


def test_order_of_the_geometry_does_not_matter():
    shifters = [Shifter(f"u_{index}", "ovel_lsup_1", 9600, HEIGHT, (BAR,)) for index in range(4)]
    forward = Geometry(rows(8), grid([10000, 30000], count=8), vddh_stripes(8), shifters, SITE)
    backward = Geometry(rows(8)[::-1], {"VSS": [stripe(40000, 8)], "VDD": [stripe(30000, 8), stripe(10000, 8)]},
                        vddh_stripes(8)[::-1], shifters[::-1], SITE)
    assert block.plan(forward, PLAIN) == block.plan(backward, PLAIN)


def test_pairs_take_turns_between_vdd_and_vss():
    shifters = [Shifter(f"u_{index}", "ovel_lsup_1", 9600, HEIGHT, (BAR,)) for index in range(6)]
    placed = block.place(Geometry(rows(8), grid([10000, 30000], count=8), vddh_stripes(8), shifters, SITE), lefs=PLAIN)
    assert [(x, y // HEIGHT, orient) for _, x, y, orient in placed] == [
        (4800, 0, "R0"), (4800, 1, "MX"),            # under VDD, tops meet
        (34560, 1, "MX"), (34560, 2, "R0"),          # under VSS, bottoms meet
        (4800, 2, "R0"), (4800, 3, "MX")]


def test_full_stripe_column_fails():
    shifters = [Shifter(f"u_{index}", "ovel_lsup_1", 9600, HEIGHT, (BAR,)) for index in range(5)]
    block.place(Geometry(rows(3), grid([20000], count=3), vddh_stripes(3), shifters[:4], SITE), lefs=PLAIN)
    with pytest.raises(BlockError, match="the VDD stripes have no room for u_4"):
        block.place(Geometry(rows(3), grid([20000], count=3), vddh_stripes(3), shifters, SITE), lefs=PLAIN)


def test_geometry_file(tmp_path):
    path = tmp_path / "shifters.geometry"
    path.write_text("row ROW_0 ovel_dh R0 0 0 48000 7560\nsite 480\nstripe VDD TopMetal1 18900 0 21100 7560\n"
                    "stripe VSS TopMetal1 38900 0 41100 7560\nstripe VDDH Metal3 0 5270 48000 6070\n"
                    "stripe VDDH TopMetal1 36700 0 38900 7560\nshifter u_0 ovel_lsup_1 9600 7560 5135 4280 5425 7060\n")
    geometry = block.read_geometry(path)
    assert geometry.rows[0].box == Box(0, 0, 48000, 7560) and geometry.shifters == [SHIFTER]
    assert geometry.topmetal == {"VDD": [Box(18900, 0, 21100, 7560)], "VSS": [Box(38900, 0, 41100, 7560)],
                                 "VDDH": [Box(36700, 0, 38900, 7560)]}
    assert geometry.vddh == [Box(0, 5270, 48000, 6070)]


def test_garbled_or_missing_geometry_fails(tmp_path):
    with pytest.raises(BlockError, match="no such file"):
        block.read_geometry(tmp_path / "none.geometry")
    path = tmp_path / "garbled.geometry"
    path.write_text("site 480\nstripe VDDH Metal3 0 5270 48000\n")
    with pytest.raises(BlockError, match=":2: cannot read"):
        block.read_geometry(path)
    for stripe in ("stripe VDDH Metal4 0 5270 48000 6070", "stripe VDD Metal3 0 5270 48000 6070"):
        path.write_text(f"site 480\n{stripe}\n")
        with pytest.raises(BlockError, match=f":2: cannot read '{stripe}'"):
            block.read_geometry(path)
    path.write_text("row ROW_0 ovel_dh R0 0 0 48000 7560\n")
    with pytest.raises(BlockError, match="no site line"):
        block.read_geometry(path)


# CLEARANCE TO UPPER METAL
# The MIM case stands at x = 14880 under the VDD stripe at 20000, alone in the core's first row.

LEFT = 14880
PLATE = Box(400, 1000, 2300, 6500)            # TopMetal1 of block_mim.lef
LONG = Box(500, 2600, 2000, 3000)             # Metal3, 1.5 um beside a stripe above it
SHORT = Box(7000, 300, 7900, 700)             # Metal3, 0.9 um beside a stripe above it


def placed(box, orient):
    if orient == "R0":
        return Box(LEFT + box.x1, box.y1, LEFT + box.x2, box.y2)
    return Box(LEFT + box.x1, HEIGHT - box.y2, LEFT + box.x2, HEIGHT - box.y1)


def mim_geometry(orient, topmetal=(), metal3=()):
    """The single MIM cell in a first row of orient, with extra VDDH stripes on TopMetal1 and Metal3."""
    stripes = {**grid([20000]), "VDDH": [stripe(30000), *topmetal]}
    return Geometry(rows(first=orient), stripes, vddh_stripes() + list(metal3), [SHIFTER], SITE)


def near(layer, shape, side, gap):
    """A VDDH stripe gap from a placed shape: beside it on the left, or above it."""
    if layer == "Metal3":
        return Box(shape.x1 - 500, shape.y2 + gap, shape.x2 + 500, shape.y2 + gap + 800)
    if side == "beside":
        return Box(shape.x1 - gap - 2200, 0, shape.x1 - gap, 4 * HEIGHT)
    return Box(shape.x1, shape.y2 + gap, shape.x1 + 2200, 4 * HEIGHT)


def test_mim_cell_clears_the_grid():
    geometry = block.read_geometry(CASES / "block_mim.geometry")
    lines = block.plan(geometry, MIM).splitlines()
    assert lines[:2] == ["place u_0 14880 0 R0", "place u_1 14880 7560 MX"]
    assert block.read_obstructions({"ovel_lsup_1"}, MIM)["ovel_lsup_1"]["TopMetal1"] == [PLATE]


@pytest.mark.parametrize("orient", ["R0", "MX"])
@pytest.mark.parametrize("layer, shape, side, rule", [
    ("TopMetal1", PLATE, "beside", "TM1_b"),
    ("TopMetal1", PLATE, "above", "TM1_b"),
    ("Metal3", LONG, "above", "Mn_e"),
    ("Metal3", SHORT, "above", "Mn_b"),
], ids=["plate_beside", "plate_above", "long_metal3", "short_metal3"])
def test_stripe_near_upper_metal(orient, layer, shape, side, rule):
    space = kit.rule(rule)
    for gap in (space, space - kit.rule("grid")):
        extra = near(layer, placed(shape, orient), side, gap)
        geometry = mim_geometry(orient, **{"topmetal" if layer == "TopMetal1" else "metal3": [extra]})
        if gap == space:
            assert [(x, y, turn) for _, x, y, turn in block.place(geometry, lefs=MIM)] == [(LEFT, 0, orient)]
            continue
        with pytest.raises(BlockError, match=rf"^u_0 \(ovel_lsup_1 at {LEFT} 0 {orient}\): its {layer} obstruction "
                                             rf".* from the VDDH {layer} stripe {re.escape(str(extra))}, closer than "
                                             rf"{rule} \({space} nm\)$"):
            block.place(geometry, lefs=MIM)


def test_stripe_over_the_plate_fails():
    over = Box(LEFT + 1000, 0, LEFT + 3200, 4 * HEIGHT)
    with pytest.raises(BlockError, match="is 0 nm from the VDDH TopMetal1 stripe"):
        block.place(mim_geometry("R0", topmetal=[over]), lefs=MIM)


def test_wide_spacing_needs_a_wide_line_and_a_long_run():
    def rule(stripe, *shapes):
        fault = block.spacing_fault(stripe, list(shapes), "Metal3")
        return fault and fault[0]

    wide, narrow = Box(0, 0, 10000, 800), Box(0, 0, 10000, 390)
    assert rule(wide, Box(0, 1020, 1000, 1200)) is None
    assert rule(wide, Box(0, 1020, 1005, 1200)) == "Mn_e"
    assert rule(narrow, Box(0, 610, 5000, 800)) is None
    assert rule(Box(0, 0, 10000, 395), Box(0, 615, 5000, 800)) == "Mn_e"
    assert rule(narrow, Box(0, 610, 5000, 1005)) == "Mn_e"
    assert rule(wide, Box(0, 1005, 1000, 1200)) == "Mn_b"


def test_wide_spacing_sees_an_edge_cut_into_pieces():
    pieces = [Box(0, 1020, 600, 1400), Box(600, 1020, 1200, 1200)]
    assert block.spacing_fault(Box(0, 0, 10000, 800), pieces, "Metal3") == ("Mn_e", 220, Box(0, 1020, 1200, 1020))
    assert block.spacing_fault(Box(0, 0, 10000, 800), pieces[:1], "Metal3") is None


def test_missing_vddh_stripes_fail_for_upper_metal_only():
    with pytest.raises(BlockError, match="no VDDH TopMetal1 stripe to check u_0 against"):
        block.place(Geometry(rows(), grid([20000]), vddh_stripes(), [SHIFTER], SITE), lefs=MIM)
    with pytest.raises(BlockError, match="no VDDH Metal3 stripe to check u_0 against"):
        block.place(Geometry(rows(), {**grid([20000]), "VDDH": [stripe(30000)]}, [], [SHIFTER], SITE), lefs=MIM)
    block.place(Geometry(rows(), grid([20000]), [], [SHIFTER], SITE), lefs=PLAIN)


@pytest.mark.parametrize("old, new, message", [
    ("MACRO ovel_lsup_1", "MACRO ovel_other", ": no MACRO ovel_lsup_1$"),
    ("      RECT 0.4 1 2.3 6.5 ;", "      RECT 0.4 1 2.3 6,5 ;", r":\d+: cannot read 'RECT 0.4 1 2.3 6,5 ;'"),
    ("      RECT 0.4 1 2.3 6.5 ;", "      POLYGON 0.4 1 2.3 1 2.3 6.5 0.4 6.5 ;", r":\d+: cannot read 'POLYGON"),
], ids=["no_macro", "garbled_rect", "polygon"])
def test_unreadable_lef_fails(tmp_path, old, new, message):
    text = (CASES / "block_mim.lef").read_text()
    assert old in text
    path = tmp_path / "edited.lef"
    path.write_text(text.replace(old, new))
    with pytest.raises(BlockError, match=re.escape(str(path)) + message):
        block.place(mim_geometry("R0"), lefs={"ovel_lsup_1": path})


def test_missing_lef_fails(tmp_path):
    with pytest.raises(BlockError, match=re.escape(str(tmp_path / "absent.lef")) + ": no such LEF file"):
        block.place(mim_geometry("R0"), lefs={"ovel_lsup_1": tmp_path / "absent.lef"})
    with pytest.raises(BlockError, match=re.escape(str(block.LEF_FOLDER / "ovel_nocell_1.lef"))):
        block.read_obstructions({"ovel_nocell_1"})


# TOP AND CELL LIST

def test_top_drives_every_copy():
    text = block.top(["ovel_lsup_1"])
    assert text.startswith("// Generated by python3 -m ovel block")
    assert text.count("ovel_lsup_1 u_ovel_lsup_1_") == block.COPIES
    assert "output wire [3:0] ovel_lsup_1_X" in text


def test_cell_list(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[library]\ncells = ["ovel_lsup_1", "ovel_fls"]\n[[cell]]\nname = "ovel_fls"\nrow = false\n')
    assert block.row_cells(path) == ["ovel_lsup_1"]
    path.write_text('[library]\ncells = ["ovel_nocell_1"]\n')
    with pytest.raises(BlockError, match="not in ovel/library.py"):
        block.row_cells(path)
    path.write_text('[library]\ncells = [\n')
    with pytest.raises(BlockError, match="not readable"):
        block.row_cells(path)


# 3.3 V NETS
# Each case is the clean netlist with one edit.

CLEAN = (CASES / "block_clean.v").read_text()
OUTPUT_1 = "    .X(ovel_lsup_1_X[1]));"
NET_1 = " wire \\q[0] ;\n wire net1;"


def edited(tmp_path, *edits):
    text = CLEAN
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "edited.v"
    path.write_text(text)
    return path


def test_clean_netlist_passes(tmp_path):
    assert netlist.thick_faults(netlist.read(CASES / "block_clean.v")) == []
    assigned = edited(tmp_path, (OUTPUT_1, "    .X(net1));\n assign ovel_lsup_1_X[1] = net1;"), (" wire \\q[0] ;", NET_1))
    assert netlist.thick_faults(netlist.read(assigned)) == []
    escaped = edited(tmp_path, (OUTPUT_1, "    .X(\\ovel_lsup_1_X[1] ));"))
    assert netlist.thick_faults(netlist.read(escaped)) == []


@pytest.mark.parametrize("edits, fault", [
    ([(OUTPUT_1, "    .X(net1));\n sg13g2_buf_1 output1 (.A(net1),\n    .X(ovel_lsup_1_X[1]));"), (" wire \\q[0] ;", NET_1)],
     "sg13g2_buf_1 output1/A is on the 3.3 V net net1"),
    ([(" sg13g2_inv_1 _2_ (.A(\\q[0] ),", " sg13g2_inv_1 _2_ (.A(ovel_lsup_1_X[0]),")],
     "sg13g2_inv_1 _2_/A is on the 3.3 V net ovel_lsup_1_X[0]"),
    ([(" ovel_lsup_1 u_ovel_lsup_1_1 (.A(\\a[1] ),", " ovel_lsup_1 u_ovel_lsup_1_1 (.A(ovel_lsup_1_X[0]),")],
     "u_ovel_lsup_1_1/A, a 1.2 V pin of ovel_lsup_1, is on the 3.3 V net"),
    ([(OUTPUT_1, "    .X(net1));"), (" wire \\q[0] ;", NET_1)],
     "the 3.3 V net net1 of u_ovel_lsup_1_1/X reaches no block pin"),
], ids=["buffered", "thin_gate", "shifter_chain", "no_port"])
def test_wrong_pin_on_a_thick_net_fails(tmp_path, edits, fault):
    faults = netlist.thick_faults(netlist.read(edited(tmp_path, *edits)))
    assert any(fault in line for line in faults), faults


@pytest.mark.parametrize("edits, message", [
    ([(" sg13g2_inv_1 _2_ (.A(\\q[0] ),", " sg13g2_inv_1 _2_ (.A({\\q[0] , d}),")], "cannot read"),
    ([(" ovel_lsup_1 u_ovel_lsup_1_0 (.A(\\a[0] ),\n    .X(ovel_lsup_1_X[0]));\n", ""),
      (" ovel_lsup_1 u_ovel_lsup_1_1 (.A(\\a[1] ),\n" + OUTPUT_1 + "\n", "")], "no ovel cell"),
    ([(" ovel_lsup_1 u_ovel_lsup_1_1 (.A(\\a[1] ),\n" + OUTPUT_1, " ovel_lsup_1 u_ovel_lsup_1_1 (.A(\\a[1] ));")],
     "u_ovel_lsup_1_1/X of ovel_lsup_1 is not connected"),
    ([("endmodule", "endmodule\nmodule second ();\nendmodule")], "2 modules"),
], ids=["garbled", "no_shifter", "open_output", "two_modules"])
def test_unreadable_netlist_fails(tmp_path, edits, message):
    with pytest.raises(NetlistError, match=message):
        netlist.thick_faults(netlist.read(edited(tmp_path, *edits)))


PROBE = {"inputs": {"A": "VDD", "ISO": "VDDH"}, "outputs": {"X": ("VDDH", "A")}}


def test_thick_input_comes_from_a_block_pin(tmp_path, monkeypatch):
    monkeypatch.setitem(library.CELLS, "ovel_probe_1", PROBE)
    text = block.top(["ovel_probe_1"])
    assert "input  wire ovel_probe_1_ISO" in text and ".ISO(ovel_probe_1_ISO)" in text
    assert library.thick_pins("ovel_probe_1") == ["ISO", "X"]
    cases = {"ovel_probe_1_ISO": [], "net2": ["the 3.3 V net net2 of u_probe/ISO reaches no block pin"]}
    for net, faults in cases.items():
        path = edited(tmp_path, (" sg13g2_fill_1 FILLER_0_0 ();",
                                 f" ovel_probe_1 u_probe (.A(\\a[1] ),\n    .ISO({net}),\n    .X(ovel_probe_1_X[0]));"),
                      (" output [1:0] ovel_lsup_1_X;", " output [1:0] ovel_lsup_1_X;\n input ovel_probe_1_ISO;\n"
                                                        " output [0:0] ovel_probe_1_X;"))
        assert netlist.thick_faults(netlist.read(path)) == faults
    tied = edited(tmp_path, (" sg13g2_fill_1 FILLER_0_0 ();", " ovel_probe_1 u_probe (.A(\\a[1] ),\n    .ISO(net2),\n"
                             "    .X(ovel_lsup_1_X[1]));\n sg13g2_tielo tie (.L_LO(net2));"))
    faults = netlist.thick_faults(netlist.read(tied))
    assert any("sg13g2_tielo tie/L_LO is on the 3.3 V net net2" in line for line in faults), faults


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.read(tmp_path / "none.v")
