"""The table proof: worst errors, the 10 % limit, drawing, and one run against a second simulation."""
import numpy as np
import pytest

from sprygm import characterise, proof, tables
from sprygm.proof import ProofError


def row(id_error=0.0, gm_error=0.0, vdsat_error=0.0, name="a", w_um=2.0):
    return {"name": name, "kind": "nfet", "process": "tt", "temp": 27, "w_um": w_um, "l_um": 1.0, "vgs": 0.6,
            "vds": 0.9, "vsb": 0.0, "sim": {"id": 1e-6, "gm": 1e-5, "vdsat": 0.1},
            "error": {"id": id_error, "gm": gm_error, "vdsat": vdsat_error}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_magnitude_in_both_orders(order):
    rows = [row(0.03, name="small"), row(-0.07, name="negative"), row(0.05, name="middle")][::order]
    assert proof.worst(rows, "id")["name"] == "negative"


def test_worst_of_nothing_fails():
    with pytest.raises(ProofError):
        proof.worst([], "id")


@pytest.mark.parametrize("error, missed", [(0.0999, False), (0.1001, True), (-0.0999, False), (-0.1001, True),
                                           (float("nan"), True)])
def test_limit_of_ten_percent(error, missed):
    assert bool(proof.misses([row(gm_error=error)])) == missed


def test_compare_refuses_a_zero_from_ngspice():
    t = tables.load("nfet", "tt", 27, 2.0)
    p = {"w_um": 2.0, "l_um": 1.0, "vgs": 0.8, "vds": 0.9, "vsb": 0.0}
    with pytest.raises(ProofError, match="vdsat = 0"):
        proof.compare(t, [p], [{"id": 1e-6, "gm": 1e-5, "vdsat": 0.0}])


def test_compare_refuses_a_point_of_another_width():
    t = tables.load("nfet", "tt", 27, 2.0)
    p = {"w_um": 4.0, "l_um": 1.0, "vgs": 0.8, "vds": 0.9, "vsb": 0.0}
    with pytest.raises(ProofError, match="W = 4 um cannot be judged"):
        proof.compare(t, [p], [{"id": 1e-6, "gm": 1e-5, "vdsat": 0.1}])


def test_draw_repeats_and_keeps_above_the_floor():
    t = tables.load("pfet", "ss", -40, 0.5)
    first = proof.draw(t, np.random.default_rng(1))
    assert first == proof.draw(t, np.random.default_rng(1))
    assert len(first) == proof.POINTS
    assert all(float(t.lookup("id_w", **p)) >= proof.ID_W_FLOOR for p in first)
    assert all(proof.BOX[a][0] <= p[a] <= proof.BOX[a][1] for p in first for a in tables.AXES)


def test_draw_fails_when_the_floor_cannot_be_met():
    with pytest.raises(ProofError, match="only 0 of"):
        proof.draw(tables.load("nfet", "tt", 27, 2.0), np.random.default_rng(1), points=2, floor=1.0)


def test_missing_tables_fail_the_proof(tmp_path, capsys):
    assert proof.main(["--tables", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1
    assert "check-tables: FAIL: table missing" in capsys.readouterr().out


def test_grid_points_against_a_second_simulation(tmp_path):
    # on the table's own grid the proof deck repeats the characterisation sweep: any error beyond
    # rounding is a wrong axis, sign or unit between the two
    t = tables.load("pfet", "tt", 27, 1.5)
    points = [{"w_um": 1.5, "l_um": 1.0, "vgs": 1.2, "vds": 0.9, "vsb": 0.4},
              {"w_um": 1.5, "l_um": 4.0, "vgs": 0.8, "vds": 1.5, "vsb": 0.0},
              {"w_um": 1.5, "l_um": 0.35, "vgs": 1.5, "vds": 0.1, "vsb": 1.0}]
    for p in points:
        assert p["l_um"] in characterise.LENGTHS_UM and p["vgs"] in characterise.VGS
    rows = proof.compare(t, points, proof.simulate("pfet", "tt", 27, points, tmp_path))
    assert max(abs(e) for r in rows for e in r["error"].values()) < 1e-4
    assert rows[0]["sim"]["id"] > rows[1]["sim"]["id"]


def test_report_gives_the_worst_of_each_length_band():
    rows = [dict(row(0.02), l_um=0.2), dict(row(-0.06), l_um=0.21), dict(row(0.01), l_um=8.0)]
    bands = {line[:14].strip(): line[14:].split() for line in proof.report(rows).splitlines() if " .. " in line}
    assert bands == {"0.18 .. 0.25": ["2", "6.00", "0.00", "0.00"], "8 .. 20": ["1", "1.00", "0.00", "0.00"]}


def test_deck_gives_each_point_its_own_width():
    points = [{"w_um": 0.5, "l_um": 1.0, "vgs": 1.2, "vds": 0.9, "vsb": 0.4},
              {"w_um": 10.0, "l_um": 4.0, "vgs": 0.8, "vds": 1.5, "vsb": 0.0}]
    lines = [line for line in proof.deck("pfet", "sf", -40, points).splitlines() if line.startswith("X")]
    assert [line.split()[6:8] for line in lines] == [["W=0.5", "L=1"], ["W=10", "L=4"]]


@pytest.mark.parametrize("order", [1, -1])
def test_report_gives_the_worst_of_each_width_in_both_orders(order):
    rows = [row(0.02, w_um=2.0), row(-0.05, w_um=2.0), row(0.03, w_um=10.0), row(0.01, w_um=10.0)][::order]
    widths = {line.split()[1]: line.split()[2] for line in proof.report(rows).splitlines()
              if line.startswith("W ")}
    assert widths == {"2": "-5.00", "10": "3.00"}
