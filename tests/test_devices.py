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


def test_short_gate_contact_head_keeps_poly4_from_diffusion():
    # A Magic full-rule probe found the head (wider than a 0.15 um gate) sitting on the diffusion
    # edge: field poly must stay poly.4 (75 nm) from diffusion. Just past the limit would be 70 nm.
    ly = _layout()
    f = devices.mos_finger(ly, "f", 420, 150)
    sd = devices.sd_extension()
    poly = db.Region(f.cell.begin_shapes_rec(ly.layer(66, 20)))
    beside_gate = poly - db.Region(db.Box(sd, -10**6, sd + 150, 10**6))
    assert not beside_gate.is_empty()
    assert beside_gate.bbox().bottom >= 420 + 75
