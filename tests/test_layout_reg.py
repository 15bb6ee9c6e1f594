"""The output mirror's regulator MOR: one short pfet finger drawn in the group qsq_out with the mirror
it holds (design review R26), read back from the GDS, and its schematic section [qsq_reg] of the
sizing record."""
import copy
import shutil
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from sprygm import area, groups, netlist, sizing
from sprygm.layout import checks as C
from sprygm.layout.build import build_cell
from sprygm.layout.cells import write_gds
from sprygm.layout.dense import Row, dense_group

ROOT = Path(__file__).resolve().parent.parent
MOR = "xsq.xreg.xmor"


def is_mor(d):
    return d.nets["g"] == "T" and d.sd() == {"OG", "OM"}


def drawn_fingers(ex):
    """(gate, source and drain, W nm, L nm) of every drawn finger, counted."""
    return Counter((d.nets["g"], frozenset(d.sd()), round(d.w), round(d.l)) for d in ex.devices)


def netlist_fingers(text):
    """The same from a group's netlist: a kit instance of mult k is k fingers."""
    out = Counter()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        d, g, s = words[1:4]
        size = dict(p.split("=") for p in words[6:])
        key = (g, frozenset({d, s}), sizing.nm(float(size["W"])), sizing.nm(float(size["L"])))
        out[key] += int(size.get("mult", 1))
    return out


def qsq_out(bound=None):
    gs, devices = bound or groups.bound()
    return next(g for g in gs if g.name == "qsq_out"), devices


def draw_rows(rows, devices, g, path):
    ly = db.Layout()
    ly.dbu = 0.001
    top, _ = dense_group(ly, "qsq_out", "pfet", rows, "VDD", groups.group_ports(g, devices))
    write_gds(top, path)
    return path


# drawn in qsq_out

def test_mor_drawn_at_the_records_size_on_its_nets(gds, rec):
    ex = C.read(gds["qsq_out"])
    mor = [d for d in ex.devices if is_mor(d)]
    assert len(mor) == 1
    w, l = sizing.nm(rec["qsq_reg"]["w_finger_um"]), sizing.nm(rec["qsq_reg"]["l_um"])
    assert (w, l) == (500, 1000)
    assert mor[0].kind == "pfet" and (round(mor[0].w), round(mor[0].l)) == (w, l) and mor[0].nets["b"] == "VDD"


def test_mor_stands_in_a_row_of_its_own_between_two_dummies(gds):
    ex = C.read(gds["qsq_out"])
    mor = next(d for d in ex.devices if is_mor(d))
    row = sorted((d for d in ex.devices if d.rows == mor.rows), key=lambda d: d.x)
    assert len(row) == 3 and row[1] is mor and C.is_dummy(row[0]) and C.is_dummy(row[2])


def test_qsq_out_reads_back_as_its_netlist(gds):
    assert drawn_fingers(C.read(gds["qsq_out"])) == netlist_fingers((ROOT / "cells" / "qsq_out.spice").read_text())


def test_qsq_out_passes_ring_and_dummy_checks(gds):
    ex = C.read(gds["qsq_out"])
    assert C.guard_ring(ex) == [] and C.dummies(ex) == []


@pytest.mark.parametrize("w_um,drawable", [(0.42, True), (0.415, False)], ids=["least_width", "just_under"])
def test_record_at_and_under_the_least_width(rec, tmp_path, w_um, drawable):
    # the record's MOR reaches qsq_out through the block's netlist, as make netlist writes it
    r = copy.deepcopy(rec)
    r["qsq_reg"]["w_finger_um"] = w_um
    netlist.write_all(r, tmp_path)
    bound = groups.bound(block=[tmp_path / p.name for p in area.NETLISTS])
    if not drawable:
        with pytest.raises(ValueError, match="not drawable"):
            build_cell("qsq_out", r, bound)
        return
    _, top = build_cell("qsq_out", r, bound)
    write_gds(top, tmp_path / "qsq_out.gds")
    ex = C.read(tmp_path / "qsq_out.gds")
    assert [round(d.w) for d in ex.devices if is_mor(d)] == [420]
    assert drawn_fingers(ex) == netlist_fingers((tmp_path / "qsq_out.spice").read_text())
    assert C.guard_ring(ex) == [] and C.dummies(ex) == []


def mor_row(g, rows, pattern):
    """The MOR row drawn as `pattern` (G for MOR, D for a dummy)."""
    mor = next(f for f in rows[-1].fingers if f)
    assert rows[-1].letters == "D" + g.letters[MOR] + "D"
    return Row(rows[-1].w, rows[-1].lengths()[1], [mor if k == "G" else None for k in pattern],
               pattern.replace("G", g.letters[MOR]))


@pytest.mark.parametrize("pattern,extra", [
    ("DGGD", ("T", frozenset({"OG", "OM"}))),
    ("DGDD", ("VDD", frozenset({"VDD"}))),
], ids=["finger_twice", "dummy_more"])
def test_wrong_mor_row_fails_readback(tmp_path, pattern, extra):
    g, devices = qsq_out()
    rows, _ = groups.rows(g)
    rows[-1] = mor_row(g, rows, pattern)
    ex = C.read(draw_rows(rows, devices, g, tmp_path / "wrong.gds"))
    want = netlist_fingers((ROOT / "cells" / "qsq_out.spice").read_text())
    assert drawn_fingers(ex) - want == Counter({extra + (500, 1000): 1}) and not want - drawn_fingers(ex)


def test_row_without_end_dummy_refused(tmp_path):
    g, devices = qsq_out()
    rows, _ = groups.rows(g)
    rows[-1] = mor_row(g, rows, "DG")
    with pytest.raises(ValueError, match="must end in dummies"):
        draw_rows(rows, devices, g, tmp_path / "open.gds")


# sizing record

def test_record_reg_is_the_repairs(rec):
    g = rec["qsq_reg"]
    assert (g["kind"], g["w_finger_um"], g["l_um"], g["segments"]) == ("pfet", 0.5, 1.0, 1)
    assert [(dev["name"], dev["d"], dev["g"], dev["s"]) for dev in g["devices"]] == [("MOR", "OG", "T", "OM")]
    assert sizing.check_loop("qsq_reg", copy.deepcopy(g)) == ["G"]


def test_qsq_out_holds_the_records_mor(rec):
    g, _ = qsq_out()
    mor = [d for d in g.members if groups.device_of(d.path) == MOR]
    section = rec["qsq_reg"]
    assert [(d.nets, d.kind, d.w_um, d.l_um, d.mult) for d in mor] == [
        (("OG", "T", "OM", "VDD"), "pfet", section["w_finger_um"], section["l_um"], 1)]


@pytest.mark.parametrize("change,message", [
    (lambda g: g.update(pattern=["DGGD"]), "gives device G 2 fingers, not 1"),
    (lambda g: g.update(pattern=["DD"]), "gives device G 0 fingers, not 1"),
    (lambda g: g.update(pattern=["GD"]), "must end in dummies"),
    (lambda g: g.update(pattern=["DMD"]), "letters of no device: M"),
    (lambda g: g.update(segments=2), "gives device G 1 fingers, not 2"),
    (lambda g: g.update(w_finger_um=0.5025), "not on the 5 nm grid"),
    (lambda g: g.update(ports=["OG", "T", "OM", "VSS"]), "are not the devices' nets"),
], ids=["finger_twice", "no_finger", "row_without_end_dummy", "stray_letter", "segments_more", "w_off_grid",
        "wrong_supply"])
def test_garbled_section_fails(rec, change, message):
    g = copy.deepcopy(rec["qsq_reg"])
    change(g)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_loop("qsq_reg", g)


def test_record_without_reg_section_fails(tmp_path):
    text = (ROOT / "design" / "qsmult.sizing.toml").read_text()
    start = text.index("[qsq_reg]")
    p = tmp_path / "rec.toml"
    for part in ("gaincell.sizing.toml", "block.sizing.toml", "mapping.sizing.toml"):
        shutil.copy(ROOT / "design" / part, tmp_path)
    p.write_text(text[:start] + text[text.index("\n# gaincell:", start):])
    with pytest.raises(sizing.SizingError, match=r"has no \[qsq_reg\]"):
        sizing.load(p)
