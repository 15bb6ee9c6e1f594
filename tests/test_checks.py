"""sprygm.layout.checks: clean cells pass; a cut ring, a moved centroid, a missing end dummy and
unreadable inputs fail; the density line's gate area is the netlist's."""
import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from sprygm import area
from sprygm.layout import checks as C
from sprygm.layout import rules as R
from conftest import checks_cli as cli, edited_copy
from sprygm.layout.build import cells

CELLS = ("qsq_pair", "pmirror")
ROOT = Path(__file__).resolve().parent.parent




def named(ex, rec):
    return {name: fails for name, fails, _ in C.check(ex, rec)}


@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell_passes_every_check(gds, rec, cell):
    assert named(C.read(gds[cell]), rec) == {"guard_ring": [], "dummies": [],
                                             "common_centroid" if cell == "qsq_pair" else "interdigitated": []}


def test_cli_passes_clean_cells(gds):
    r = cli(gds["qsq_pair"], gds["pmirror"])
    assert r.returncode == 0, r.stdout
    assert len([l for l in r.stdout.splitlines() if l.startswith("PASS")]) == 6


@pytest.mark.parametrize("cell", CELLS)
def test_ring_cut_open_fails(gds, tmp_path, cell):
    def cut(layout, top):
        shapes = top.shapes(layout.find_layer(*R.LAYERS["tap"]))
        tap = db.Region(shapes)
        b = tap.bbox()
        cy = b.center().y
        # Across the whole width of the ring's left side.
        shapes.clear()
        shapes.insert(tap - db.Region(db.Box(b.left - 10, cy - 300, b.left + R.RING_WIDTH + 10, cy + 300)))
    ex = C.read(edited_copy(gds[cell], tmp_path / "cut.gds", cut))
    fails = C.guard_ring(ex)
    assert len(fails) == 6 and all("closed" in f for f in fails)


@pytest.mark.parametrize("cell", CELLS)
def test_ring_without_contacts_leaves_bulk_floating(gds, tmp_path, cell):
    def uncontact(layout, top):
        ring = db.Region(top.shapes(layout.find_layer(*R.LAYERS["tap"])))
        licon = top.shapes(layout.find_layer(*R.LAYERS["licon"]))
        for s in [s for s in licon.each() if not ring.interacting(db.Region(s.bbox())).is_empty()]:
            licon.erase(s)
    ex = C.read(edited_copy(gds[cell], tmp_path / "floating.gds", uncontact))
    fails = C.guard_ring(ex)
    assert len(fails) == 6 and all("bulk on $" in f for f in fails)


@pytest.mark.parametrize("pattern", ["DAABBD", "DBBAAD", "DABABD", "DBABAD"])
def test_pair_centroid_off_by_a_finger_fails(build, rec, pattern):
    fails = named(C.read(build("qsq_pair", pattern=pattern)), rec)["common_centroid"]
    assert len(fails) == 1 and "centroids" in fails[0]


def test_other_common_centroid_order_passes(build, rec):
    assert named(C.read(build("qsq_pair", pattern="DBAABD")), rec)["common_centroid"] == []


def test_mirror_fingers_side_by_side_fail_interdigitation(build, rec):
    fails = named(C.read(build("pmirror", pattern="DAABBD")), rec)["interdigitated"]
    assert fails and "neighbouring fingers of A" in fails[0]


@pytest.mark.parametrize("end", ["left", "right"])
def test_row_without_end_dummy_fails(gds, tmp_path, end):
    def drop_end_finger(layout, top):
        shapes = top.shapes(layout.find_layer(*R.LAYERS["diff"]))
        pick = min if end == "left" else max
        shapes.erase(pick(shapes.each(), key=lambda s: s.bbox().left))
    ex = C.read(edited_copy(gds["qsq_pair"], tmp_path / "nodummy.gds", drop_end_finger))
    fails = C.dummies(ex)
    assert len(fails) == 1 and f"ends {end} in" in fails[0] and "not a dummy" in fails[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(C.CheckError, match="no such file"):
        C.read(tmp_path / "none.gds")
    assert cli(tmp_path / "none.gds").returncode != 0


@pytest.mark.parametrize("content", [b"this is a text file, not GDS\n", b""])
def test_garbled_gds_fails(tmp_path, content):
    p = tmp_path / "garbled.gds"
    p.write_bytes(content)
    with pytest.raises(C.CheckError, match="not a GDS"):
        C.read(p)
    assert cli(p).returncode != 0


def test_truncated_gds_fails(gds, tmp_path):
    p = tmp_path / "cut.gds"
    p.write_bytes(gds["qsq_pair"].read_bytes()[:300])
    with pytest.raises(C.CheckError, match="unreadable"):
        C.read(p)


def test_gds_without_top_cell_fails(tmp_path):
    p = tmp_path / "empty.gds"
    db.Layout().write(str(p))
    with pytest.raises(C.CheckError, match="0 top cells"):
        C.read(p)
    assert cli(p).returncode != 0


def test_gds_without_devices_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("qsq_pair")
    top.shapes(layout.layer(*R.LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    p = tmp_path / "nodev.gds"
    layout.write(str(p))
    with pytest.raises(C.CheckError, match="no transistors"):
        C.read(p)
    assert cli(p).returncode != 0


def test_cli_fails_on_any_failure_among_good_files(gds, tmp_path):
    r = cli(gds["qsq_pair"], tmp_path / "none.gds")
    assert r.returncode != 0 and r.stdout.count("PASS") == 3


def _quad(tmp_path, pattern):
    """Four matched loop devices in one row (design review R4), drains DA, DB, DC, DE."""
    from sprygm.layout.cells import matched_group, write_gds
    ly = db.Layout()
    ly.dbu = 0.001
    nets = {k: {"d": f"D{k}", "g": f"G{k}", "s": "S"} for k in "ABCE"}
    top = matched_group(ly, "quad", "nfet", 2000, 8000, pattern, nets, "VSS")
    return write_gds(top, tmp_path / "quad.gds") or tmp_path / "quad.gds"


def test_four_matched_devices_in_one_common_centroid_row(tmp_path):
    ex = C.read(_quad(tmp_path, "DABCEECBAD"))
    drains = {k: f"D{k}" for k in "ABCE"}
    assert C.common_centroid(ex, drains) == []
    assert C.guard_ring(ex) == [] and C.dummies(ex) == []


def test_four_devices_one_finger_out_of_place_fail(tmp_path):
    ex = C.read(_quad(tmp_path, "DABCEECABD"))
    assert C.common_centroid(ex, {k: f"D{k}" for k in "ABCE"})


def test_mirror_centroid_offset_equals_hand_calculation(gds):
    # DABABD: A on slots 1 and 3, B on 2 and 4, so B's centroid lies one finger pitch right of A's.
    # Pitch by hand: 2 x 0.285 um (contact, licon-to-gate) + L 4 um + 0.6 um gap = 5.17 um.
    ex = C.read(gds["pmirror"])
    assert abs(C.centroid_offset(ex, {"A": "IN", "B": "OUT"}) - 5170) < 1


@pytest.mark.parametrize("cell", cells())
def test_gate_area_of_the_gds_equals_its_netlist_with_dummies(gds, cell):
    netlist = area.area([ROOT / "cells" / f"{cell}.spice"], top=cell)
    got = C.density(C.read(gds[cell]))
    assert got["gate_um2"] == pytest.approx(netlist["total_um2"], rel=0.01)
    assert got["percent"] == pytest.approx(100 * got["gate_um2"] / got["box_um2"])


def test_bias_density_by_hand(gds):
    # 33 pfet fingers of 1.5/14 um, six of them dummies; the n-well around the n+ ring spans the box
    ex = C.read(gds["qsq_bias"])
    layout = db.Layout()
    layout.read(str(gds["qsq_bias"]))
    ring = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*R.LAYERS["nwell"]))).bbox()
    got = C.density(ex)
    assert got["gate_um2"] == pytest.approx(33 * 1.5 * 14, rel=1e-9)
    assert got["box_um2"] == pytest.approx(ring.width() * ring.height() * 1e-6, rel=1e-9)
    assert C.density_line(ex) == (f"qsq_bias: gate 693 um2 in a {got['box_um2']:,.0f} um2 box, "
                                  f"{got['percent']:.1f} %")


def test_cli_prints_a_density_line_per_cell(gds):
    r = cli(gds["qsq_pair"], gds["pmirror"])
    lines = [l for l in r.stdout.splitlines() if " um2 box, " in l]
    assert r.returncode == 0 and [l.split(":")[0] for l in lines] == ["qsq_pair", "pmirror"]


@pytest.mark.parametrize("layer", ["tap", "diff", "poly"])
def test_gds_without_a_layer_fails_density(gds, tmp_path, layer):
    def drop(layout, top):
        layout.delete_layer(layout.find_layer(*R.LAYERS[layer]))
    p = edited_copy(gds["qsq_bias"], tmp_path / f"no_{layer}.gds", drop)
    if layer == "tap":
        with pytest.raises(C.CheckError, match="no tap layer"):
            C.density(C.read(p))
    else:
        with pytest.raises(C.CheckError, match="no transistors"):
            C.read(p)
    r = cli(p)
    assert r.returncode != 0 and " um2 box, " not in r.stdout
    assert ("FAIL qsq_bias density: " if layer == "tap" else "FAIL ") in r.stdout


def test_gds_without_a_cell_prints_no_density(tmp_path):
    p = tmp_path / "empty.gds"
    db.Layout().write(str(p))
    r = cli(p)
    assert r.returncode != 0 and " um2 box, " not in r.stdout


def test_density_without_gate_or_box_fails(gds):
    ex = C.read(gds["qsq_out"])
    for changes in ({"regions": {**ex.regions, "poly": db.Region()}}, {"box": db.Box()}, {"box": None}):
        with pytest.raises(C.CheckError, match="of gate in a"):
            C.density(dataclasses.replace(ex, **changes))
