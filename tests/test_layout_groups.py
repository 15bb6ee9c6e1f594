"""The layout checks and read-back on the groups of design/groups.toml: the clean groups pass; a
copy's centroid just past its limit, a ring opened by one shape, a density just under its bar, a
box sum just over its bar, a netlist the drawing does not match and garbled GDS fail."""
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from sprygm import groups, kit
from sprygm.layout import checks as C
from sprygm.layout import rules as R
from conftest import checks_cli as cli, edited_copy
from sprygm.layout.build import cells
from sprygm.layout.cells import write_gds
from sprygm.layout.dense import Row, dense_group
from sprygm.layout.readback import readback

ROOT = Path(__file__).resolve().parent.parent
SPECS = groups.load()
GROUPS = tuple(g.name for g in SPECS)




@pytest.mark.parametrize("cell", GROUPS)
def test_clean_group_passes_every_check(gds, rec, cell):
    ex = C.read(gds[cell])
    results = C.check(ex, rec)
    assert {name: fails for name, fails, _ in results if fails} == {}
    spec = next(g for g in SPECS if g.name == cell)
    mirrors = [b["devices"] for b in spec.blocks if b["mirror"]]
    notes = [note for name, _, note in results if name.startswith("centroid_offset")]
    assert len(notes) == max(1, len(mirrors))
    for block, note in zip(mirrors, notes):
        assert all(f"{k} " in note for k in block[1:]) and note.endswith(f") from {block[0]}")
    assert C.density_bar(C.density(ex)) == []
    assert readback(gds[cell], cell, rec) == []


# Planted offsets: a 1:1 nfet mirror in one row, DABD. A and B meet across a diffusion break, so
# B's gate centre stands L plus the break's width from A's, and L in 5 nm steps sets the offset.
UNIT = {"xa": {"d": "IN", "g": "IN", "s": "VSS"}, "xb": {"d": "OUTB", "g": "IN", "s": "VSS"},
        "xc": {"d": "OUTC", "g": "IN", "s": "VSS"}}


def planted(tmp_path, order: str, l_nm: int):
    """(GDS, spec, netlist folder) of a drawn mirror of the devices `order` (reference xa)."""
    names = [f"x{c}" for c in order.lower()]
    row = Row(2000, [1000] + [l_nm] * len(names) + [1000], [None] + [UNIT[n] for n in names] + [None],
              "D" + order + "D")
    layout = db.Layout()
    layout.dbu = R.DBU_UM
    ports = sorted({n for k in names for n in UNIT[k].values()} - {"VSS"})
    top, _ = dense_group(layout, "qsq_plant", "nfet", [row], "VSS", ports)
    gds = tmp_path / f"plant_{order}_{l_nm}.gds"
    write_gds(top, gds)
    model = kit.device("nfet")
    lines = [f".subckt qsq_plant {' '.join(ports)} VSS"]
    for k in sorted(names):
        n = UNIT[k]
        lines += [f"* {k}", f"X{k.upper()} {n['d']} {n['g']} {n['s']} VSS {model} W=2 L={l_nm / 1000:g} nf=1"]
    lines += ["* dummies: every terminal on VSS"]
    lines += [f"XD{i} VSS VSS VSS VSS {model} W=2 L=1 nf=1" for i in range(2)]
    (tmp_path / "qsq_plant.spice").write_text("\n".join(lines + [".ends qsq_plant", ""]))
    spec = groups.Group("qsq_plant", "nfet", [dict(devices=sorted(names), rows=1, mirror=True)])
    return gds, spec, tmp_path


def crossing(tmp_path) -> int:
    """The longest L (nm, on the grid) at which a drawn AB mirror's copy still lies within its limit:
    the offset grows with L while the limit, from the units' areas, shrinks."""
    gds, _, folder = planted(tmp_path, "AB", 4000)
    gap = C.mirror_offsets(C.read(gds), C.group_netlist("qsq_plant", folder), ["xa", "xb"])[0]["xb"] - 4000
    l = 4000
    while gap + l + R.GRID <= C.offset_limit_nm("nfet", 2 * (l + R.GRID) / 1000, 2 * (l + R.GRID) / 1000):
        l += R.GRID
    return l


@pytest.mark.parametrize("past,passes", [(0, True), (R.GRID, False)])
def test_planted_centroid_offset_at_the_limit(tmp_path, rec, past, passes):
    l = crossing(tmp_path) + past
    gds, spec, folder = planted(tmp_path, "AB", l)
    ex = C.read(gds)
    offsets, fails, limits = C.mirror_offsets(ex, C.group_netlist("qsq_plant", folder), ["xa", "xb"])
    assert limits["xb"] == pytest.approx(C.offset_limit_nm("nfet", 2 * l / 1000, 2 * l / 1000))
    assert (offsets["xb"] <= limits["xb"]) == passes and abs(offsets["xb"] - limits["xb"]) < 2 * R.GRID
    assert (fails == []) == passes
    results = {name: fails for name, fails, _ in C.check(ex, rec, [spec], folder)}
    assert (results["centroid_offset xa"] == []) == passes
    assert readback(gds, "qsq_plant", rec, folder) == []


def test_offset_limit_by_hand():
    # 2/20 um nfet unit against four: 3.356 mV um x sqrt(1/40 + 1/160) = 0.593 mV; a tenth over 10 uV/um
    assert C.offset_limit_nm("nfet", 40, 160) == pytest.approx(5933, abs=1)
    assert C.offset_limit_nm("nfet", 40, 160) == C.offset_limit_nm("nfet", 160, 40)
    assert C.offset_limit_nm("pfet", 40, 160) > C.offset_limit_nm("nfet", 40, 160)
    with pytest.raises(C.CheckError):
        C.offset_limit_nm("nfet", 0, 160)


@pytest.mark.parametrize("order,far", [("ABC", "xc"), ("ACB", "xb")])
def test_only_the_far_copy_fails(tmp_path, order, far):
    gds, _, folder = planted(tmp_path, order, 7000)
    offsets, fails, limits = C.mirror_offsets(C.read(gds), C.group_netlist("qsq_plant", folder), ["xa", "xb", "xc"])
    near = ({"xb", "xc"} - {far}).pop()
    assert offsets[near] < limits[near] and limits[far] < offsets[far]
    assert len(fails) == 1 and fails[0].startswith(f"{far}'s centroid")


def test_copy_missing_from_the_drawing_fails(tmp_path):
    gds, _, folder = planted(tmp_path, "AB", 4000)
    net = C.group_netlist("qsq_plant", folder)
    net.devices.append(C.Device("xc", "nfet", 0, 0, 2000, 4000, {"d": "OUTC", "g": "IN", "s": "VSS", "b": "VSS"},
                                (0, 0)))
    net.ports = net.ports | {"OUTC"}
    _, fails, _ = C.mirror_offsets(C.read(gds), net, ["xa", "xb", "xc"])
    assert len(fails) == 1 and fails[0].startswith("no finger of xc")


@pytest.mark.parametrize("cell", GROUPS)
def test_ring_opened_by_one_cut_fails(gds, tmp_path, cell):
    def cut(layout, top):
        shapes = top.shapes(layout.find_layer(*R.LAYERS["tap"]))
        ring = db.Region(shapes)
        b = ring.bbox()
        cx = b.center().x
        shapes.clear()
        shapes.insert(ring - db.Region(db.Box(cx - 300, b.bottom - 10, cx + 300, b.bottom + R.RING_WIDTH + 10)))
    ex = C.read(edited_copy(gds[cell], tmp_path / "cut.gds", cut))
    fails = C.guard_ring(ex)
    assert fails and all("is not inside a closed" in f for f in fails)


def widened(gds, tmp_path, percent):
    """A copy of `gds` whose box a boundary shape widens until the gate is `percent` of it."""
    ex = C.read(gds)
    d = C.density(ex)
    width = round(d["gate_um2"] / (percent / 100) / (ex.box.height() * R.DBU_UM ** 2))

    def widen(layout, top):
        b = ex.box
        top.shapes(layout.layer(*R.LAYERS["boundary"])).insert(db.Box(b.left, b.bottom, b.left + width, b.top))
    return edited_copy(gds, tmp_path / f"wide_{percent}.gds", widen)


@pytest.mark.parametrize("percent,passes", [(34.98, False), (35.02, True)])
def test_density_at_the_bar(gds, tmp_path, percent, passes):
    d = C.density(C.read(widened(gds["qsq_offn"], tmp_path, percent)))
    assert d["gate_um2"] >= R.DENSITY_GATE_UM2 and d["percent"] == pytest.approx(percent, abs=0.005)
    assert (C.density_bar(d) == []) == passes


@pytest.mark.parametrize("gate,percent,passes", [(500, 34.99, False), (500, 35.0, True), (499.9, 10.0, True)])
def test_density_bar_by_numbers(gate, percent, passes):
    assert (C.density_bar({"gate_um2": gate, "box_um2": 100 * gate / percent, "percent": percent}) == []) == passes


def density(gate, box):
    return {"gate_um2": gate, "box_um2": box, "percent": 100 * gate / box}


@pytest.mark.parametrize("boxes,passes", [((10000, 8999.5), True), ((8999.5, 10000), True),
                                          ((10000, 9000.5), False), ((9000.5, 10000), False)])
def test_box_sum_at_the_bar(boxes, passes):
    for names in (("a", "b"), ("b", "a")):
        densities = {n: density(1000 + 500 * i, box) for i, (n, box) in enumerate(zip(names, boxes))}
        line, fails = C.group_sum(densities, ("a", "b"))
        assert f"gate 2,500 um2 in boxes summing to {sum(boxes):,.0f} um2" in line
        assert (fails == []) == passes
        assert passes or "over 19,000 um2" in fails[0]


def test_box_sum_without_a_group_fails():
    line, fails = C.group_sum({"a": density(1000, 5000)}, ("a", "b"))
    assert fails == ["no density of b"]
    with pytest.raises(C.CheckError):
        C.group_sum({}, ("a", "b"))


def test_check_layout_checks_every_drawn_cell(gds, tmp_path):
    make = (ROOT / "Makefile").read_text()
    assert "$(PY) -m sprygm.layout.checks --gds build/gds\n" in make
    r = cli("--gds", gds["qsq_out"].parent)
    checked = [l.split()[1] for l in r.stdout.splitlines() if l.split()[2].rstrip(":") == "guard_ring"]
    assert sorted(checked) == sorted(cells())
    assert "block's groups (13): " in r.stdout
    folder = tmp_path / "short"
    shutil.copytree(gds["qsq_out"].parent, folder)
    (folder / "qsq_cin.gds").unlink()
    r = cli("--gds", folder)
    assert r.returncode != 0 and "no such file" in r.stdout and "no density of qsq_cin" in r.stdout


def test_unknown_group_fails(gds, rec):
    ex = C.read(gds["qsq_cin"])
    results = {name: fails for name, fails, _ in C.check(ex, rec, [g for g in SPECS if g.name != "qsq_cin"])}
    assert results["matching"] and "neither a record cell" in results["matching"][0]


def netlist_copy(tmp_path, cell, old, new):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert old in text
    (tmp_path / f"{cell}.spice").write_text(text.replace(old, new, 1))
    return tmp_path


@pytest.mark.parametrize("old,new,message", [
    ("XXSS_XMI1M G1M IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=19.55", "XXSS_XMI1M G1M IIN VSS VSS "
     "sky130_fd_pr__nfet_01v8 W=2 L=19.555", " L = 19.5500 um"),
    ("XXCV_XMCI_0 IIN IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=19.55", "XXCV_XMCI_0 IIN IIN VSS VSS "
     "sky130_fd_pr__nfet_01v8 W=2 L=19.555", "xcv.xmci in"),
    ("XXSS_XMI1A P1 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=19.55 nf=1 mult=1 m=1",
     "XXSS_XMI1A P1 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=19.55 nf=1 mult=2 m=2", "1 fingers of xss.xmi1a drawn"),
    ("XMDUM_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ", "XMDUM_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 "
     "L=1.005 ", "dummies of 2/1 um drawn that"),
])
def test_group_unlike_its_netlist_fails_readback(gds, tmp_path, old, new, message):
    fails = readback(gds["qsq_cin"], "qsq_cin", {}, netlist_copy(tmp_path, "qsq_cin", old, new))
    assert fails and any(message in f for f in fails)


def test_group_without_netlist_fails(gds, rec, tmp_path):
    assert "No such file" in readback(gds["qsq_cin"], "qsq_cin", rec, tmp_path)[0]
    results = {name: fails for name, fails, _ in C.check(C.read(gds["qsq_cin"]), rec, SPECS, tmp_path)}
    assert results["centroid_offset"] and "No such file" in results["centroid_offset"][0]


def strip_structure(src, dst, name: bytes):
    """Copy a GDS stream without the structure `name`, leaving its references in place."""
    data, out, i, current = src.read_bytes(), [], 0, None
    while i < len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n == 0:
            break
        record, i = data[i:i + n], i + n
        if record[2] == 0x05:           # BGNSTR
            current = [record]
        elif current is not None:
            current.append(record)
            if record[2] == 0x07:       # ENDSTR
                if next(r for r in current if r[2] == 0x06)[4:].rstrip(b"\0") != name:
                    out += current
                current = None
        else:
            out.append(record)
    dst.write_bytes(b"".join(out))
    return dst


def test_garbled_gds_fails(gds, tmp_path):
    src = gds["qsq_offn"]
    text = tmp_path / "text.gds"
    text.write_bytes(b"qsq_offn\n")

    def second_top(layout, top):
        layout.create_cell("stray").shapes(layout.layer(*R.LAYERS["met1"])).insert(db.Box(0, 0, 500, 500))

    def placed_cell(layout, top):
        extra = layout.create_cell("extra")
        extra.shapes(layout.layer(*R.LAYERS["met1"])).insert(db.Box(0, 0, 500, 500))
        top.insert(db.CellInstArray(extra.cell_index(), db.Trans()))

    def no_layer(name):
        return lambda layout, top: layout.delete_layer(layout.find_layer(*R.LAYERS[name]))
    cases = {
        "not a GDS": text,
        "2 top cells": edited_copy(src, tmp_path / "two.gds", second_top),
        "extra placed but not defined": strip_structure(edited_copy(src, tmp_path / "placed.gds", placed_cell),
                                                        tmp_path / "ghost.gds", b"extra"),
        "no transistors": edited_copy(src, tmp_path / "nodiff.gds", no_layer("diff")),
        "no such file": tmp_path / "none.gds",
    }
    for message, path in cases.items():
        with pytest.raises(C.CheckError, match=message):
            C.read(path)
        assert cli(path).returncode != 0
    notap = C.read(edited_copy(src, tmp_path / "notap.gds", no_layer("tap")))
    with pytest.raises(C.CheckError, match="no tap layer"):
        C.density(notap)
    r = cli(tmp_path / "notap.gds")
    assert r.returncode != 0 and "FAIL qsq_offn density: " in r.stdout and "PASS qsq_offn density" not in r.stdout


@pytest.mark.parametrize("cell", GROUPS + ("qsq_loop", "qsq_bias", "qsq_read"))
def test_group_leaves_met3_and_met4_to_the_block_router(gds, cell):
    # met3 70/20 and met4 71/20, with their pins and labels (design review R25)
    layout = db.Layout()
    layout.read(str(gds[cell]))
    used = {(i.layer, i.datatype) for i in layout.layer_infos()
            if not layout.top_cell().bbox_per_layer(layout.find_layer(i)).empty()}
    assert not {(70, 20), (70, 16), (70, 5), (71, 20), (71, 16), (71, 5)} & used
    assert (69, 20) in used
