"""The Release 2 study rows of the literal cell and the stacked loop (studies/squarer/study35.py)."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "squarer"))

import literal  # noqa: E402
import literal_ac  # noqa: E402
from study35 import Study35Error, corner_row, least_band, sigma40  # noqa: E402


def band(*hz):
    return {io: {"first_exit_hz": f} for io, f in zip(("0", "1.25", "2.5"), hz)}


WORKS = {"c3": 0.2265, "residual_pct_fs": 1.19}


def test_least_band_picks_the_lowest_exit_in_both_orders():
    assert least_band(band(23.6e3, 234.7e3, 422.4e3)) == (23.6e3, "0")
    assert least_band(band(422.4e3, 234.7e3, 23.6e3)) == (23.6e3, "2.5")


@pytest.mark.parametrize("points", [
    {"0": {"first_exit_hz": 1e5}, "1.25": {"first_exit_hz": 2e5}},
    band(1e5, 2e5, None),
    band(1e5, float("nan"), 3e5),
    band(1e5, 0.0, 3e5),
    band(1e5, "203.7 kHz", 3e5),
    None,
])
def test_least_band_refuses_a_missing_or_garbled_point(points):
    with pytest.raises(Study35Error):
        least_band(points)


def test_working_corner_gives_its_figures():
    row = corner_row(WORKS, {"collapsed": None, "io_ua": band(2e5, 4e5, 6e5)}, 35.0, 0.2265 / 1.02)
    assert row["coefficient_per_ua"] == pytest.approx(0.59264 * 1.02)
    assert row["bandwidth_khz"] == pytest.approx(200.0)
    assert row["bandwidth_io_ua"] == 0.0
    assert (row["c3_per_ua"], row["fit_pct_fs"], row["supply_ua"]) == (0.2265, 1.19, 35.0)


def test_collapsed_corner_gives_no_number():
    fig = {"c3": 0.014, "collapsed": "c3 is 0.00 times the tt value"}
    probe = {"collapsed": fig["collapsed"], "io_ua": None, "c3_over_tt": 0.0023,
             "evidence": {"input_v_max": 0.50}}
    row = corner_row(fig, probe, None, 6.15)
    assert row["collapsed"] == fig["collapsed"]
    assert not any(k in row for k in ("c3_per_ua", "fit_pct_fs", "supply_ua", "bandwidth_khz"))


def test_dc_run_and_probe_must_agree_on_a_collapse():
    with pytest.raises(Study35Error):
        corner_row({"c3": 0.014, "collapsed": "c3 is 0.00 times the tt value"},
                   {"collapsed": None, "io_ua": band(1e5, 2e5, 3e5)}, None, 6.15)
    with pytest.raises(Study35Error):
        corner_row(WORKS, {"collapsed": "c3 is 0.00 times the tt value", "io_ua": None}, 35.0, 0.2265)


@pytest.mark.parametrize("supply, c3_tt", [(None, 0.2265), (float("nan"), 0.2265), (35.0, None), (35.0, 0.0)])
def test_working_corner_without_a_supply_or_tt_fit_fails(supply, c3_tt):
    with pytest.raises(Study35Error):
        corner_row(WORKS, {"collapsed": None, "io_ua": band(1e5, 2e5, 3e5)}, supply, c3_tt)


def test_sigma_takes_exactly_forty_samples():
    base = {"mc_out_ua": 0.1335, "mc_seeds": [2101], "pelgrom_out_ua": 0.1324}
    assert sigma40(dict(base, mc_samples=40))["mc40_out_ua"] == 0.1335
    for n in (39, 41, None):
        with pytest.raises(Study35Error):
            sigma40(dict(base, mc_samples=n))


@pytest.mark.parametrize("change", [{"mc_out_ua": None}, {"mc_out_ua": float("nan")}, {"mc_seeds": []}])
def test_sigma_refuses_a_garbled_monte_carlo(change):
    sigma = dict({"mc_out_ua": 0.1335, "mc_seeds": [2101], "mc_samples": 40, "pelgrom_out_ua": 0.13}, **change)
    with pytest.raises(Study35Error):
        sigma40(sigma)


def test_literal_probe_maps_iin_and_io_as_the_study_does():
    r = {"b1": 0.048, "bc": 0.324, "i01": -0.12, "i0c": 5.5}
    deck = literal_ac.deck(literal.SIZINGS[literal.KEEP], r, "tt", 1.25)
    # Iin = 2.5 uA puts I1 at 0 and Io = 1.25 uA puts Ic at 5.5 + 0.405 uA, into both converters
    ip = float(re.search(r"^Ip src inp dc (\S+) ac 1$", deck, re.M).group(1))
    im = float(re.search(r"^Im src inm dc (\S+) ac -1$", deck, re.M).group(1))
    assert ip == pytest.approx(5.905e-6, rel=1e-9) and im == pytest.approx(5.905e-6, rel=1e-9)
    assert ".temp 27" in deck and "let h = 0 - i(vout)" in deck
