"""sprygm.chain: the alpha6 line from the paper's Table 2, its rounding, and equations 5 to 9."""
import numpy as np
import pytest

from sprygm import chain


def test_line_recomputed_from_table_2():
    # numpy's own line fit as the second computation; both near equation 10's 1.4816 and 0.074
    f = chain.fit_line()
    slope, intercept = np.polyfit(chain.TABLE2_M, chain.TABLE2_ALPHA6, 1)
    assert f["slope"] == pytest.approx(slope, rel=1e-12)
    assert f["intercept"] == pytest.approx(intercept, rel=1e-12)
    assert abs(f["slope"] - 1.4816) < 0.0005 and abs(f["intercept"] - 0.074) < 0.0005
    assert chain.law()["c3"] == pytest.approx(0.59264, abs=1e-12)


def test_point_at_0_3_kg_needs_the_line_rounding():
    # 0.519 - (1.4816 x 0.3 + 0.074) = 0.00052, past the table's half unit of 0.0005 alone
    rows = chain.check_points()
    m03 = [r for r in rows if r[0] == 0.3][0]
    assert m03[3] == pytest.approx(0.00052, abs=1e-9)
    assert abs(m03[3]) > chain.TABLE2_UNIT / 2
    # 0.0005 + 0.00005 x 0.3 + 0.0005
    assert m03[4] == pytest.approx(0.001015, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_point_just_past_its_tolerance_fails(sign):
    alpha6 = list(chain.TABLE2_ALPHA6)
    line = 1.4816 * 0.5 + 0.074
    alpha6[2] = line + sign * (chain.tolerance(0.5) - 1e-7)
    chain.check_points(alpha6=alpha6)
    alpha6[2] = line + sign * (chain.tolerance(0.5) + 1e-7)
    with pytest.raises(chain.ChainError, match="m = 0.5 kg"):
        chain.check_points(alpha6=alpha6)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_the_worst_of_two_points_past_is_named_in_either_order(order):
    alpha6 = list(chain.TABLE2_ALPHA6)
    m = chain.TABLE2_M
    far, near = order
    alpha6[far] = 1.4816 * m[far] + 0.074 + 0.003
    alpha6[near] = 1.4816 * m[near] + 0.074 + 0.0015
    with pytest.raises(chain.ChainError, match=f"m = {m[far]:g} kg"):
        chain.check_points(alpha6=alpha6)


@pytest.mark.parametrize("bad", ["nan", "short", "one_mass"])
def test_garbled_table_fails(bad):
    m, alpha6 = list(chain.TABLE2_M), list(chain.TABLE2_ALPHA6)
    if bad == "nan":
        alpha6[3] = float("nan")
    elif bad == "short":
        alpha6 = alpha6[:-1]
    else:
        m = [0.5] * len(m)
    with pytest.raises(chain.ChainError):
        chain.fit_line(m, alpha6)
    with pytest.raises(chain.ChainError):
        chain.check_points(m, alpha6)


def test_equations_5_to_9_by_hand():
    eq = chain.paper_equations()
    # equations 8 and 9: D = 4 / (1 - 87.5 x 0.01 / 2 + 0.0004 x 1e-4 / 4) = 7.1111
    assert eq["equations"]["D"] == pytest.approx(64 / 9, rel=1e-7)
    assert eq["equations"]["D_from_alpha4"] == pytest.approx(eq["equations"]["D"], rel=1e-12)
    t = eq["table2"]
    # at D = 4 x 1.4816 = 5.9264: alpha5 = 3.5 x 0.01 x 5.9264 / 4, alpha1 alpha3 = 2700 x 1e-4 x 5.9264 / 4
    assert t["alpha5"] == pytest.approx(0.051856, rel=1e-9)
    assert t["alpha1_alpha3"] == pytest.approx(0.400032, rel=1e-9)
    assert t["intercept_without_m0"] == pytest.approx((0.400032 - 0.103712) / 4, rel=1e-9)
    assert t["intercept_with_m0"] == pytest.approx(t["intercept_without_m0"] + 0.14816, rel=1e-9)


def test_report_names_agreement_and_disagreement():
    text = chain.alpha6_report()
    assert "do not agree with Table 2" in text
    assert "m = 0.3 kg lies 0.00052" in text
