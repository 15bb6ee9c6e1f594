"""qsq_bias: the squarers' pfet bias, nine units of three series segments on a 3 x 3 grid of units
around the diode, read back from the GDS."""
import copy
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from sprygm import netlist, sizing
from sprygm.layout import checks as C
from sprygm.layout import rules as R
from sprygm.layout.readback import readback

ROOT = Path(__file__).resolve().parent.parent
CLEAN = {"guard_ring": [], "dummies": [], "common_centroid": []}


def fail_messages(ex, rec):
    return {name: fails for name, fails, _ in C.check(ex, rec)}


def rows(ex):
    return sorted({round(d.y) for d in ex.devices})


def row(ex, y):
    return sorted((d for d in ex.devices if round(d.y) == y), key=lambda d: d.x)


# drawn cell

def test_bias_reads_back_as_the_record(gds, rec):
    assert readback(gds["qsq_bias"], "qsq_bias", rec) == []


def test_bias_devices_sizes_and_nets(gds, rec):
    ex = C.read(gds["qsq_bias"])
    assert len(ex.devices) == len(sizing.letters(rec["qsq_bias"])) == 33
    assert all(d.kind == "pfet" and round(d.w) == 1500 and round(d.l) == 14000 for d in ex.devices)
    assert all(d.nets["b"] == "VDD" for d in ex.devices)
    fingers = C.matched(ex, netlist.group_nets("qsq_bias", rec), C.series("qsq_bias", rec))
    assert {k: len(f) for k, f in fingers.items()} == {"B": 3, "P": 12, "M": 12}
    assert all(d.nets["g"] == "VPB" for f in fingers.values() for d in f)
    assert sum(C.is_dummy(d) for d in ex.devices) == 6


def test_bias_passes_every_check(gds, rec):
    assert fail_messages(C.read(gds["qsq_bias"]), rec) == CLEAN


def test_bias_centroids_coincide_on_the_diodes_middle_segment(gds, rec):
    ex = C.read(gds["qsq_bias"])
    nets = netlist.group_nets("qsq_bias", rec)
    series = C.series("qsq_bias", rec)
    assert C.centroid_offset(ex, nets, series) < 1
    middle = row(ex, rows(ex)[1])[5]
    assert middle in C.matched(ex, nets, series)["B"]
    for x, y in C.centroids(ex, nets, series).values():
        assert abs(x - middle.x) < 1 and abs(y - middle.y) < 1


def test_three_rows_of_eleven_end_in_dummies(gds):
    ex = C.read(gds["qsq_bias"])
    for y in rows(ex):
        fingers = row(ex, y)
        assert len(fingers) == 11 and C.is_dummy(fingers[0]) and C.is_dummy(fingers[-1])


def test_each_unit_on_three_neighbouring_fingers(gds):
    ex = C.read(gds["qsq_bias"])
    for y in rows(ex):
        inner = row(ex, y)[1:-1]
        for u in range(3):
            left, middle, right = inner[3 * u:3 * u + 3]
            assert all(n.startswith("$") for n in (left.sd() & middle.sd()) | (middle.sd() & right.sd()))
            # inner nodes carry no contact, so the segments stand at poly space
            assert all(abs(b.x - a.x - a.l - R.POLY_SPACE) < 1 for a, b in ((left, middle), (middle, right)))
            assert len(left.sd() & middle.sd()) == len(middle.sd() & right.sd()) == 1
            ends = (left.sd() | right.sd()) - middle.sd()
            assert len(ends) == 2 and "VDD" in ends


def test_outer_rows_stand_at_one_distance_from_the_middle_row(gds):
    # M has six segments in the middle row and three in each outer one, P six in each outer row, so
    # their centroids meet only where the middle row lies halfway between the outer ones.
    y0, y1, y2 = rows(C.read(gds["qsq_bias"]))
    assert abs((y1 - y0) - (y2 - y1)) < 1


def test_every_diffusion_within_latch_up_distance_of_a_tap(gds):
    # Magic's LU rules: diffusion within 15 um of a tap of the other type; the ring alone reaches every row
    regions = C.read(gds["qsq_bias"]).regions
    assert (regions["diff"] - regions["tap"].sized(14000)).is_empty()


def test_ring_cut_beside_the_middle_row_fails_every_row(gds, tmp_path):
    # the group is too low for a tap bar, so the one hole of its ring holds all three rows
    ex = C.read(gds["qsq_bias"])
    assert ex.regions["tap"].count() == 1 and ex.regions["tap"].holes().count() == 1
    layout = db.Layout()
    layout.read(str(gds["qsq_bias"]))
    top = layout.top_cell()
    shapes = top.shapes(layout.find_layer(*R.LAYERS["tap"]))
    tap = db.Region(shapes)
    b = tap.bbox()
    cy = b.center().y
    shapes.clear()
    shapes.insert(tap - db.Region(db.Box(b.left - 10, cy - 300, b.left + R.RING_WIDTH + 10, cy + 300)))
    layout.write(str(tmp_path / "cut.gds"))
    fails = C.guard_ring(C.read(tmp_path / "cut.gds"))
    islands = ex.regions["diff"].interacting(ex.regions["poly"])
    assert len({p.bbox().bottom for p in islands.each()}) == 3
    assert len(fails) == islands.count() and all("is not inside a closed n+ tap ring" in f for f in fails)


@pytest.mark.parametrize("pattern", [
    ["DMMMPPPPPPD", "DMMMBBBMMMD", "DMMMPPPPPPD"],     # P and M units swapped in the lower row
    ["DPPPPPPMMMD", "DMMMBBBPPPD", "DMMMPPPMMMD"],     # P and M units swapped across rows: x holds, y moves
], ids=["swapped_in_row", "swapped_across_rows"])
def test_one_unit_out_of_place_fails_centroid(build, rec, pattern):
    p = build("qsq_bias", pattern=pattern)
    fails = fail_messages(C.read(p), rec)["common_centroid"]
    assert len(fails) == 1 and "centroids" in fails[0]
    assert readback(p, "qsq_bias", rec) == []


def test_unit_spread_along_the_row_reads_back_but_moves_the_centroid(build, rec):
    # an M unit's segments at both ends of the lower row: still a chain, no longer in place
    p = build("qsq_bias", pattern=["DMPPPPPPMMD", "DMMMBBBMMMD", "DMMMPPPPPPD"])
    assert readback(p, "qsq_bias", rec) == []
    assert fail_messages(C.read(p), rec)["common_centroid"][0].startswith("centroids")


def test_unit_missing_from_layout_fails_readback(build, rec):
    fails = readback(build("qsq_bias", pattern=["DPPPPPPMMMD", "DMMMBBBDDDD", "DMMMPPPPPPD"]), "qsq_bias", rec)
    assert fails == ["9 dummies drawn, record's pattern ['DPPPPPPMMMD', 'DMMMBBBMMMD', 'DMMMPPPPPPD'] gives 6",
                     "9 fingers of M drawn, record's pattern ['DPPPPPPMMMD', 'DMMMBBBMMMD', 'DMMMPPPPPPD'] gives 12"]


# sizing record

def test_record_bias_is_the_studys_t4(rec):
    g = rec["qsq_bias"]
    assert (g["kind"], g["w_finger_um"], g["l_um"], g["segments"]) == ("pfet", 1.5, 14.0, 3)
    ours = [(dev["name"], dev["d"], dev["g"], dev["s"], sizing.units(dev)) for dev in g["devices"]]
    assert ours == [("PB0", "VPB", "VPB", "VDD", 1), ("P2P", "D2P", "VPB", "VDD", 4), ("P2M", "D2M", "VPB", "VDD", 4)]
    assert sizing.check_loop("qsq_bias", copy.deepcopy(g)) == ["B", "M", "P"]


@pytest.mark.parametrize("change,message", [
    (lambda g: g["devices"][1].update(units=3), "gives device P 12 fingers, not 9"),
    (lambda g: g["devices"][1].update(units=5), "gives device P 12 fingers, not 15"),
    (lambda g: g["devices"][1].update(units=4.0), "units = 4.0 is no count"),
    (lambda g: g["devices"][1].update(units=True), "units = True is no count"),
    (lambda g: g.update(sizes="gaincell.bias"), "unknown key sizes"),
    (lambda g: g.update(kind="nokit"), "neither nfet nor pfet"),
    (lambda g: g.update(pattern=["DPPPPPPMMMD", "DMMMBBBMMMD", "DMMMPPPPPP"]), "must end in dummies"),
    (lambda g: g["devices"].pop(), "are not the devices' nets"),
    (lambda g: g.update(ports=["VPB", "D2P", "D2M"]), "are not the devices' nets"),
], ids=["units_fewer", "units_more", "units_float", "units_bool", "sourced_sizes", "unknown_kind",
        "row_without_end_dummy", "device_dropped", "supply_missing"])
def test_garbled_section_fails(rec, change, message):
    g = copy.deepcopy(rec["qsq_bias"])
    change(g)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_loop("qsq_bias", g)


def test_record_without_bias_section_fails(tmp_path):
    text = (ROOT / "design" / "qsmult.sizing.toml").read_text()
    start = text.index("[qsq_bias]")
    p = tmp_path / "rec.toml"
    for part in ("gaincell.sizing.toml", "block.sizing.toml", "mapping.sizing.toml"):
        shutil.copy(ROOT / "design" / part, tmp_path)
    p.write_text(text[:start] + text[text.index("\n[gaincell]", start):])
    with pytest.raises(sizing.SizingError, match=r"has no \[qsq_bias\]"):
        sizing.load(p)


def test_record_file_with_units_changed_fails(tmp_path):
    text = (ROOT / "design" / "qsmult.sizing.toml").read_text()
    p = tmp_path / "rec.toml"
    for part in ("gaincell.sizing.toml", "block.sizing.toml", "mapping.sizing.toml"):
        shutil.copy(ROOT / "design" / part, tmp_path)
    p.write_text(text.replace('g = "VPB", s = "VDD", units = 4 }', 'g = "VPB", s = "VDD", units = 5 }', 1))
    with pytest.raises(sizing.SizingError, match="gives device P 12 fingers, not 15"):
        sizing.load(p)
