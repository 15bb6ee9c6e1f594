"""Device tables: box edges, files, interpolation and gm/ID lookups."""
import math

import numpy as np
import pytest

from sprygm import characterise, spice, tables
from sprygm.tables import Table, TableError

from conftest import UT, synthetic


def point(**changes):
    p = {"l_um": 2.0, "vgs": 0.42, "vds": 0.3, "vsb": 0.25}
    p.update(changes)
    return p


def exact_id(l_um, vgs, vds, vsb):
    return 1e-6 / l_um * np.exp((vgs - 0.5 - 0.1 * vsb) / UT) * np.exp(vds / 10)


# lookups

def test_interpolation_between_grid_points_is_exact_for_log_linear_data():
    t = synthetic()
    assert float(t.lookup("id", **point())) == pytest.approx(exact_id(**point()), rel=1e-9)
    assert float(t.lookup("gm_id", **point())) == pytest.approx(1 / UT, rel=1e-9)
    assert float(t.lookup("id_w", **point())) == pytest.approx(exact_id(**point()) / 2.0, rel=1e-9)
    assert float(t.lookup("gm_gds", **point())) == pytest.approx(10 / UT, rel=1e-9)
    assert float(t.lookup("ft", **point())) == pytest.approx(
        exact_id(**point()) / UT / (2 * math.pi * 2e-15), rel=1e-9)


def test_lookup_takes_arrays():
    t = synthetic()
    vgs = np.array([0.2, 0.4, 0.6])
    assert t.lookup("id", 1.0, vgs, 0.5, 0.0) == pytest.approx(exact_id(1.0, vgs, 0.5, 0.0), rel=1e-9)


@pytest.mark.parametrize("axis, inside, outside", [
    ("l_um", 0.5, 0.499), ("l_um", 4.0, 4.001),
    ("vgs", 0.0, -0.001), ("vgs", 1.0, 1.001),
    ("vds", 0.1, 0.099), ("vds", 1.0, 1.001),
    ("vsb", 0.0, -0.001), ("vsb", 1.0, 1.001)])
def test_box_edges(axis, inside, outside):
    t = synthetic()
    assert np.isfinite(t.lookup("id", **point(**{axis: inside})))
    with pytest.raises(TableError, match=axis):
        t.lookup("id", **point(**{axis: outside}))


def test_one_point_outside_an_array_is_refused():
    with pytest.raises(TableError, match="vgs = 1.2"):
        synthetic().lookup("id", 1.0, np.array([0.2, 1.2]), 0.5, 0.0)


def test_unknown_quantity_is_refused():
    with pytest.raises(TableError, match="unknown quantity"):
        synthetic().lookup("beta", **point())


# gm/ID lookups

def test_gm_id_lookup_of_a_square_law_device():
    # id = 100 uA/V2 (VGS - 0.4)^2 above 0.4 V and a weak tail below: gm/ID = 2 / (VGS - 0.4)
    axes = {"l_um": np.array([1.0, 2.0]), "vgs": np.linspace(0, 1.8, 181),
            "vds": np.array([0.5, 1.0]), "vsb": np.array([0.0, 1.0])}
    vgs = np.meshgrid(*(axes[a] for a in tables.AXES), indexing="ij")[1]
    over = np.maximum(vgs - 0.4, 0)
    strong = 1e-4 * over ** 2
    weak = 4e-7 * np.exp((vgs - 0.46) / 0.03)
    current = np.where(vgs > 0.46, strong, weak)
    gm = np.where(vgs > 0.46, 2e-4 * over, weak / 0.03)
    data = {"id": current + 1e-15, "gm": gm + 1e-15, "gds": current / 20 + 1e-15, "gmbs": gm / 4 + 1e-15,
            "vth": 0.4 + 0 * vgs, "vdsat": 0.05 + over, "cgg": 1e-15 + 0 * vgs}
    t = Table("nfet", "tt", 27, 2.0, axes, data, "square-law test table")
    got = t.by_gm_id(8.0, 1.0, 0.5, 0.0)
    assert got["vgs"] == pytest.approx(0.4 + 2 / 8.0, abs=0.005)
    assert got["id_w"] == pytest.approx(1e-4 * 0.25 ** 2 / 2.0, rel=0.04)
    with pytest.raises(TableError, match="outside"):
        t.by_gm_id(50.0, 1.0, 0.5, 0.0)
    with pytest.raises(TableError, match="outside"):
        t.by_gm_id(0.5, 1.0, 0.5, 0.0)


# files

def test_round_trip(tmp_path):
    t = synthetic()
    back = tables.load("nfet", "tt", 27, 2.0, t.save(tmp_path).parent)
    assert back.header == "synthetic test table" and back.width_um == 2.0
    assert float(back.lookup("id", **point())) == pytest.approx(exact_id(**point()), rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="table missing"):
        tables.load("nfet", "tt", 27, 2.0, tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "nfet_tt_27_w2.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="cannot be read"):
        tables.load("nfet", "tt", 27, 2.0, tmp_path)


def test_truncated_file_fails(tmp_path):
    path = synthetic().save(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(TableError, match="cannot be read"):
        tables.load("nfet", "tt", 27, 2.0, tmp_path)


def test_file_without_a_quantity_fails(tmp_path):
    path = synthetic().save(tmp_path)
    with np.load(path) as f:
        arrays = {k: f[k] for k in f.files if k != "q_gds"}
    np.savez_compressed(path, **arrays)
    with pytest.raises(TableError, match="q_gds"):
        tables.load("nfet", "tt", 27, 2.0, tmp_path)


def test_file_of_another_corner_fails(tmp_path):
    synthetic(process="ss").save(tmp_path)
    (tmp_path / "nfet_ss_27_w2.npz").rename(tmp_path / "nfet_tt_27_w2.npz")
    with pytest.raises(TableError, match="holds nfet_ss_27_w2"):
        tables.load("nfet", "tt", 27, 2.0, tmp_path)


def test_file_of_another_width_fails(tmp_path):
    synthetic(width=4.0).save(tmp_path)
    (tmp_path / "nfet_tt_27_w4.npz").rename(tmp_path / "nfet_tt_27_w2.npz")
    with pytest.raises(TableError, match="holds nfet_tt_27_w4"):
        tables.load("nfet", "tt", 27, 2.0, tmp_path)


@pytest.mark.parametrize("kind, width", [("nfet", 2.28), ("nfet", 1.9999), ("pfet", 2.0), ("pfet", 0.525),
                                         ("nfet", "2 um")])
def test_untabled_width_is_refused(kind, width, tmp_path):
    synthetic(kind=kind).save(tmp_path)
    with pytest.raises(TableError, match="not a tabled finger width|not a number"):
        tables.load(kind, "tt", 27, width, tmp_path)


def test_every_listed_width_is_tabled_at_every_corner():
    for kind in ("nfet", "pfet"):
        for process, temp in tables.CORNERS:
            for width in tables.widths(kind):
                assert tables.load(kind, process, temp, width).width_um == width


def test_unknown_kind_has_no_widths():
    with pytest.raises(TableError, match="nokit"):
        tables.widths("nokit")


def test_negative_current_is_refused():
    t = synthetic()
    data = dict(t.data, id=-t.data["id"])
    with pytest.raises(TableError, match="positive"):
        Table("nfet", "tt", 27, 2.0, t.axes, data, "bad")


def test_axis_that_does_not_rise_is_refused():
    t = synthetic()
    axes = dict(t.axes, vds=np.array([0.1, 1.0, 0.5]))
    with pytest.raises(TableError, match="vds"):
        Table("nfet", "tt", 27, 2.0, axes, t.data, "bad")


# the characterisation grid

def test_no_length_interval_straddles_a_short_bin_edge():
    lengths = np.array(characterise.LENGTHS_UM)
    for edge in characterise.BIN_EDGES_UM:
        if edge < 1.0:
            below = lengths[lengths < edge].max()
            assert edge in lengths and edge - below <= 5e-4 * edge


def test_pfet_deck_sweeps_below_its_source():
    deck = characterise.deck("pfet", "ss", -40, 1.5)
    assert ".lib " in deck and deck.rstrip().endswith(".end")
    assert "dc vg 0 -1.8 -0.025 vd -0.025 -0.2 -0.025" in deck
    assert "alter vb dc = 1" in deck and ".temp -40" in deck


def test_deck_holds_every_length_at_its_width():
    deck = characterise.deck("nfet", "tt", 27, 6.0)
    fingers = [line for line in deck.splitlines() if line.startswith("XM")]
    assert len(fingers) == len(characterise.LENGTHS_UM)
    assert all(" W=6 " in line and line.endswith(" nf=1") for line in fingers)
    assert fingers[-1].split()[7] == "L=20"
    assert deck.count("\nwrite ") == 2 * len(characterise.VSB)


def test_one_deck_per_device_corner_and_width(tmp_path):
    names = list(characterise.jobs(tmp_path, tmp_path))
    assert len(names) == len(set(names)) == len(tables.CORNERS) * sum(len(w) for w in tables.WIDTHS_UM.values())
    assert "pfet sf -40 C W=0.5" in names and "nfet fs 85 C W=10" in names


# the kit's tables against hand calculations

BOLTZMANN_OVER_Q = 8.617e-5   # V/K


EVERY_WIDTH = [(kind, w) for kind in ("nfet", "pfet") for w in tables.WIDTHS_UM[kind]]


@pytest.mark.parametrize("kind, width", EVERY_WIDTH)
def test_square_law_in_strong_inversion(kind, width):
    # gm/ID = 2 / (VGS - Vth) at L = 16 um, 0.4 V above the table's own Vth; 15 % catches a factor of 2
    t = tables.load(kind, "tt", 27, width)
    vth = float(t.lookup("vth", 16.0, 0.9, 0.9, 0.0))
    assert float(t.lookup("gm_id", 16.0, vth + 0.4, 0.9, 0.0)) == pytest.approx(2 / 0.4, rel=0.15)


@pytest.mark.parametrize("kind, width", EVERY_WIDTH)
@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_weak_inversion_limit(kind, width, temp):
    # gm/ID = 1 / (n Ut) deep in weak inversion (VGS = 0.1 V), n = 1.35 for a bulk device; 15 %
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    t = tables.load(kind, "tt", temp, width)
    assert float(t.lookup("gm_id", 16.0, 0.1, 0.9, 0.0)) == pytest.approx(1 / (1.35 * thermal), rel=0.15)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_weak_inversion_limit_scales_as_one_over_temperature(kind):
    width = tables.WIDTHS_UM[kind][0]
    cold, hot = (float(tables.load(kind, "tt", t, width).lookup("gm_id", 16.0, 0.1, 0.9, 0.0)) for t in (-40, 85))
    assert cold / hot == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=0.03)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_gm_id_lookup_inverts_the_table(kind):
    t = tables.load(kind, "ss", -40, 6.0)
    for target in (6.0, 12.0, 18.0):
        got = t.by_gm_id(target, 8.0, 0.6, 0.4)
        assert float(t.lookup("gm_id", 8.0, got["vgs"], 0.6, 0.4)) == pytest.approx(target, rel=0.005)
        assert got["id_w"] >= tables.ID_W_FLOOR and 0 < got["vdsat"] < got["vgs"]
    with pytest.raises(TableError, match="outside"):
        t.by_gm_id(60.0, 8.0, 0.6, 0.4)


@pytest.mark.parametrize("width", tables.WIDTHS_UM["nfet"])
@pytest.mark.parametrize("vds, share", [(0.9, 2 / 3), (0.05, 1.0)])
def test_gate_capacitance_against_the_oxide(vds, share, width):
    # Cgg of a long nfet at VGS = 1.5 V: 2/3 of Cox W L in saturation and all of it in deep triode,
    # Cox from the kit's toxe of 4.148 nm; 15 %
    t = tables.load("nfet", "tt", 27, width)
    cox = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12           # F/um2
    expected = share * cox * t.width_um * 16.0
    assert float(t.lookup("cgg", 16.0, 1.5, vds, 0.0)) == pytest.approx(expected, rel=0.15)


def write_sweeps(folder, shift=0.0, kind="nfet"):
    """Binary raw files of a flat device as ngspice writes them, VDS outer and VGS inner; each
    length's ID is its index in nA."""
    sign = 1 if kind == "nfet" else -1
    names = characterise.probes(kind)
    for k in range(len(characterise.VSB)):
        for part, vds in characterise.PARTS:
            vd, vg = np.meshgrid(vds, characterise.VGS, indexing="ij")
            columns = [sign * vg.ravel()]
            for i in range(len(characterise.LENGTHS_UM)):
                columns += [np.full(vg.size, sign * (i + 1) * 1e-9)] + [np.full(vg.size, 1e-6)] * 6
            columns += [sign * vg.ravel(), sign * (vd.ravel() + shift)]
            write_raw(folder / f"{part}{k}.raw", ["v(v-sweep)"] + names, np.column_stack(columns))


def write_raw(path, names, values, flags="real"):
    head = ["Title: * test", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(values, "<f8").tobytes())


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_sweeps_read_back_on_the_grid(tmp_path, kind):
    write_sweeps(tmp_path, kind=kind)
    data = characterise.read_sweeps(tmp_path, kind)
    shape = (len(characterise.VGS), len(characterise.VDS), len(characterise.VSB))
    assert len(data) == len(characterise.LENGTHS_UM)
    assert data[0]["id"].shape == shape and np.all(data[0]["id"] == 1e-9) and np.all(data[-1]["id"] == len(data) * 1e-9)
    assert np.all(data[4]["gm"] == 1e-6)


def test_sweeps_off_the_grid_fail(tmp_path):
    write_sweeps(tmp_path, shift=0.001)
    with pytest.raises(spice.SpiceError, match="not on the table's grid"):
        characterise.read_sweeps(tmp_path, "nfet")


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "high3.raw").unlink()
    with pytest.raises(spice.SpiceError, match="wrote no"):
        characterise.read_sweeps(tmp_path, "nfet")


@pytest.mark.parametrize("l_um", [0.5, 1.0, 2.0, 4.0, 8.0])
def test_gm_id_lookup_passes_the_pfet_bump(l_um):
    # pfet_01v8's gm/ID rises again near VSG = 0.9 V at these lengths; the strong side is taken
    t = tables.load("pfet", "tt", 27, 1.5)
    got = t.by_gm_id(10.0, l_um, 0.5, 0.0)
    assert float(t.lookup("gm_id", l_um, got["vgs"], 0.5, 0.0)) == pytest.approx(10.0, rel=0.005)
    higher = np.arange(got["vgs"] + 0.01, 1.8, 0.01)
    assert np.all(t.lookup("gm_id", l_um, higher, 0.5, 0.0) < 10.0)
