"""qsq_reg: the output mirror's regulator MOR, one short pfet finger between two dummies, read back
from the GDS."""
import copy
import shutil
from pathlib import Path

import pytest

from sprygm import netlist, sizing
from sprygm.layout import checks as C
from sprygm.layout.readback import readback

ROOT = Path(__file__).resolve().parent.parent
CLEAN = {"guard_ring": [], "dummies": [], "common_centroid": []}


def fail_messages(ex, rec):
    return {name: fails for name, fails, _ in C.check(ex, rec)}


# drawn cell

def test_reg_reads_back_as_the_record(gds, rec):
    assert readback(gds["qsq_reg"], "qsq_reg", rec) == []


def test_reg_device_size_and_nets(gds):
    ex = C.read(gds["qsq_reg"])
    assert len(ex.devices) == 3
    assert all(d.kind == "pfet" and round(d.w) == 500 and round(d.l) == 1000 for d in ex.devices)
    assert all(d.nets["b"] == "VDD" for d in ex.devices)
    left, mor, right = sorted(ex.devices, key=lambda d: d.x)
    assert C.is_dummy(left) and C.is_dummy(right)
    assert mor.nets["g"] == "T" and mor.sd() == {"OG", "OM"}


def test_reg_passes_every_check(gds, rec):
    assert fail_messages(C.read(gds["qsq_reg"]), rec) == CLEAN


def test_one_device_is_its_own_centroid(gds, rec):
    ex = C.read(gds["qsq_reg"])
    nets = netlist.group_nets("qsq_reg", rec)
    assert list(C.centroids(ex, nets, C.series("qsq_reg", rec))) == ["G"]
    assert C.centroid_offset(ex, nets, C.series("qsq_reg", rec)) == 0


@pytest.mark.parametrize("w_um,drawable", [(0.42, True), (0.415, False)], ids=["least_width", "just_under"])
def test_finger_at_and_under_the_least_width(build, rec, w_um, drawable):
    r = copy.deepcopy(rec)
    r["qsq_reg"]["w_finger_um"] = w_um
    if not drawable:
        with pytest.raises(ValueError, match="not drawable"):
            build("qsq_reg", w_finger_um=w_um)
        return
    p = build("qsq_reg", w_finger_um=w_um)
    assert readback(p, "qsq_reg", r) == []
    assert fail_messages(C.read(p), r) == CLEAN


@pytest.mark.parametrize("pattern,message", [
    (["DGGD"], "2 fingers of G drawn, record's pattern ['DGD'] gives 1"),
    (["DGDD"], "3 dummies drawn, record's pattern ['DGD'] gives 2"),
], ids=["finger_twice", "dummy_more"])
def test_wrong_pattern_fails_readback(build, rec, pattern, message):
    assert readback(build("qsq_reg", pattern=pattern), "qsq_reg", rec) == [message]


def test_row_without_end_dummy_refused(build):
    with pytest.raises(ValueError, match="must end in dummies"):
        build("qsq_reg", pattern=["DG"])


# sizing record

def test_record_reg_is_the_repairs(rec):
    g = rec["qsq_reg"]
    assert (g["kind"], g["w_finger_um"], g["l_um"], g["segments"]) == ("pfet", 0.5, 1.0, 1)
    assert [(dev["name"], dev["d"], dev["g"], dev["s"]) for dev in g["devices"]] == [("MOR", "OG", "T", "OM")]
    assert sizing.check_loop("qsq_reg", copy.deepcopy(g)) == ["G"]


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
