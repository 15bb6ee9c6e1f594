"""The gain cell's product-form fit and its sweep."""
import numpy as np
import pytest

from sprygm import chain, fit, spice


def product_grid(a, x, y):
    i1, ic = fit.grid({"i1": (0.1, 1.0), "ic": (0.05, 1.0)})
    return i1, ic, a * (i1 + x) * (ic + y)


def test_exact_product_is_recovered():
    # hand values: a = 0.36 /uA, x = 0.25 uA, y = -0.1 uA
    i1, ic, iom = product_grid(0.36, 0.25, -0.1)
    f = chain.fit_product(i1, ic, iom)
    assert f["a"] == pytest.approx(0.36, abs=1e-9)
    assert f["x"] == pytest.approx(0.25, abs=1e-9)
    assert f["y"] == pytest.approx(-0.1, abs=1e-9)
    assert f["residual"] < 1e-9


def test_sign_of_y_and_factor_two_are_seen():
    i1, ic, iom = product_grid(0.36, 0.25, 0.1)
    f = chain.fit_product(i1, ic, iom)
    assert f["y"] == pytest.approx(0.1, abs=1e-9)
    i1, ic, iom = product_grid(0.72, 0.25, -0.1)
    assert chain.fit_product(i1, ic, iom)["a"] == pytest.approx(0.72, abs=1e-9)


def test_bilinear_fit_against_a_hand_calculation():
    # Iom = 0.02 + 0.03 I1 - 0.05 Ic + 0.35 I1 Ic with one bump of +0.004 uA at the first point
    i1, ic = fit.grid({"i1": (0.0, 1.0), "ic": (0.0, 1.0)}, points=3)
    iom = 0.02 + 0.03 * i1 - 0.05 * ic + 0.35 * i1 * ic
    f = chain.fit_bilinear(i1, ic, iom)
    assert [f[k] for k in ("c0", "c1", "c2", "c3")] == pytest.approx([0.02, 0.03, -0.05, 0.35], abs=1e-12)
    bumped = iom.copy()
    bumped[0] += 0.004
    g = chain.fit_bilinear(i1, ic, bumped)
    assert g["worst"] == 0
    # a least-squares fit leaves a bump e at point k a residual of e (1 - h_kk), h the hat matrix
    basis = np.column_stack([np.ones_like(i1), i1, ic, i1 * ic])
    leverage = basis[0] @ np.linalg.inv(basis.T @ basis) @ basis[0]
    assert g["residual"] == pytest.approx(0.004 * (1 - leverage), abs=1e-12)


def test_figures_scale_the_residual_to_full_scale():
    i1, ic, iom = product_grid(0.36, 0.0, 0.0)
    span = 0.9 * 0.95
    f = fit.figures(i1, ic, iom)
    assert f["bo"] == pytest.approx(0.59264 * 12.5 / (0.36 * span), rel=1e-9)
    bumped = iom.copy()
    bumped[60] += 0.001
    g = fit.figures(i1, ic, bumped)
    assert 0 < g["bilinear_pct_fs"] < 100 * g["bo"] * 0.001 / 7.778


@pytest.mark.parametrize("bad", ["nan", "short", "mismatch", "flat"])
def test_garbled_fit_input_fails(bad):
    i1, ic, iom = product_grid(0.36, 0.25, -0.1)
    if bad == "nan":
        iom[5] = np.nan
    elif bad == "short":
        i1, ic, iom = i1[:3], ic[:3], iom[:3]
    elif bad == "mismatch":
        iom = iom[:-1]
    else:
        ic = np.full_like(ic, 0.5)
    with pytest.raises(chain.ChainError):
        chain.fit_product(i1, ic, iom)


def test_sweep_order_is_i1_inner(tmp_path):
    # the deck's nested dc sweeps I1 fastest: read back v = I1 x 1 ohm + Ic x 1000 ohm
    deck = """* sweep order
II1 0 a 0
IIC 0 b 0
R1 a 0 1
R2 b 0 1000
.control
dc II1 0 2 1 IIC 0 1 1
let v = v(a) + v(b)
wrdata v.txt v
.endc
.end
"""
    spice.run(deck, tmp_path, "order")
    v = spice.wrdata(tmp_path / "v.txt", 1, 6)[:, 0]
    assert v == pytest.approx([0, 1, 2, 1000, 1001, 1002])
    a, b = fit.grid({"i1": (0.0, 2.0), "ic": (0.0, 1.0)}, points=2)
    assert list(a) == [0.0, 2.0, 0.0, 2.0] and list(b) == [0.0, 0.0, 1.0, 1.0]


def test_missing_range_fails():
    from sprygm import sizing
    with pytest.raises(sizing.SizingError):
        fit.ranges({"gaincell": {}})


def test_dead_points_are_found():
    assert fit.dead_points([1, 1, 0, 1]) == [2]
    assert fit.dead_points([0, 1, 1, 0]) == [0, 3]
    assert fit.dead_points([1.0, 1.0]) == []


@pytest.mark.parametrize("bad", [[], [1, 0.5], [1, float("nan")], [[1, 1]]])
def test_garbled_live_state_fails(bad):
    with pytest.raises(fit.FitError):
        fit.dead_points(bad)


def test_live_expression_names_the_loop_nodes():
    assert fit.live_expression() == ("(v(xg.g1p) gt 0.5) * (v(xg.g1m) gt 0.5) * (v(xg.xsq.sp) gt 0.05) * "
                                     "(v(xg.xsq.sm) gt 0.05)")


def test_a_planted_dead_point_fails_the_fit(monkeypatch, tmp_path):
    live = np.ones(fit.POINTS ** 2)
    live[37] = 0
    monkeypatch.setattr(fit, "sweep", lambda *args, **kw: (np.zeros(fit.POINTS ** 2), live))
    with pytest.raises(fit.FitError, match="1 of 121 points"):
        fit.simulate({}, "tt", tmp_path)
    live[37] = 1
    assert len(fit.simulate({}, "tt", tmp_path)) == fit.POINTS ** 2


def test_live_state_is_read_per_sweep_point(tmp_path):
    # ngspice compares a swept vector point by point: v(a) = 0, 0.4, 0.8, 1.2 against 0.5
    deck = """* live per point
V1 a 0 0
R1 a 0 1k
.control
dc V1 0 1.2 0.4
let live = (v(a) gt 0.5) * (v(a) gt 0.1)
wrdata live.txt live
.endc
.end
"""
    spice.run(deck, tmp_path, "live")
    assert list(spice.wrdata(tmp_path / "live.txt", 1, 4)[:, 0]) == [0, 0, 1, 1]


def test_supply_current_has_the_sense_of_a_current_into_vdd(tmp_path):
    # the fit deck's own idd line on a 1 Mohm load from a 1.8 V VDD: +1.8 uA, not -1.8
    line = [l for l in fit.DECK.splitlines() if l.startswith("let idd")][0]
    deck = f"* idd sense\nVDD vdd 0 1.8\nR1 vdd 0 1meg\n.control\nop\n{line}\nprint idd\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "sense")
    assert spice.printed(log, ["idd"])["idd"] == pytest.approx(1.8e-6, rel=1e-6)


STUB = """.subckt gaincell VDD VSS I1 IC IBIAS OM OG
ISINK OM VSS 0.3u
RPASS OM OG 1k
.ends gaincell
"""


def stub_deck(load, iom):
    return (f"* iom sense\n{spice.lib_line('tt')}\n{STUB}VDD vdd 0 1.8\nXG vdd 0 i1 ic ibias om og gaincell\n{load}\n"
            f".control\nop\nlet iom = {iom}\nprint iom\n.endc\n.end\n")


def test_iom_on_the_output_mirror_input_leaves_out_the_standing_leg(tmp_path):
    # a cell that sinks 0.3 uA and passes OM on to OG: the input device carries 0.3 + 0.054 uA
    unit = {"kind": "pfet", "w_finger_um": 0.5, "fingers": 4, "l_um": 7.25}
    load = fit.MIRROR_LOAD.format(devices=fit.mirror_input(unit), ik="0.054")
    log = spice.run(stub_deck(load, fit.MIRROR_IOM.format(ik="0.054")), tmp_path, "mirror")
    assert spice.printed(log, ["iom"])["iom"] == pytest.approx(0.3e-6, rel=1e-6)


def test_iom_with_om_held_counts_what_the_cell_sinks(tmp_path):
    load = fit.FIXED_LOAD.format(vom="1.2")
    log = spice.run(stub_deck(load, fit.FIXED_IOM), tmp_path, "fixed")
    assert spice.printed(log, ["iom"])["iom"] == pytest.approx(0.3e-6, rel=1e-6)


def test_a_deck_without_a_load_is_refused():
    with pytest.raises(fit.FitError, match="load"):
        fit.deck("tt", {"i1": (0.1, 1.0), "ic": (0.1, 1.0)})


def test_the_load_comes_from_the_record_and_a_missing_one_fails():
    from sprygm import sizing
    om = fit.load(sizing.load())
    assert om["kind"] == "pfet" and om["ik_ua"] > 0
    with pytest.raises(fit.FitError, match="output mirror"):
        fit.load({"gaincell": {}, "mapping": {}})


def test_held_om_figures_name_the_change_between_the_ends(monkeypatch, tmp_path):
    # Iom a pure product on the loaded sweep; held low it is 1 % smaller, held high exact
    from sprygm import sizing
    rec = sizing.load()
    r = fit.ranges(rec)
    i1, ic = fit.grid(r)
    product = 0.52 * i1 * ic

    def sweep(rec, corner, folder, points=fit.POINTS, loop=None, vom=None, r=None):
        iom = product if vom is None or vom > 1.0 else 0.99 * product
        vom_values = np.linspace(0.9, 1.1, points * points)
        return iom, np.ones(points * points), np.full(points * points, 17.0), vom_values
    monkeypatch.setattr(fit, "sweep_all", sweep)
    out = fit.fit_all(rec, tmp_path, 1, corners=("tt",))["tt"]
    assert (out["vom_lo"], out["vom_hi"]) == pytest.approx((0.9, 1.1))
    assert out["c3_om_change_pct"] == pytest.approx(100 / 0.99 - 100, rel=1e-6)
    assert out["c3"] == pytest.approx(0.52, rel=1e-9)
