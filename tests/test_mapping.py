"""sprygm.mapping: the mapping solver against a hand solution, its constraints, and its inputs."""
import copy
import math
from fractions import Fraction

import pytest

from sprygm import gaincell, kit, mapping, sizing, tables


def record(**mapping_settings):
    rec = copy.deepcopy(sizing.load())
    rec["mapping"].update(mapping_settings)
    return rec


def fit_for(rec, c0, c1, c2, c3, idd=15.0, corners=None):
    """A fit file's content with the same bilinear cell at every corner unless `corners` says."""
    g = gaincell.check(rec)
    r = gaincell.checked_ranges(g)
    made = {k: g[k] for k in gaincell.SETTINGS + (gaincell.OFFSET_KEY, gaincell.GUARD_KEY)}
    made.update(i1_checked=list(r["i1"]), ic_checked=list(r["ic"]))
    out = {"made_at": made}
    for c in kit.SIGNOFF_CORNERS:
        out[c] = {"c0": c0, "c1": c1, "c2": c2, "c3": c3, "idd_max": idd}
        out[c].update((corners or {}).get(c, {}))
    return out


# a = 0.5 /uA, x = -0.02 uA, y = -0.01 uA and a constant 0.003 uA beside the product
A, X, Y, EXTRA = 0.5, -0.02, -0.01, 0.003
HAND = dict(c0=A * X * Y + EXTRA, c1=A * Y, c2=A * X, c3=A)


# shares so small that every ratio comes out at its unrounded value, for the hand solutions
EXACT = dict(max_units=3000, c3_share_pct=1e-3, c1_share_pct=1e-3, c2_share_pct_fs=1e-3, c0_share_pct_fs=1e-3)


def test_fewest_units_just_inside_and_just_past_the_window():
    # 1/3 lies 0.0333 above 0.3: taken with that much room, refused with a hair less (2/7, 9 units)
    room = 1 / 3 - 0.3
    assert mapping.fewest(0.3, room * (1 + 1e-6), 40) == (1, 3)
    assert mapping.fewest(0.3, room * (1 - 1e-6), 40) == (2, 7)
    assert mapping.fewest(0.25, 1e-9, 40) == (1, 4)
    assert mapping.fewest(9.19, 0.2, 40) == (9, 1)
    assert mapping.fewest(0.0, 0.01, 40) == (0, 1)


@pytest.mark.parametrize("value, nearer", [(0.30, (2, 7)), (0.3667, (3, 8))])
def test_fewest_units_beat_a_nearer_ratio_above_or_below(value, nearer):
    # 1/3 lies above 0.30 and below 0.3667; the nearer ratio on the other side has more units
    assert abs(Fraction(*nearer) - value) < abs(Fraction(1, 3) - value)
    assert mapping.fewest(value, 0.04, 40) == (1, 3)
    assert mapping.fewest(value, 0.03, 40) == nearer


def test_least_outputs_on_a_given_input_count():
    assert mapping.least_outputs(0.054, 0.056, 18, 40) == 1         # 1/18
    assert mapping.least_outputs(0.054, 0.055, 18, 40) is None
    assert mapping.least_outputs(0.57, 0.63, 18, 40) == 11          # 3/5 would have fewer, on 5 inputs
    assert mapping.least_outputs(-0.01, 0.01, 18, 40) == 0
    assert mapping.least_outputs(2.3, 2.4, 18, 40) is None          # 42 outputs, past 40


def test_a_window_that_no_ratio_within_max_units_meets_fails():
    assert mapping.fewest(0.0753, 0.0004, 40) == (3, 40)
    with pytest.raises(mapping.MappingError, match="no ratio of at most 40 units"):
        mapping.fewest(0.0753, 0.00025, 40)
    assert mapping.fewest(0.0753, 0.00025, 60) == (4, 53)


@pytest.mark.parametrize("bad", [-0.1, float("nan"), 41.0, "1"])
def test_fewest_refuses(bad):
    with pytest.raises(mapping.MappingError):
        mapping.fewest(bad, 0.001, 40)


def test_unit_counts_of_the_committed_fit_beat_the_nearest_ratios():
    # the nearest ratios of at most 40 units gave b11 = 3/19 (IO's converter 38 units) and
    # I0c = 3/40; the shares take 1/6 (6 units) and 1/14
    rec = sizing.load()
    result = mapping.solve(rec, mapping.read_fit(mapping.FIT))
    assert result["units"]["b11"] == (1, 6) and result["units"]["i0c"] == (1, 14)
    assert result["units"]["i0o"][1] == result["units"]["ik"][1]
    for key, share in result["shares"].items():
        assert share["effect_pct"] <= share["share_pct"], key


@pytest.mark.parametrize("term", ["c3", "c1", "c2", "c0"])
def test_each_share_just_inside_and_just_past(term):
    # the share that the committed fit's ratios use: a hair more keeps them, a hair less refuses them
    # for ratios with more units whose effect fits (c0's share holds both Ik and I0o)
    rec = record(max_units=400)
    fit = mapping.read_fit(mapping.FIT)
    keys = [key for key, sets in mapping.SETS.items() if sets == term]
    committed = mapping.solve(rec, fit)
    used = max(committed["shares"][key]["effect_pct"] for key in keys)
    setting = mapping.SHARES[term]
    kept = mapping.solve(record(max_units=400, **{setting: used * (1 + 1e-6)}), fit)
    assert [kept["units"][key] for key in keys] == [committed["units"][key] for key in keys]
    refused = mapping.solve(record(max_units=400, **{setting: used * (1 - 1e-6)}), fit)
    assert sum(sum(refused["units"][key]) for key in keys) > sum(sum(kept["units"][key]) for key in keys)
    assert max(refused["shares"][key]["effect_pct"] for key in keys) <= used * (1 - 1e-6)


@pytest.mark.parametrize("steep", ["ss_cold", "fs_hot"])
def test_the_share_holds_at_the_steepest_corner_in_either_order(steep):
    # one corner's c3 is 30 % higher: I0c moves c1 most there, and the share must hold there
    rec = record(max_units=400)
    fit = fit_for(rec, **HAND, corners={steep: {"c3": A * 1.3}})
    result = mapping.solve(rec, fit)
    m = result["values"]
    exact = result["shares"]["i0c"]["exact"]
    moved = {c: 100 * abs(mapping.coefficients(fit[c], m)["c1"]
                          - mapping.coefficients(fit[c], dict(m, i0c=exact))["c1"]) / 0.074 for c in fit if c != "made_at"}
    assert max(moved, key=moved.get) == steep
    assert moved[steep] == pytest.approx(result["shares"]["i0c"]["effect_pct"])
    assert moved[steep] <= rec["mapping"]["c1_share_pct"]


def test_a_share_that_no_ratio_within_max_units_meets_fails():
    rec = record(c1_share_pct=1e-4)
    with pytest.raises(mapping.MappingError, match="no ratio of at most 40 units"):
        mapping.solve(rec, fit_for(rec, **HAND))


def test_hand_solution_of_the_four_conditions():
    # By hand, with b1 = 1/4, bc = 1/2, I01 = 1/16 uA, IBIAS = 1 uA, 0.074 / 0.59264 = 0.124865:
    #   bo  = 0.59264 / (0.5 x 0.25 x 0.5)                     = 9.48224
    #   I0c = 0.124865 x 0.5 + 0.01                            = 0.0724325 uA
    #   b11 = 9.48224 x 0.5 x 0.5 x (0.0625 - 0.02)            = 0.1007488
    #   standing at Iin = 0, Io = 0: 0.5 x 0.0425 x 0.0624325 + 0.003 = 0.0043267 uA (least at Io = 0)
    #   Ik  = 4 x 0.13 / 9.48224 - 0.0043267                   = 0.0505127 uA
    #   I0o = 9.48224 x (0.0043267 + 0.0505127)                = 0.52 uA
    rec = record(**EXACT)
    got = mapping.solve(rec, fit_for(rec, **HAND))["values"]
    for key, hand in (("bo", 9.48224), ("i0c", 0.0724325), ("b11", 0.1007488), ("ik", 0.0505127), ("i0o", 0.52)):
        assert got[key] == pytest.approx(hand, rel=5e-4), key
    assert (got["b1"], got["bc"], got["i01"]) == (0.25, 0.5, 0.0625)


def test_predicted_coefficients_meet_the_law_and_follow_the_cell():
    rec = record(**EXACT)
    result = mapping.solve(rec, fit_for(rec, **HAND))
    c = result["corners"]["tt"]
    assert c["c3"] == pytest.approx(0.59264, rel=1e-4)
    assert c["c1"] == pytest.approx(0.074, rel=1e-3)
    assert abs(c["c0"]) < 1e-3 and abs(c["c2"]) < 1e-3
    # the same formulas by hand for one mapping: C1 = bo b1 (c1 + c3 I0c)
    m = {"b1": 0.25, "bc": 0.5, "bo": 10.0, "i01": 0.1, "i0c": 0.2, "b11": 0.3, "ik": 0.05, "i0o": 0.4}
    cell = {"c0": 0.01, "c1": 0.02, "c2": 0.03, "c3": 0.5}
    got = mapping.coefficients(cell, m)
    assert got["c3"] == pytest.approx(10 * 0.25 * 0.5 * 0.5)
    assert got["c1"] == pytest.approx(10 * 0.25 * (0.02 + 0.5 * 0.2))
    assert got["c2"] == pytest.approx(10 * 0.5 * (0.03 + 0.5 * 0.1) - 0.3)
    assert got["c0"] == pytest.approx(10 * (0.01 + 0.02 * 0.1 + 0.03 * 0.2 + 0.5 * 0.1 * 0.2 + 0.05) - 0.4)


@pytest.mark.parametrize("low_first", [True, False])
def test_standing_leg_covers_the_worst_corner_in_either_order(low_first):
    # one corner's constant is 0.01 uA lower: Ik must cover that corner, wherever it stands
    rec = record(**EXACT)
    low = "ss_cold" if low_first else "fs_hot"
    result = mapping.solve(rec, fit_for(rec, **HAND, corners={low: {"c0": HAND["c0"] - 0.01}}))
    assert result["values"]["ik"] == pytest.approx(0.0505127 + 0.01, rel=2e-4)
    least = min(result["corners"], key=lambda c: result["corners"][c]["standing_out_ua"])
    assert least == low
    assert result["corners"][low]["standing_out_ua"] >= 0.52 * (1 - 1e-9)


def test_standing_current_is_held_at_io_zero_not_only_at_the_sigma_point():
    # case S1: with I01 + x > 0 the standing current grows with Io, so Io = 0 binds
    rec = record(**EXACT)
    result = mapping.solve(rec, fit_for(rec, **HAND))
    m = result["values"]
    at_zero = result["values"]["bo"] * (mapping.cell_iom(HAND, m["i01"], m["i0c"]) + m["ik"])
    assert at_zero == pytest.approx(0.52, rel=1e-3)
    at_sigma_point = m["bo"] * (mapping.cell_iom(HAND, m["i01"], m["i0c"] + m["bc"] * 1.25) + m["ik"])
    assert at_sigma_point > at_zero


def test_no_standing_leg_when_the_cell_already_stands():
    rec = record(**EXACT)
    result = mapping.solve(rec, fit_for(rec, **dict(HAND, c0=HAND["c0"] + 0.1)))
    assert result["values"]["ik"] == 0


def test_supply_budget_just_past_fails():
    rec = record(**EXACT)
    top = max(c["supply_ua"] for c in mapping.solve(rec, fit_for(rec, **HAND))["corners"].values())
    mapping.solve(record(**EXACT, supply_budget_ua=top * (1 + 1e-6)), fit_for(rec, **HAND))
    with pytest.raises(mapping.MappingError, match="supply estimate"):
        mapping.solve(record(**EXACT, supply_budget_ua=top * (1 - 1e-6)), fit_for(rec, **HAND))


def test_supply_estimate_by_hand():
    m = {"b1": 0.25, "bc": 0.5, "bo": 10.0, "i01": 0.1, "i0c": 0.2, "b11": 0.3, "ik": 0.05, "i0o": 0.4}
    cell = {"c0": 0.0, "c1": 0.0, "c2": 0.0, "c3": 0.5, "idd_max": 12.0}
    rows = mapping.supply(cell, m, 1.0, 3)
    # Iom at full scale: 0.5 x (0.25 x 5 + 0.1) x (0.5 x 2.5 + 0.2) = 0.97875 uA; I01 / b1 = 0.4 uA into
    # IIN's converter; Iin and Io come from their pins
    hand = 12.0 + 0.4 + (0.97875 + 0.05) * 11 + 3 + 1
    assert sum(rows.values()) == pytest.approx(hand)


@pytest.mark.parametrize("end", ["i1", "ic"])
def test_range_just_past_the_checked_range_fails(end):
    rec = record()
    fit = fit_for(rec, **HAND)
    lo = mapping.solve(rec, fit)["ranges"][end][0]
    fit["made_at"][f"{end}_checked"][0] = lo
    mapping.solve(rec, fit)
    fit["made_at"][f"{end}_checked"][0] = lo + 1e-6
    with pytest.raises(mapping.MappingError, match="outside the range"):
        mapping.solve(rec, fit)


def test_negative_b11_fails():
    rec = record()
    with pytest.raises(mapping.MappingError, match="b11"):
        mapping.solve(rec, fit_for(rec, **dict(HAND, c2=A * -0.07)))


def test_span_that_is_no_unit_ratio_fails():
    rec = record(max_units=3)
    with pytest.raises(mapping.MappingError, match="no ratio"):
        mapping.solve(rec, fit_for(rec, **HAND))


def test_stale_fit_fails():
    rec = record()
    fit = fit_for(rec, **HAND)
    fit["made_at"]["y_ua"] += 0.001
    with pytest.raises(mapping.MappingError, match="make fit"):
        mapping.solve(rec, fit)


@pytest.mark.parametrize("damage", ["no_file", "garbled", "no_corner", "nan", "no_made_at", "negative_c3"])
def test_missing_or_garbled_fit_fails(tmp_path, damage):
    rec = record()
    path = tmp_path / "fit.toml"
    text = mapping.FIT.read_text()
    if damage == "garbled":
        path.write_text(text.replace("[tt]", "[tt"))
    elif damage == "no_corner":
        path.write_text(text.replace("[sf_hot]", "[sf_warm]"))
    elif damage == "nan":
        path.write_text(text.replace("\nc3 = ", "\nc3 = nan\nc3_was = ", 1))
    elif damage == "no_made_at":
        path.write_text(text.replace("[made_at]", "[made]"))
    elif damage == "negative_c3":
        path.write_text(text.replace("\nc3 = ", "\nc3 = -", 1))
    else:
        path = tmp_path / "none.toml"
    with pytest.raises(mapping.MappingError):
        mapping.solve(rec, mapping.read_fit(path))


@pytest.mark.parametrize("key", ["max_units", "sigma_out_ua", "supply_budget_ua", "c1_share_pct"])
def test_missing_setting_fails(key):
    rec = record()
    del rec["mapping"][key]
    with pytest.raises(mapping.MappingError, match=key):
        mapping.solve(rec, fit_for(rec, **HAND))


def test_solved_record_reads_back_and_refuses_garble():
    rec = sizing.load()
    m = mapping.solved(rec)
    assert m["bo"] == pytest.approx(9) and m["i01"] == pytest.approx(1 / 16)
    rec["mapping"]["solved"]["bo"] = [37, 0]
    with pytest.raises(mapping.MappingError, match="bo"):
        mapping.solved(rec)


def test_committed_mapping_and_report_equal_the_generators():
    # design/mapping.sizing.toml and docs/design-chain.md are generated, committed, and current
    from sprygm import chain
    rec = sizing.load()
    fit = mapping.read_fit(mapping.FIT)
    result = mapping.solve(rec, fit)
    text = mapping.record(result, mapping.output_mirror(result, rec), mapping.FIT, sizing.RECORD)
    assert text == mapping.OUT.read_text()
    assert chain.report(rec, fit) == (mapping.ROOT / "docs" / "design-chain.md").read_text()


def test_output_mirror_is_saturated_at_the_output_pin():
    rec = sizing.load()
    result = mapping.solve(rec, mapping.read_fit(mapping.FIT))
    out = mapping.output_mirror(result, rec)
    bo = result["ratios"]["bo"]
    assert out["counts"] == [bo.denominator, bo.numerator]
    assert out["vdsat_worst_v"] + 0.05 <= 0.9
    assert out["w_finger_um"] in tables.WIDTHS_UM["pfet"]
    assert math.isclose(out["unit_ua"] * bo.denominator, max(c["supply_rows"]["output mirror input Iom + Ik"]
                                                             for c in result["corners"].values()))


def test_output_mirror_input_just_past_zero_fails():
    # one corner whose Iom falls with I1 (c1 strongly negative) takes the output mirror's input to
    # zero at Iin = 5 uA, Io = 0 while the standing current at Iin = 0 still holds
    rec = record(**EXACT)

    def solve(c1):
        return mapping.solve(rec, fit_for(rec, **HAND, corners={"ss_cold": {"c1": c1}}))

    def meets(c1):
        try:
            solve(c1)
            return True
        except mapping.MappingError as error:
            assert "output mirror's input" in str(error)
            return False

    lo, hi = -0.2, -0.04          # fails, passes
    assert not meets(lo) and meets(hi)
    for _ in range(40):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if meets(mid) else (mid, hi)
    assert solve(hi + 1e-6)["corners"]["ss_cold"]["least_input_ua"] == pytest.approx(0, abs=1e-5)
    assert not meets(lo - 1e-6)
