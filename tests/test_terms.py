import math
import tomllib

import pytest

from sprygm import terms
from sprygm.area import flatten, parse_cells

NETLIST = """\
.subckt sub VDD VSS A B
* io: a diode and its copies
XMCO_0 A A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1
XMCO_1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1
XMBC_0 B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1
.ends sub
.subckt mirrors VDD VSS A B
* ref: stacked units
XNB0_0_0 A A NB0_0_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 mult=1 m=1
XNB0_0_1 NB0_0_1 A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 mult=1 m=1
XNB0_1_0 A A NB0_1_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 mult=1 m=1
XNB0_1_1 NB0_1_1 A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 mult=1 m=1
.ends mirrors
.subckt top VDD VSS A B
XS VDD VSS A B sub
XM VDD VSS A B mirrors
.ends top
"""


def devices():
    return flatten(parse_cells([NETLIST]), "top", "xdut")


def test_parallel_units_share_one_step_and_segments_do_not():
    found = {(c["rep"]["device"], c["count"]) for c in terms.classes(
        [dict(d, subcircuit="converters", label="io") if d["subcircuit"] == "sub" else dict(d, subcircuit="mirrors", label="nb")
         for d in devices()])}
    # MCO's two units are one set, MBC one, and NB0's two stacks give one set per position in the stack
    assert found == {("MCO", 2), ("MBC", 1), ("NB0", 2)}
    counts = sorted(c for name, c in found if name == "NB0")
    assert counts == [2]


def test_stack_positions_are_told_apart():
    sets = terms.classes([dict(d, subcircuit="mirrors", label="nb") for d in devices() if d["device"] == "NB0"])
    assert len(sets) == 2 and all(s["count"] == 2 for s in sets)


def test_unit_tables():
    d = {"group": "squarers/qsq_loop", "subcircuit": "squarers", "label": "M1P", "path": "x"}
    assert terms.unit_table(d) == "qsq_loop"
    assert terms.unit_table(dict(d, group="mirrors", subcircuit="mirrors", label="vpb")) == "qsq_bias"
    assert terms.unit_table(dict(d, group="converters", subcircuit="converters", label="iin")) == "gaincell.i1n"
    with pytest.raises(terms.TermsError):
        terms.unit_table(dict(d, group="mirrors", subcircuit="mirrors", label="nokit"))


def test_every_device_of_the_block_has_a_unit_table():
    cells = parse_cells([(terms.ROOT / "cells" / f"{c}.spice").read_text() for c in terms.CELLS])
    found = terms.classes(flatten(cells, terms.TOP, terms.INSTANCE))
    assert sum(c["count"] for c in found) == len(flatten(cells, terms.TOP, terms.INSTANCE))
    assert {c["table"] for c in found} >= {"qsq_loop", "qsq_read", "qsq_bias", "block.io", "mapping.output_mirror"}


def test_group_term_by_hand():
    # two units of 40 um2 with a slope of 2 uA/V and one of 10 um2 with -1 uA/V, Avt 3.8 mV um:
    # sqrt(2 (2 x 3.8e-3 / sqrt 40)^2 + (1 x 3.8e-3 / sqrt 10)^2) = sqrt(3) x 1.2017e-3 = 2.0813e-3 uA
    avt = 3.8e-3
    rows = [{"table": "t", "kind": "nfet", "count": 2, "area_um2": 40.0, "sigma_vt_v": avt / math.sqrt(40),
             "sigma": 2.0, "deadband": 0.0},
            {"table": "t", "kind": "nfet", "count": 1, "area_um2": 10.0, "sigma_vt_v": avt / math.sqrt(10),
             "sigma": -1.0, "deadband": 0.5}]
    g = terms.group_terms(rows)["t"]
    assert g["area_um2"] == pytest.approx(90.0)
    assert g["sigma"] == pytest.approx(math.sqrt(2 * (2 * avt / math.sqrt(40)) ** 2 + (avt / math.sqrt(10)) ** 2))
    assert g["sigma"] == pytest.approx(2.0813e-3, rel=1e-4)
    assert g["deadband"] == pytest.approx(0.5 * avt / math.sqrt(10))
    # the larger unit first or last gives the same
    assert terms.group_terms(rows[::-1])["t"]["sigma"] == pytest.approx(g["sigma"])


def test_a_group_of_two_kinds_fails():
    row = {"table": "t", "kind": "nfet", "count": 1, "area_um2": 1.0, "sigma_vt_v": 1e-3, "sigma": 1.0, "deadband": 1.0}
    with pytest.raises(terms.TermsError):
        terms.group_terms([row, dict(row, kind="pfet")])


def test_a_term_not_finite_fails():
    with pytest.raises(terms.TermsError):
        terms.quadrature([1.0, float("nan")])


def test_slopes_keep_their_sense():
    nominal = {"s": 1e-7, "step": 1.1}
    up = terms.slopes(nominal, {"s": 1.02e-7, "step": 1.0})
    assert up["sigma"] == pytest.approx(0.002 / terms.STEP_V)
    assert up["deadband"] == pytest.approx(-0.1 / terms.STEP_V)


def test_bench_without_its_sources_fails():
    text = (terms.ROOT / "benches" / "mc.sp").read_text()
    assert {"XDUT", "VOUT", "IIN", "IIO"} <= {line.split()[0].upper() for line in terms.bench_circuit(text)}
    with pytest.raises(terms.TermsError):
        terms.bench_circuit("\n".join(line for line in text.splitlines() if not line.startswith("IIO")))


def test_deck_steps_from_the_devices_own_threshold_and_restores_it():
    d = {"model": "m.xdut.xcv.xmco_0.msky130_fd_pr__nfet_01v8"}
    text = terms.deck("ss_cold", ["XDUT a b qsmult"], [d])
    assert ".temp -40" in text and " ss" in text
    assert f"let d = @{d['model']}[delvto]" in text
    assert f"alter {d['model']} delvto = $&d" in text
    assert f"alter {d['model']} delvto = $start" in text
    assert "delvto = 0\n" not in text
    # each step's points end where the sigma point begins
    assert text.count("alter IIO dc = 1.25u") == 2 * 2


def test_written_table_reads_back():
    result = {"corners": ["tt", "ss_cold"],
              "nominal": {"tt": {"sigma": 0.01, "deadband": 1.1}, "ss_cold": {"sigma": 0.02, "deadband": 1.2}},
              "total": {"tt": {"sigma": 0.06, "deadband": 0.07}, "ss_cold": {"sigma": 0.07, "deadband": 0.09}},
              "kit_total": {"tt": {"sigma": 0.055, "deadband": 0.065}, "ss_cold": {"sigma": 0.066, "deadband": 0.08}},
              "groups": {"qsq_loop": {"kind": "nfet", "area_um2": 1408.0, "devices": 33,
                                      "sigma": {"tt": 0.04, "ss_cold": 0.05}, "deadband": {"tt": 0.03, "ss_cold": 0.04}}}}
    data = tomllib.loads(terms.toml_text(result, "python -m sprygm.terms", "abc1234"))
    assert data["corners"] == ["tt", "ss_cold"]
    assert data["group"]["qsq_loop"]["sigma"]["ss_cold"] == pytest.approx(0.05)
    assert data["figure"]["deadband"]["nominal"]["tt"] == pytest.approx(1.1)
    assert data["figure"]["sigma"]["kit_total"]["ss_cold"] == pytest.approx(0.066)


def test_unknown_corner_fails(capsys):
    assert terms.main(["--corners", "nokit_cold", "--out", "/nonexistent/terms.toml"]) == 1
    assert "terms: FAIL" in capsys.readouterr().err


def test_committed_term_table_is_of_the_committed_block():
    # every unit table's area in design/area.terms.toml is the committed netlist's, so a re-size
    # without `make terms` fails here
    cells = parse_cells([(terms.ROOT / "cells" / f"{c}.spice").read_text() for c in terms.CELLS])
    areas = {}
    for d in flatten(cells, terms.TOP, terms.INSTANCE):
        areas[terms.unit_table(d)] = areas.get(terms.unit_table(d), 0.0) + d["area_um2"]
    table = tomllib.loads(terms.OUT.read_text())
    assert set(table["group"]) == set(areas)
    for name, g in table["group"].items():
        assert g["area_um2"] == pytest.approx(areas[name], rel=1e-5), name


def test_committed_allocation_is_of_the_committed_terms_and_request():
    from sprygm import allocate
    table = allocate.read_terms(allocate.TERMS)
    result = allocate.allocate(table, allocate.read_request(allocate.REQUEST, table))
    committed = tomllib.loads(allocate.OUT.read_text())
    assert committed["total_after_um2"] == pytest.approx(result["total_after_um2"], rel=1e-5)
    for name, g in committed["group"].items():
        assert g["area_um2"] == pytest.approx(result["groups"][name]["area_um2"], rel=1e-5), name


def test_step_decks_must_agree_on_the_nominal_point():
    a, b = {"s": 1e-7, "step": 1.1}, {"s": 1e-7 + 0.9e-15, "step": 1.1 + 0.9e-7}
    assert terms.agreed([a, b], "tt") is a
    for pair in ([a, {"s": 1e-7 + 1.1e-15, "step": 1.1}], [{"s": 1e-7 + 1.1e-15, "step": 1.1}, a],
                 [a, {"s": 1e-7, "step": 1.1 + 1.1e-7}], [{"s": 1e-7, "step": 1.1 + 1.1e-7}, a]):
        with pytest.raises(terms.TermsError, match="disagree"):
            terms.agreed(pair, "tt")
    with pytest.raises(terms.TermsError):
        terms.agreed([], "tt")
