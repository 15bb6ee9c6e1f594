"""Schematic netlists from the sizing record."""
from pathlib import Path

import pytest

from sprygm import netlist, sizing

ROOT = Path(__file__).resolve().parent.parent


def test_committed_netlists_equal_generated():
    rec = sizing.load()
    for cell in ("qsq_pair", "pmirror"):
        assert (ROOT / "cells" / f"{cell}.spice").read_text() == netlist.cell_spice(cell, rec), cell


def test_pair_ports_follow_the_shared_terminal():
    rec = sizing.load()
    assert netlist.ports("qsq_pair", rec) == ["DA", "DB", "GA", "GB", "S", "VSS"]
    rec["qsq_pair"]["share"] = "gate"
    assert netlist.ports("qsq_pair", rec) == ["DA", "DB", "G", "SA", "SB", "VSS"]
    rec["qsq_pair"]["share"] = "drain"
    with pytest.raises(sizing.SizingError):
        netlist.ports("qsq_pair", rec)


def test_device_lines_carry_finger_width_and_count():
    text = netlist.cell_spice("qsq_pair", sizing.load())
    assert "XMA DA GA S VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 m=2" in text
    assert "XMDUM VSS VSS VSS VSS" in text


def test_missing_record_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.load(tmp_path / "none.toml")


def test_garbled_record_fails(tmp_path):
    p = tmp_path / "bad.toml"
    p.write_text("[qsq_pair\nkind = nfet\n")
    with pytest.raises(sizing.SizingError):
        sizing.load(p)


@pytest.mark.parametrize("pattern", ["DABBA", "DABBBAD"], ids=["no_end_dummy", "wrong_finger_count"])
def test_bad_pattern_fails(tmp_path, pattern):
    text = (ROOT / "design" / "qsmult.sizing.toml").read_text().replace('"DABBAD"', f'"{pattern}"')
    p = tmp_path / "rec.toml"
    p.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.load(p)


def test_size_on_grid_passes_just_off_fails():
    assert sizing.nm(2.005) == 2005
    with pytest.raises(sizing.SizingError):
        sizing.nm(2.0025)
