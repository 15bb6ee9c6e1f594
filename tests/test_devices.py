"""Device primitives: what they refuse to draw."""
import klayout.db as db
import pytest

from sprygm.layout import devices


def _layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def test_finger_below_least_width_refused():
    with pytest.raises(ValueError):
        devices.mos_finger(_layout(), "f", 415, 150)
    devices.mos_finger(_layout(), "f", 420, 150)


def test_finger_off_grid_refused():
    with pytest.raises(ValueError):
        devices.mos_finger(_layout(), "f", 1002, 500)


def test_row_must_end_in_dummies():
    with pytest.raises(ValueError):
        devices.mos_row(_layout(), "r", "nfet", 1000, 500, "DABBA")


def test_finger_geometry_is_the_requested_w_and_l():
    ly = _layout()
    f = devices.mos_finger(ly, "f", 2000, 16000)
    gate = db.Region(f.cell.begin_shapes_rec(ly.layer(66, 20))) & db.Region(f.cell.begin_shapes_rec(ly.layer(65, 20)))
    b = gate.bbox()
    assert (b.width(), b.height()) == (16000, 2000)
