"""The gain cell's small-signal probe: its limits, the m sum's range and the legs' sense sources."""
import numpy as np
import pytest

from sprygm import gaincell, probe, sizing, spice


@pytest.fixture(scope="module")
def rec():
    return sizing.load()


def test_first_exit_just_under_100_khz_is_a_miss():
    assert probe.judge({("tt", 0.0): {"bw_khz": 99.99}}) != []
    assert probe.judge({("tt", 0.0): {"bw_khz": 100.0}}) == []


def test_mirror_peak_of_2_db_is_a_miss():
    assert probe.judge({("tt", "mirror_high"): 2.0}) != []
    assert probe.judge({("tt", "mirror_high"): 1.99}) == []


def test_m_sum_range_hand_calculation():
    # overlapping ranges: least 2 IB; widest |Ic - I1| = 1.5 - 0.1 = 1.4 uA, 2 + 1.96 / 8
    assert probe.m_sum_range((0.1, 1.0), (0.2, 1.5), 1.0) == pytest.approx((2.0, 2.245))
    # apart by 0.2 uA: 2 + 0.04 / 8, widest 0.9 uA: 2 + 0.81 / 8
    assert probe.m_sum_range((0.1, 0.3), (0.5, 1.0), 1.0) == pytest.approx((2.005, 2.10125))
    assert probe.m_sum_range((0.5, 1.0), (0.1, 0.3), 1.0) == pytest.approx((2.005, 2.10125))


def test_legs_get_a_sense_source_each(rec):
    text = probe.sensed(gaincell.spice(rec))
    assert "VMP1PS G1P_SENSE G1P 0" in text and "VMI1MS G1M_SENSE G1M 0" in text
    assert sorted(l.split()[1] for l in text.splitlines() if l.startswith(("XMP1P ", "XMI1M "))) == ["G1M_SENSE", "G1P_SENSE"]


def test_a_cell_without_a_leg_is_refused(rec):
    text = "\n".join(l for l in gaincell.spice(rec).splitlines() if not l.startswith("XMI1M "))
    with pytest.raises(probe.ProbeError, match="XMI1M"):
        probe.sensed(text)
    moved = gaincell.spice(rec).replace("XMP1P G1P ", "XMP1P G1M ")
    with pytest.raises(probe.ProbeError, match="drives G1M"):
        probe.sensed(moved)


def test_a_fit_without_held_om_is_refused(tmp_path):
    fit = (sizing.ROOT / "design" / "gaincell.fit.toml").read_text()
    bad = tmp_path / "fit.toml"
    bad.write_text(fit.replace("vom_hi = ", "vom_high = ", 1))
    with pytest.raises(probe.ProbeError, match="vom_hi"):
        probe.held_om(bad)


def test_deck_feeds_iin_through_b1(rec):
    from sprygm import mapping
    m = mapping.solved(rec)
    line = [l for l in probe.deck(rec, "tt", 1.25).splitlines() if l.startswith("II1 ")][0]
    assert line == f"II1 vsrc i1 dc {m['i01'] + m['b1'] * 2.5:.9g}u ac {m['b1']:.9g}u"
    ic = [l for l in probe.deck(rec, "tt", 1.25).splitlines() if l.startswith("IIC ")][0]
    assert ic == f"IIC pc 0 {m['i0c'] + m['bc'] * 1.25:.9g}u"


@pytest.mark.xfail(strict=True, reason="miss:probe_io_zero_pole in signoff/pending: since the area re-size the "
                   "response at Io = 0 is no longer the output mirror's single pole")
def test_io_zero_bandwidth_is_the_output_mirror_pole(rec, tmp_path):
    # at Io = 0 the cell's response is set by the output mirror: gm of its input device over the
    # gate capacitance of all its units, taken from the same operating point
    got = probe.response(rec, "tt", 0.0, tmp_path / "probe")
    deck = probe.deck(rec, "tt", 0.0).split(".control")[0]
    model = "msky130_fd_pr__pfet_01v8"
    units = 1 + rec["mapping"]["output_mirror"]["counts"][1]
    deck += (f".control\nop\nlet gm = @m.xpo0.{model}[gm]\nlet cgg = @m.xpo0.{model}[cgg]\n"
             "print gm cgg\n.endc\n.end\n")
    log = spice.run(deck, tmp_path / "probe", "hand")
    v = spice.printed(log, ["gm", "cgg"])
    hand = v["gm"] / (2 * np.pi * units * v["cgg"]) / 1e3
    print(f"probe {got['bw_khz']:.1f} kHz, hand {hand:.1f} kHz")
    assert got["bw_khz"] == pytest.approx(hand, rel=0.3)


def test_a_dead_operating_point_fails_and_a_live_one_passes():
    with pytest.raises(probe.ProbeError, match="settled off"):
        probe.alive("tt", 0.0, "live = 0.000000e+00\n")
    probe.alive("tt", 0.0, "live = 1.000000e+00\n")
    with pytest.raises(spice.SpiceError):
        probe.alive("tt", 0.0, "no such line\n")


def test_the_slowest_response_is_found_in_either_order():
    a = {("tt", 0.0): {"bw_khz": 300.0}, ("ss_hot", 0.0): {"bw_khz": 250.0}, ("tt", "mirror_low"): 1.0}
    b = dict(reversed(list(a.items())))
    assert probe.least_exit(a) == probe.least_exit(b) == (250.0, "ss_hot", 0.0)


def test_the_mirror_alone_carries_its_compensation_capacitor(rec):
    text = probe.mirror_deck(rec, "tt", 2.0, 1.3)
    caps = [l.split() for l in text.splitlines() if l.startswith("XCXR")]
    units = rec["gaincell"]["comp"]["counts"][[d[0] for d in gaincell.SQUARERS["comp"]].index("CXR")]
    assert len(caps) == units and all(c[1:5] == ["VSS", "XR", "VSS", "VSS"] for c in caps)
    assert not any(l.startswith(("XCXP", "XCXM", "XCD2")) for l in text.splitlines())
