"""qsq_read: the m sum's read-out mirror, two pfet units each of PRI and PRO in two rows, read back
from the GDS."""
import copy
import shutil
from pathlib import Path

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

def test_read_reads_back_as_the_record(gds, rec):
    assert readback(gds["qsq_read"], "qsq_read", rec) == []


def test_read_devices_sizes_and_nets(gds, rec):
    ex = C.read(gds["qsq_read"])
    assert len(ex.devices) == len(sizing.letters(rec["qsq_read"])) == 16
    assert all(d.kind == "pfet" and round(d.w) == 10000 and round(d.l) == 13335 for d in ex.devices)
    assert all(d.nets["b"] == "VDD" for d in ex.devices)
    fingers = C.matched(ex, netlist.group_nets("qsq_read", rec), C.series("qsq_read", rec))
    assert {k: len(f) for k, f in fingers.items()} == {"R": 6, "O": 6}
    assert all(d.nets["g"] == "PGR" for f in fingers.values() for d in f)
    assert sum(C.is_dummy(d) for d in ex.devices) == 4


def test_read_passes_every_check(gds, rec):
    assert fail_messages(C.read(gds["qsq_read"]), rec) == CLEAN


def test_read_centroids_coincide_between_the_middle_fingers(gds, rec):
    ex = C.read(gds["qsq_read"])
    nets = netlist.group_nets("qsq_read", rec)
    series = C.series("qsq_read", rec)
    assert C.centroid_offset(ex, nets, series) < 1
    lower, upper = (row(ex, y) for y in rows(ex))
    middle = ((lower[3].x + lower[4].x) / 2, (lower[3].y + upper[3].y) / 2)
    for x, y in C.centroids(ex, nets, series).values():
        assert abs(x - middle[0]) < 1 and abs(y - middle[1]) < 1


def test_two_rows_of_eight_end_in_dummies(gds):
    ex = C.read(gds["qsq_read"])
    assert len(rows(ex)) == 2
    for y in rows(ex):
        fingers = row(ex, y)
        assert len(fingers) == 8 and C.is_dummy(fingers[0]) and C.is_dummy(fingers[-1])


def test_each_unit_on_three_neighbouring_fingers(gds):
    ex = C.read(gds["qsq_read"])
    for y in rows(ex):
        inner = row(ex, y)[1:-1]
        for u in range(2):
            left, middle, right = inner[3 * u:3 * u + 3]
            assert all(n.startswith("$") for n in (left.sd() & middle.sd()) | (middle.sd() & right.sd()))
            # inner nodes carry no contact, so the segments stand at poly space
            assert all(abs(b.x - a.x - a.l - R.POLY_SPACE) < 1 for a, b in ((left, middle), (middle, right)))
            ends = (left.sd() | right.sd()) - middle.sd()
            assert len(ends) == 2 and "VDD" in ends


def test_every_diffusion_within_latch_up_distance_of_a_tap(gds):
    regions = C.read(gds["qsq_read"]).regions
    assert (regions["diff"] - regions["tap"].sized(14000)).is_empty()


@pytest.mark.parametrize("pattern", [
    ["DRRROOOD", "DRRROOOD"],       # both R units on the left: y holds, x moves
    ["DRROOORD", "DOOORRRD"],       # one R segment at the far end of the lower row
], ids=["units_side_by_side", "segment_spread"])
def test_unit_out_of_place_reads_back_but_fails_centroid(build, rec, pattern):
    p = build("qsq_read", pattern=pattern)
    assert readback(p, "qsq_read", rec) == []
    fails = fail_messages(C.read(p), rec)["common_centroid"]
    assert len(fails) == 1 and fails[0].startswith("centroids")


def test_unit_missing_from_layout_fails_readback(build, rec):
    fails = readback(build("qsq_read", pattern=["DRRROOOD", "DDDDRRRD"]), "qsq_read", rec)
    assert fails == ["7 dummies drawn, record's pattern ['DRRROOOD', 'DOOORRRD'] gives 4",
                     "3 fingers of O drawn, record's pattern ['DRRROOOD', 'DOOORRRD'] gives 6"]


# sizing record

def test_record_read_is_the_flips_unit(rec):
    g = rec["qsq_read"]
    assert (g["kind"], g["w_finger_um"], g["l_um"], g["segments"]) == ("pfet", 10.0, 13.335, 3)
    ours = [(dev["name"], dev["d"], dev["g"], dev["s"], sizing.units(dev)) for dev in g["devices"]]
    assert ours == [("PRI", "XR", "PGR", "VDD", 2), ("PRO", "OM", "PGR", "VDD", 2)]
    assert sizing.check_loop("qsq_read", copy.deepcopy(g)) == ["O", "R"]


@pytest.mark.parametrize("change,message", [
    (lambda g: g["devices"][0].update(units=1), "gives device R 6 fingers, not 3"),
    (lambda g: g["devices"][0].update(units=3), "gives device R 6 fingers, not 9"),
    (lambda g: g.update(pattern=["DRRROOOD", "DOOORRR"]), "must end in dummies"),
    (lambda g: g.update(pattern=["DRRROOOD", "DOOOPRRD"]), "letters of no device: P"),
    (lambda g: g.update(pattern="DRRROOOD"), "gives device R 3 fingers, not 6"),
    (lambda g: g.update(l_um=13.3335), "not on the 5 nm grid"),
    (lambda g: g.update(ports=["PGR", "XR", "OM"]), "are not the devices' nets"),
], ids=["units_fewer", "units_more", "row_without_end_dummy", "stray_letter", "one_row", "l_off_grid",
        "supply_missing"])
def test_garbled_section_fails(rec, change, message):
    g = copy.deepcopy(rec["qsq_read"])
    change(g)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_loop("qsq_read", g)


def test_record_without_read_section_fails(tmp_path):
    text = (ROOT / "design" / "qsmult.sizing.toml").read_text()
    start = text.index("[qsq_read]")
    p = tmp_path / "rec.toml"
    for part in ("gaincell.sizing.toml", "block.sizing.toml", "mapping.sizing.toml"):
        shutil.copy(ROOT / "design" / part, tmp_path)
    p.write_text(text[:start] + text[text.index("\n# qsq_reg", start):])
    with pytest.raises(sizing.SizingError, match=r"has no \[qsq_read\]"):
        sizing.load(p)
