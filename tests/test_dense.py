"""sprygm.layout.dense: region widths, track packing, shared diffusion, uncontacted inner nodes,
rows at one pitch, refused rows, tap bars and one row by hand, each read from its GDS where drawn."""
import klayout.db as db
import pytest

from sprygm.layout import checks as C
from sprygm.layout import dense as D
from sprygm.layout import rules as R
from sprygm.layout.cells import write_gds

# Below this length the met1 space from a contact's vertical to the gate's asks more than licon.11.
SHORT_L = 2 * D.VERT_SPACE - (R.LICON + 2 * R.LICON_GATE_SPACE)     # 520 nm
NPC_SPACE = 270                                                       # npc.2


def finger(d, g, s):
    return {"d": d, "g": g, "s": s}


def draw(tmp_path, rows, kind="nfet", supply="VSS", ports=None, uniform=False):
    ly = db.Layout()
    ly.dbu = 0.001
    top, placed = D.dense_group(ly, "t", kind, rows, supply, ports, uniform)
    p = tmp_path / f"t_{len(list(tmp_path.iterdir()))}.gds"
    write_gds(top, p)
    return C.read(p), placed


def out_of_reach(ex):
    return ex.regions["diff"] - ex.regions["tap"].sized(D.LATCHUP_NM)


def gate_pitches(placed):
    xs = [x for _, x, _ in placed.gates]
    return {round(b - a) for a, b in zip(xs, xs[1:])}


# region widths

@pytest.mark.parametrize("l,gap", [(500, 300), (SHORT_L - R.GRID, 285), (SHORT_L, 280), (SHORT_L + R.GRID, 280),
                                   (20000, 280)], ids=["short", "just_short", "at_limit", "just_long", "long"])
def test_contacted_gap_keeps_met1_space_for_short_gates_and_licon_rule_otherwise(l, gap):
    assert D.contacted_gap(l) == gap
    # the contact's vertical stands at the gap's middle, the gates' over their centres
    assert gap >= R.LICON + 2 * R.LICON_GATE_SPACE and (gap + l) / 2 >= D.VERT_SPACE
    narrower = gap - R.GRID
    assert narrower < R.LICON + 2 * R.LICON_GATE_SPACE or (narrower + l) / 2 < D.VERT_SPACE


@pytest.mark.parametrize("l,end", [(500, 295), (SHORT_L - R.GRID, 290), (SHORT_L, 285), (SHORT_L + R.GRID, 285),
                                   (20000, 285)], ids=["short", "just_short", "at_limit", "just_long", "long"])
def test_end_region_keeps_met1_space_for_short_gates_and_licon_rule_otherwise(l, end):
    contact = R.LICON_DIFF_ENC1 + R.LICON / 2
    assert D.end_region(l) == end
    assert end >= R.LICON_DIFF_ENC1 + R.LICON + R.LICON_GATE_SPACE and end + l / 2 - contact >= D.VERT_SPACE
    narrower = end - R.GRID
    assert narrower < R.LICON_DIFF_ENC1 + R.LICON + R.LICON_GATE_SPACE or narrower + l / 2 - contact < D.VERT_SPACE


def test_short_gate_row_holds_met1_space_exactly(tmp_path):
    # L = 0.5 um: shared contacted regions, a break and both ends, with the verticals at their least space
    rows = [D.Row(1000, 500, [None, finger("X", "G", "VSS"), finger("X", "G", "Y"), finger("Z", "H", "Y"), None],
                  "DAABD")]
    ex, _ = draw(tmp_path, rows)
    met1 = ex.regions["met1"]
    assert met1.space_check(R.MET1_SPACE).is_empty()
    assert not met1.space_check(R.MET1_SPACE + R.GRID).is_empty()


def test_long_gate_row_holds_licon_to_gate_space_exactly(tmp_path):
    rows = [D.Row(1000, 20000, [None, finger("X", "G", "VSS"), finger("X", "G", "Y"), None], "DAAD")]
    ex, _ = draw(tmp_path, rows)
    r = ex.regions
    gate = r["poly"] & r["diff"]
    licon = r["licon"] & r["diff"]
    assert licon.separation_check(gate, R.LICON_GATE_SPACE).is_empty()
    assert not licon.separation_check(gate, R.LICON_GATE_SPACE + R.GRID).is_empty()


# track packing

@pytest.mark.parametrize("gap,levels", [(R.MET2_SPACE, 1), (R.MET2_SPACE - R.GRID, 2)], ids=["at_space", "under"])
@pytest.mark.parametrize("left", ["A", "B"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_pack_shares_a_level_only_where_spans_leave_the_met2_space(gap, levels, left, reverse):
    right = "B" if left == "A" else "A"
    spans = [(0, 1000, left), (1000 + gap, 3000, right)]
    where = D._pack(spans[::-1] if reverse else spans)
    assert set(where) == {"A", "B"} and len(set(where.values())) == levels


def test_pack_reuses_the_lowest_free_level():
    where = D._pack([(0, 1000, "A"), (0, 2000, "B"), (1140, 3000, "C"), (2140, 4000, "E")])
    assert where == {"A": 0, "B": 1, "C": 0, "E": 1}


# shared diffusion

def test_orient_shares_diffusion_where_nets_meet(tmp_path):
    fingers = [None, finger("X", "G", "VSS"), finger("X", "G", "Y"), finger("Z", "H", "Y"), None]
    assert D._orient(fingers, "VSS") == [("VSS", "VSS"), ("VSS", "X"), ("X", "Y"), ("Y", "Z"), ("VSS", "VSS")]
    # a single break, before the last dummy
    ex, _ = draw(tmp_path, [D.Row(1000, 1000, fingers, "DAABD")])
    assert ex.regions["diff"].count() == 2


def test_orient_turns_a_finger_towards_its_right_neighbour():
    fingers = [None, finger("B", "G", "A"), finger("C", "H", "A"), None]
    assert D._orient(fingers, "VSS") == [("VSS", "VSS"), ("B", "A"), ("A", "C"), ("VSS", "VSS")]


# uncontacted inner nodes

SERIES = D.Row(1000, 1000, [None, finger("X", "G", "N"), finger("N", "G", "VSS"), None], "DAAD")


def contacted_nets(rows, ports):
    _, contacts, gates = D._plan_row(rows[0], "VSS", D._terminal_count(rows, "VSS"), ports)
    return [n for _, n, _ in contacts], gates[2][0] - gates[1][1]


def test_inner_node_of_two_terminals_and_no_port_is_uncontacted(tmp_path):
    nets, gap = contacted_nets([SERIES], {"X", "G"})
    assert "N" not in nets and gap == R.POLY_SPACE
    ex, _ = draw(tmp_path, [SERIES], ports={"X", "G"})
    inner = [d for d in ex.devices if any(n.startswith("$") for n in d.sd())]
    assert len(inner) == 2 and len(set.intersection(*(d.sd() for d in inner))) == 1
    between = db.Region(db.Box(min(d.x for d in inner), 0, max(d.x for d in inner), 1000))
    assert (ex.regions["licon"] & between & ex.regions["diff"]).is_empty()


@pytest.mark.parametrize("rows,ports", [
    ([SERIES], {"X", "G", "N"}),
    ([SERIES, D.Row(1000, 1000, [None, finger("N", "G", "VSS"), None], "DAD")], {"X", "G"}),
    ([SERIES, D.Row(1000, 1000, [None, finger("VSS", "N", "VSS"), None], "DAD")], {"X", "G"}),
], ids=["port", "third_terminal", "also_a_gate"])
def test_inner_node_that_is_a_port_or_has_more_terminals_is_contacted(rows, ports):
    nets, gap = contacted_nets(rows, ports)
    assert "N" in nets and gap == D.contacted_gap(1000)


def test_inner_node_keeps_npc_space_at_the_shortest_clean_gate(tmp_path):
    # at L = 430 nm the gate heads' npc boxes stand exactly npc.2 apart across poly space
    row = D.Row(1000, 430, SERIES.fingers, "DAAD")
    ex, _ = draw(tmp_path, [row], ports={"X", "G"})
    assert ex.regions["npc"].space_check(NPC_SPACE).is_empty()


def test_inner_node_keeps_npc_space_just_under(tmp_path):
    row = D.Row(1000, 425, SERIES.fingers, "DAAD")
    ex, _ = draw(tmp_path, [row], ports={"X", "G"})
    assert ex.regions["npc"].space_check(NPC_SPACE).is_empty()


# rows at one pitch

MIXED = [None, finger("X", "G", "N"), finger("N", "G", "VSS"), finger("Y", "H", "VSS"), finger("Z", "H", "Q"), None]


def test_uniform_row_puts_every_gate_at_one_pitch():
    # a break, an inner node, a contacted shared region, a break and a break
    row = D.Row(1000, 1000, MIXED, "DAABBD")
    ports = {"X", "G", "Y", "H", "Z", "Q"}
    count = D._terminal_count([row], "VSS")
    pitches = {}
    for uniform in (True, False):
        _, _, gates = D._plan_row(row, "VSS", count, ports, uniform)
        pitches[uniform] = {b[0] - a[0] for a, b in zip(gates, gates[1:])}
    assert pitches[True] == {1000 + D.break_gap(1000)}
    assert len(pitches[False]) == 3


def test_uniform_row_of_two_lengths_refused(tmp_path):
    row = D.Row(1000, [1000, 1000, 1000, 1000, 1000, 500], MIXED, "DAABBD")
    draw(tmp_path, [row])
    with pytest.raises(ValueError, match="one gate length"):
        draw(tmp_path, [row], uniform=True)


# refused rows

@pytest.mark.parametrize("kind,rows,message", [
    ("nfet", [D.Row(1000, 1000, [finger("X", "G", "VSS"), finger("X", "G", "VSS"), None], "AAD")], "end in dummies"),
    ("nfet", [D.Row(1000, 1000, [None, finger("X", "G", "VSS"), finger("X", "G", "VSS")], "DAA")], "end in dummies"),
    ("nfet", [D.Row(415, 1000, [None, finger("X", "G", "VSS"), None], "DAD")], "not drawable"),
    ("nfet", [D.Row(1000, D.HEAD_LEAST_L - R.GRID, [None, finger("X", "G", "VSS"), None], "DAD")], "not drawable"),
    ("nfet", [D.Row(1002, 1000, [None, finger("X", "G", "VSS"), None], "DAD")], "not drawable"),
    ("nfet", [D.Row(1000, 1000, [None, finger("X", "G", "VSS"), None], "DAAD")], "do not fit its letters"),
    ("nfet", [D.Row(1000, 1000, [], "")], "do not fit its letters"),
    ("nfet", [], "no rows"),
    ("nmos", [D.Row(1000, 1000, [None, finger("X", "G", "VSS"), None], "DAD")], "unknown device kind"),
], ids=["no_left_dummy", "no_right_dummy", "under_least_width", "under_least_length", "w_off_grid",
        "nets_not_fitting_letters", "empty_row", "no_rows", "unknown_kind"])
def test_bad_row_refused(tmp_path, kind, rows, message):
    with pytest.raises(ValueError, match=message):
        draw(tmp_path, rows, kind=kind)


@pytest.mark.parametrize("w,l", [(R.MOS_W_MIN, 1000), (1000, D.HEAD_LEAST_L)], ids=["least_width", "least_length"])
def test_least_finger_drawn(tmp_path, w, l):
    ex, _ = draw(tmp_path, [D.Row(w, l, [None, finger("X", "G", "VSS"), None], "DAD")])
    assert [(round(d.w), round(d.l)) for d in ex.devices] == [(w, l)] * 3
    assert C.guard_ring(ex) == [] and C.dummies(ex) == []


# tap bars

def stack(n, w=4000, l=1000):
    return [D.Row(w, l, [None, finger("X", "G", "VSS"), finger("X", "G", "VSS"), None], "DAAD") for _ in range(n)]


def test_tall_stack_gets_tap_bars_that_keep_every_diffusion_in_reach(tmp_path):
    ex, placed = draw(tmp_path, stack(12))
    assert len(placed.bars) >= 2 and out_of_reach(ex).is_empty()
    assert C.guard_ring(ex) == []


def test_short_stack_gets_no_tap_bar(tmp_path):
    ex, placed = draw(tmp_path, stack(2))
    tap = ex.regions["tap"]
    assert placed.bars == [] and tap.count() == 1 and tap.holes().count() == 1
    assert out_of_reach(ex).is_empty()


@pytest.mark.parametrize("w,bars", [(12935, 0), (12940, 1)], ids=["span_at_limit", "just_past"])
def test_bar_appears_just_past_twice_the_latch_up_distance(tmp_path, w, bars):
    # two rows at W = 12.935 um fill the ring's hole to exactly 28 um; 5 nm more asks for a bar
    ex, placed = draw(tmp_path, stack(2, w, 20000))
    holes = [p.bbox().height() for p in ex.regions["tap"].holes().each()]
    assert len(placed.bars) == bars and len(holes) == bars + 1
    assert max(holes) <= 2 * D.LATCHUP_NM and (bars or holes == [2 * D.LATCHUP_NM])
    assert out_of_reach(ex).is_empty()


def test_row_too_tall_for_the_latch_up_distance_is_refused_or_in_reach(tmp_path):
    try:
        ex, _ = draw(tmp_path, [D.Row(27500, 20000, [None, finger("X", "G", "VSS"), None], "DAD")])
    except ValueError:
        return
    assert out_of_reach(ex).is_empty()


def test_ring_cut_fails_only_the_rows_it_opens(tmp_path):
    ex, placed = draw(tmp_path, stack(12))
    ly = db.Layout()
    ly.read(str(ex.path))
    top = ly.top_cell()
    shapes = top.shapes(ly.find_layer(*R.LAYERS["tap"]))
    tap = db.Region(shapes)
    b = tap.bbox()
    cy = (max(placed.bars) + b.top) // 2
    shapes.clear()
    shapes.insert(tap - db.Region(db.Box(b.left - 10, cy - 300, b.left + R.RING_WIDTH + 10, cy + 300)))
    ly.write(str(tmp_path / "cut.gds"))
    fails = C.guard_ring(C.read(tmp_path / "cut.gds"))
    islands = ex.regions["diff"].interacting(ex.regions["poly"])
    opened = [p for p in islands.each() if p.bbox().bottom > max(placed.bars)]
    assert 0 < len(opened) < islands.count()
    assert len(fails) == len(opened) and all("is not inside a closed p+ tap ring" in f for f in fails)


# one row by hand

def test_row_width_and_gate_area_by_hand(tmp_path):
    w, l = 2000, 20000
    ex, _ = draw(tmp_path, [D.Row(w, l, [None, finger("X", "G", "VSS"), None], "DAD")])
    # end region: licon.5c 0.06 + licon 0.17 + licon.11 0.055 = 0.285 um (poly.7's 0.25 is less, and at
    # L = 20 um the met1 space asks nothing); the source shares VSS with the left dummy across
    # licon 0.17 + 2 x 0.055 = 0.28 um; the drain X breaks from the right dummy, two end regions
    # and difftap.3's 0.27 um.
    end = 60 + 170 + 55
    width = end + l + (170 + 2 * 55) + l + end + 270 + end + l + end
    assert width == 61690
    assert abs(ex.regions["diff"].bbox().width() - width) <= 5
    assert (ex.regions["poly"] & ex.regions["diff"]).area() == 3 * w * l
