"""qsq_loop: the up-down squarers' loop devices and their read-out copies, each one unit of three
series segments, drawn as one common-centroid group over three rows and read back from the GDS."""
import copy
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from sprygm import netlist, sizing
from sprygm.layout import checks as C
from sprygm.layout import rules as R
from sprygm.layout.build import record_rows
from sprygm.layout.cells import write_gds
from sprygm.layout.dense import dense_group
from sprygm.layout.devices import guard_ring
from sprygm.layout.readback import readback
from sprygm.layout.route import Channel, route

ROOT = Path(__file__).resolve().parent.parent
CLEAN = {"guard_ring": [], "dummies": [], "common_centroid": []}


def loop(rec):
    return copy.deepcopy(rec["qsq_loop"])


def fail_messages(ex, rec):
    return {name: fails for name, fails, _ in C.check(ex, rec)}


def rows(ex):
    return sorted({round(d.y) for d in ex.devices})


def row(ex, y):
    return sorted((d for d in ex.devices if round(d.y) == y), key=lambda d: d.x)


def draw(drawn_rows, rec, path):
    ly = db.Layout()
    ly.dbu = 0.001
    top, _ = dense_group(ly, "qsq_loop", "nfet", drawn_rows, "VSS", netlist.ports("qsq_loop", rec), uniform=True)
    write_gds(top, path)
    return path


# drawn cell

def test_loop_reads_back_as_the_record(gds, rec):
    assert readback(gds["qsq_loop"], "qsq_loop", rec) == []


def test_loop_devices_sizes_and_nets(gds, rec):
    ex = C.read(gds["qsq_loop"])
    assert len(ex.devices) == len(sizing.letters(rec["qsq_loop"])) == 39
    assert all(d.kind == "nfet" and round(d.w) == 4000 and round(d.l) == 10665 for d in ex.devices)
    assert all(d.nets["b"] == "VSS" for d in ex.devices)
    fingers = C.matched(ex, netlist.group_nets("qsq_loop", rec), C.series("qsq_loop", rec))
    assert {k: len(f) for k, f in fingers.items()} == {dev["letter"]: 3 for dev in rec["qsq_loop"]["devices"]}
    m3cp = fingers["E"]
    assert {d.nets["g"] for d in m3cp} == {"G3"}
    ends = [n for d in m3cp for n in d.sd() if not n.startswith("$")]
    assert sorted(ends) == ["SP", "XP"]
    assert sum(C.is_dummy(d) for d in ex.devices) == 6


def test_read_out_copies_share_their_drain(gds, rec):
    ex = C.read(gds["qsq_loop"])
    fingers = C.matched(ex, netlist.group_nets("qsq_loop", rec), C.series("qsq_loop", rec))
    for letter, gate, source in (("K", "G1M", "T"), ("L", "G3", "SM")):
        assert {d.nets["g"] for d in fingers[letter]} == {gate}
        assert sorted(n for d in fingers[letter] for n in d.sd() if not n.startswith("$")) == sorted(["XR", source])


def test_inner_nodes_are_unlabelled_nets_of_two_segments(gds, rec):
    ex = C.read(gds["qsq_loop"])
    inner = {}
    for d in ex.devices:
        for n in d.sd():
            if n not in netlist.ports("qsq_loop", rec):
                inner.setdefault(n, []).append(d)
    assert len(inner) == 22 and all(len(ds) == 2 for ds in inner.values())


def test_loop_passes_every_check(gds, rec):
    assert fail_messages(C.read(gds["qsq_loop"]), rec) == CLEAN


def test_loop_centroids_coincide_with_one_segment_in_each_row(gds, rec):
    ex = C.read(gds["qsq_loop"])
    nets = netlist.group_nets("qsq_loop", rec)
    series = C.series("qsq_loop", rec)
    assert len(C.centroids(ex, nets, series)) == 11 and C.centroid_offset(ex, nets, series) < 1
    for fingers in C.matched(ex, nets, series).values():
        assert len({d.rows for d in fingers}) == 3
    # so every centroid stands at the rows' mean height, whatever their pitch
    middle = sum(rows(ex)) / 3
    assert all(abs(y - middle) < 1 for _, y in C.centroids(ex, nets, series).values())


def test_gates_stand_at_one_pitch_in_columns_every_row_shares(gds):
    ex = C.read(gds["qsq_loop"])
    columns = [[round(d.x) for d in row(ex, y)] for y in rows(ex)]
    assert columns[0] == columns[1] == columns[2]
    assert len({b - a for a, b in zip(columns[0], columns[0][1:])}) == 1


def test_three_rows_of_thirteen_end_in_dummies(gds):
    ex = C.read(gds["qsq_loop"])
    for y in rows(ex):
        fingers = row(ex, y)
        assert len(fingers) == 13 and C.is_dummy(fingers[0]) and C.is_dummy(fingers[-1])


def test_every_diffusion_within_latch_up_distance_of_a_tap(gds):
    # Magic's LU.2: n-diff within 15 um of a p-tap; the ring alone keeps the three rows in reach
    regions = C.read(gds["qsq_loop"]).regions
    assert (regions["diff"] - regions["tap"].sized(14000)).is_empty()


@pytest.mark.parametrize("pattern", [
    ["DAJFGCKEBHILD", "DILKGHJBAFECD", "DECBHLFIAKGJD"],     # neighbours swapped in the lower row
    ["DIAFGCKEBHILD", "DJLKGHJBAFECD", "DECBHLFIAKGJD"],     # J and I swapped across rows: x holds, y moves
], ids=["swapped_in_row", "swapped_across_rows"])
def test_one_segment_out_of_place_fails_centroid(build, rec, pattern):
    p = build("qsq_loop", pattern=pattern)
    fails = fail_messages(C.read(p), rec)["common_centroid"]
    assert len(fails) == 1 and "centroids" in fails[0]
    assert readback(p, "qsq_loop", rec) == []


def test_broken_chain_is_no_device(rec, tmp_path):
    # M1P's middle segment drawn onto T: its unit is two segments, its last segment a stray one
    drawn_rows = record_rows("qsq_loop", rec)
    middle = next(n for n in drawn_rows[1].fingers if n and n["d"] == "M1P_1")
    middle["s"] = "T"
    ex = C.read(draw(drawn_rows, rec, tmp_path / "broken.gds"))
    assert fail_messages(ex, rec)["common_centroid"] == ["no finger of device A (D=G1P G=G1P S=T)"]
    fails = readback(ex.path, "qsq_loop", rec)
    assert sum("is no device of [qsq_loop]" in f for f in fails) == 3
    assert "0 fingers of A drawn, record's pattern" in fails[-1]


def test_device_missing_from_layout_fails_centroid(build, rec):
    r = copy.deepcopy(rec)
    r["qsq_loop"]["devices"][0]["g"] = "G3"      # no drawn unit has these nets
    fails = fail_messages(C.read(build("qsq_loop")), r)["common_centroid"]
    assert fails == ["no finger of device A (D=G1P G=G3 S=T)"]


# centroid check on N devices

def _device(x, y, d):
    return C.Device(d, "nfet", x, y, 1000, 1000, {"d": d, "g": "G", "s": "VSS", "b": "VSS"}, (0, 1000))


def _ex(*offsets):
    devices = [_device(5000 + dx, 2000, f"D{i}") for i, dx in enumerate(offsets)]
    return C.Extracted(Path("synthetic"), "synthetic", {}, devices), {f"D{i}": f"D{i}" for i in range(len(offsets))}


@pytest.mark.parametrize("offsets", [(0, 0, 9), (9, 0, 0)], ids=["off_last", "off_first"])
def test_centroids_within_tolerance_pass(offsets):
    assert C.common_centroid(*_ex(*offsets)) == []


@pytest.mark.parametrize("offsets", [(0, 0, 11), (11, 0, 0)], ids=["off_last", "off_first"])
def test_centroid_just_past_tolerance_fails(offsets):
    fails = C.common_centroid(*_ex(*offsets))
    assert len(fails) == 1 and "11 nm apart" in fails[0]


def test_centroids_compared_pairwise_not_with_the_first():
    # Both within 8 nm of the first, 16 nm from each other.
    fails = C.common_centroid(*_ex(0, 8, -8))
    assert len(fails) == 1 and "16 nm apart" in fails[0]


# series units

def _segment(name, d, s, g="G"):
    return C.Device(name, "nfet", 0, 0, 1000, 1000, {"d": d, "g": g, "s": s, "b": "VSS"}, (0, 1000))


def _unit_keys(*devices):
    ex = C.Extracted(Path("synthetic"), "synthetic", {}, list(devices))
    of = C.units(ex, C.Series(3, frozenset({"A", "B", "G", "VSS"})))
    return [of[id(d)] for d in devices]


def test_chain_of_three_is_a_unit():
    keys = _unit_keys(_segment("x0", "A", "$1"), _segment("x1", "$1", "$2"), _segment("x2", "$2", "B"))
    assert set(keys) == {(frozenset({"G"}), frozenset({"A", "B"}), 3)}


def test_a_gate_capacitor_is_a_unit_of_one():
    # source and drain both on the supply, gate on a loop's node
    keys = _unit_keys(_segment("c0", "VSS", "VSS", g="XP"), _segment("c1", "VSS", "VSS", g="XP"))
    assert set(keys) == {(frozenset({"XP"}), frozenset({"VSS"}), 1)}
    inner = _unit_keys(_segment("c0", "$1", "$1", g="XP"))
    assert inner[0][2] == 0


@pytest.mark.parametrize("devices", [
    [("A", "$1"), ("$1", "B"), ("$1", "B")],          # two segments in parallel
    [("A", "$1"), ("$1", "$2"), ("$1", "B")],         # a branch, $2 left open
    [("A", "$1"), ("$1", "$2"), ("$2", "$1")],        # a loop, never reaching B
], ids=["parallel", "branch", "loop"])
def test_three_segments_that_are_no_chain_are_no_unit(devices):
    keys = _unit_keys(*(_segment(f"x{i}", d, s) for i, (d, s) in enumerate(devices)))
    assert all(k[2] == 0 for k in keys)


# channel router (qsq_pair, pmirror) and ring

def _port(x, y0, y1):
    return db.Box(x - R.STRAP // 2, y0, x + R.STRAP // 2, y1)


@pytest.mark.parametrize("dx,ok", [(R.STRAP + R.MET1_SPACE, True), (R.STRAP + R.MET1_SPACE - R.GRID, False)])
def test_straps_of_two_nets_keep_the_met1_space(dx, ok):
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("t")
    terminals = [(0, _port(0, 0, 1000), "A", 0), (dx, _port(dx, 0, 1000), "B", 0)]
    if ok:
        tracks = route(cell, terminals, {0: Channel(-700, False)}, 2000)
        assert {t.net for t in tracks.values()} == {"A", "B"}
    else:
        with pytest.raises(ValueError, match="straps would touch"):
            route(cell, terminals, {0: Channel(-700, False)}, 2000)


def test_tap_bar_outside_the_ring_hole_refused():
    ly = db.Layout()
    ly.dbu = 0.001
    inner = db.Box(0, 0, 20000, 10000)
    guard_ring(ly, "inside", "ptap", inner, [5000])
    with pytest.raises(ValueError, match="leaves the ring's hole"):
        guard_ring(ly, "outside", "ptap", inner, [10000])


def test_finger_nets_that_do_not_fit_the_pattern_refused(rec, tmp_path):
    drawn_rows = record_rows("qsq_loop", rec)
    drawn_rows[2].fingers.pop()
    with pytest.raises(ValueError, match="do not fit its letters"):
        draw(drawn_rows, rec, tmp_path / "short.gds")


# sizing record

def test_record_loop_section_passes(rec):
    assert sizing.check_loop("qsq_loop", loop(rec)) == list("ABCEFGHIJKL")


def test_record_loop_is_the_studys_t4_with_the_m_copies(rec):
    # the study's W/L of 6/48 um at the area allocation's 4 um finger width (Area and matching)
    g = rec["qsq_loop"]
    assert (g["w_finger_um"], g["l_um"], g["segments"]) == (4.0, 10.665, 3)
    assert [dev["name"] for dev in g["devices"]] == ["M1P", "M2P", "M3P", "M3CP", "M1CP", "M1M", "M2M", "M3M", "M4",
                                                     "M1CM", "M3CM"]
    assert all("units" not in dev for dev in g["devices"])


def test_record_loop_twins_are_point_mirrors(rec):
    twin = dict(zip("ABCEFJD", "GHILKJD"))
    twin |= {v: k for k, v in twin.items()}
    pattern = rec["qsq_loop"]["pattern"]
    assert ["".join(twin[k] for k in row) for row in pattern] == [row[::-1] for row in pattern[::-1]]


@pytest.mark.parametrize("key", sizing.LOOP_KEYS)
def test_missing_key_fails(rec, key):
    g = loop(rec)
    del g[key]
    with pytest.raises(sizing.SizingError, match=f"lacks {key}"):
        sizing.check_loop("qsq_loop", g)


@pytest.mark.parametrize("key", ["letter", "name", "d", "g", "s"])
def test_device_missing_key_fails(rec, key):
    g = loop(rec)
    del g["devices"][3][key]
    with pytest.raises(sizing.SizingError, match=f"device 4 lacks {key}"):
        sizing.check_loop("qsq_loop", g)


@pytest.mark.parametrize("change,message", [
    (lambda g: g.update(pattern=["DJAFGCKEBHILD", "DILKGHJBAFECD", "DECBHLFIAKGJ"]), "must end in dummies"),
    (lambda g: g.update(pattern=["DJAFGCKEBHILD", "DILKGHJBAFECD", "DECBHLFIAAKGJD"]),
     "gives device A 4 fingers, not 3"),
    (lambda g: g.update(pattern=["DJAFGCKEBHILD", "DILKGHJBAFECD", "DECBHLFIKGJD"]), "gives device A 2 fingers, not 3"),
    (lambda g: g.update(pattern=["DJAFGCKEBHILD", "DILKGHJBAFECD", "DECBHLFIXKGJD"]), "letters of no device: X"),
    (lambda g: g.update(pattern=["DJAFGCKEBHILD", "", "DECBHLFIAKGJD"]), "row of letters or a list of rows"),
    (lambda g: g.update(pattern=["DJAFGCEBHILD", "DILGHJBAFECD", "DECBHLFIAGJD"]), "gives device K 0 fingers, not 3"),
    (lambda g: g.update(pattern=42), "row of letters or a list of rows"),
    (lambda g: g.update(segments=3.0), "no count"),
    (lambda g: g.update(segments=0), "no count"),
    (lambda g: g.update(segments=2), "gives device A 3 fingers, not 2"),
    (lambda g: g.update(fingers=2), "unknown key fingers"),
    (lambda g: g.update(l_um="16"), "no size"),
    (lambda g: g.update(w_finger_um=6.0025), "not on the 5 nm grid"),
    (lambda g: g.update(kind="nokit"), "neither nfet nor pfet"),
    (lambda g: g["devices"][1].update(letter="D"), "one letter, not D"),
    (lambda g: g["devices"][1].update(letter="A"), "named twice"),
    (lambda g: g["devices"][1].update(name="M1P"), "named twice"),
    (lambda g: g["devices"][1].update(units=0), "units = 0 is no count"),
    (lambda g: g["devices"][1].update(units=2), "gives device B 3 fingers, not 6"),
    (lambda g: g["devices"][1].update(m=2), "unknown key m"),
    (lambda g: g["devices"].__setitem__(2, "M3P"), "device 3 is not a table"),
    (lambda g: g.update(devices=[]), "list of tables"),
    (lambda g: g.update(ports=g["ports"][:-1]), "are not the devices' nets"),
    (lambda g: g.update(ports=g["ports"] + ["G1P"]), "distinct net names"),
], ids=["row_without_end_dummy", "four_segments", "two_segments", "stray_letter", "empty_row", "copy_undrawn",
        "pattern_number",
        "segments_float", "segments_zero", "segments_fewer", "fingers_key", "length_text", "w_off_grid",
        "unknown_kind", "letter_d", "letter_twice", "name_twice", "units_zero", "units_more", "device_unknown_key",
        "device_not_table", "no_devices", "port_missing", "port_twice"])
def test_garbled_section_fails(rec, change, message):
    g = loop(rec)
    change(g)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_loop("qsq_loop", g)


def test_record_without_loop_section_fails(tmp_path):
    text = (ROOT / "design" / "qsmult.sizing.toml").read_text()
    start = text.index("[qsq_loop]")
    p = tmp_path / "rec.toml"
    for part in ("gaincell.sizing.toml", "block.sizing.toml", "mapping.sizing.toml"):
        shutil.copy(ROOT / "design" / part, tmp_path)
    p.write_text(text[:start] + text[text.index("\n# qsq_bias", start):])
    with pytest.raises(sizing.SizingError, match=r"has no \[qsq_loop\]"):
        sizing.load(p)


def test_record_file_with_a_key_missing_fails(tmp_path):
    text = (ROOT / "design" / "qsmult.sizing.toml").read_text()
    start = text.index("[qsq_loop]")
    end = text.index("[qsq_bias]")
    p = tmp_path / "rec.toml"
    for part in ("gaincell.sizing.toml", "block.sizing.toml", "mapping.sizing.toml"):
        shutil.copy(ROOT / "design" / part, tmp_path)
    p.write_text(text[:start] + text[start:end].replace("segments = 3", "") + text[end:])
    with pytest.raises(sizing.SizingError, match=r"\[qsq_loop\] lacks segments"):
        sizing.load(p)
