"""The follower loops' phase margins: the return ratio against a loop of known poles, the bars, the
loop breaks, and the block with too little compensation."""
import copy
import math

import numpy as np
import pytest

from sprygm import sizing, spice, stability

# a two-pole loop of ideal elements, broken as the block's loops are: b (the gates' side) drives
# an inverting transconductance into R1 || C1, a unity buffer through Ro drives a, and Cb loads b
GM, R1, C1, RO, CB = 1e-4, 1e6, 10e-12, 1e4, 10e-12
TWO_POLES = f"""\
* two-pole loop, broken at a
G1 n1 0 b 0 {GM}
R1 n1 0 {R1}
C1 n1 0 {C1}
E1 e 0 n1 0 1
RO e a {RO}
CB b 0 {CB}
VBREAK b a dc 0 ac 0
IBREAK 0 a dc 0 ac 0
.control
alter @vbreak[acmag] = 1
ac dec 40 100 1g
wrdata v.txt v(a) v(b) i(vbreak)
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 40 100 1g
wrdata i.txt v(a) v(b) i(vbreak)
.endc
.end
"""


def hand_margin():
    p1, p2 = 1 / (2 * math.pi * R1 * C1), 1 / (2 * math.pi * RO * CB)
    lo, hi = p1, 1e9
    for _ in range(200):
        f = math.sqrt(lo * hi)
        gain = GM * R1 / math.hypot(1, f / p1) / math.hypot(1, f / p2)
        lo, hi = (f, hi) if gain > 1 else (lo, f)
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


def test_return_ratio_of_a_two_pole_loop_is_the_hand_one(tmp_path):
    spice.run(TWO_POLES, tmp_path, "loop")
    f, t = stability.return_ratio(stability.read_run(tmp_path / "v.txt"), stability.read_run(tmp_path / "i.txt"))
    m = stability.margins(f, t)
    assert m["t0_db"] == pytest.approx(20 * math.log10(GM * R1), abs=0.01)
    fu, pm = hand_margin()
    assert len(m["crossings"]) == 1
    assert m["crossings"][0][0] == pytest.approx(fu, rel=0.01)
    assert m["crossings"][0][1] == pytest.approx(pm, abs=0.5)
    # the loop is negative feedback, so T sits near +100 at low frequency, not -100
    assert t[0].real == pytest.approx(GM * R1, rel=1e-3)


def result(pm, t0_db=50.0, corner="tt", point=(5.0, 0.0), loop="flip_m"):
    crossings = [] if pm is None else [(4e5, pm)]
    return {(corner, point): {loop: {"t0_db": t0_db, "crossings": crossings}}}


def test_a_margin_just_under_45_degrees_is_a_miss():
    assert stability.judge(result(44.99)) != []
    assert stability.judge(result(45.0)) == []


def test_no_loop_and_no_crossing_are_misses():
    assert "lowest frequency" in stability.judge(result(60.0, t0_db=19.9))[0]
    assert "never falls" in stability.judge(result(None))[0]


def test_every_crossing_is_judged():
    r = result(60.0)
    r[("tt", (5.0, 0.0))]["flip_m"]["crossings"].append((2e6, 30.0))
    assert len(stability.judge(r)) == 1


def test_least_margin_in_either_order():
    a = {**result(50.0, corner="tt"), **result(48.0, corner="ss_cold")}
    b = dict(reversed(list(a.items())))
    assert stability.least(a)["flip_m"][:2] == stability.least(b)["flip_m"][:2] == (48.0, "ss_cold")


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(stability.StabilityError, match="wrote no"):
        stability.read_run(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1e2 1 0 1e2 1 0 1e2 1\n" * 4)
    with pytest.raises(stability.StabilityError, match="three complex"):
        stability.read_run(bad)
    bad.write_text("1e2 1 0 1e2 1 0 1e2 nan 0\n" * 4)
    with pytest.raises(stability.StabilityError, match="three complex"):
        stability.read_run(bad)
    bad.write_text("".join(f"{f} 1 0 {f} 1 0 {f} 1 0\n" for f in (1e3, 1e2, 1e4)))
    with pytest.raises(stability.StabilityError, match="rising"):
        stability.read_run(bad)


def test_every_loop_of_the_block_is_broken():
    text = (sizing.ROOT / "cells" / "qsmult.spice").read_text()
    out = stability.broken(text)
    for follower, sink, node in stability.LOOPS.values():
        assert f"VBREAK_{node} {node} {node}_F dc 0 ac 0" in out
        assert any(l.startswith(f"{follower} ") and l.split()[3] == f"{node}_F" for l in out.splitlines())
        assert all(l.split()[1] == f"{node}_F" for l in out.splitlines() if l.startswith(f"{sink}_") or
                   l.startswith(f"{sink} "))


def test_a_block_without_a_follower_or_with_a_moved_one_is_refused():
    text = (sizing.ROOT / "cells" / "qsmult.spice").read_text()
    gone = "\n".join(l for l in text.splitlines() if not l.startswith("XNFR "))
    with pytest.raises(stability.StabilityError, match="read"):
        stability.broken(gone)
    with pytest.raises(stability.StabilityError, match="not PGP"):
        stability.broken(text.replace("XNFP VDD XP PGP", "XNFP VDD XP PGM"))


def test_a_fifth_of_the_compensation_misses_where_the_m_flip_is_weakest(tmp_path):
    rec = sizing.load()
    here = stability.simulate(rec, "ff_cold", 5.0, 0.0, tmp_path / "repaired")
    assert min(pm for _, pm in here["flip_m"]["crossings"]) >= stability.PM_MIN_DEG
    weak = copy.deepcopy(rec)
    weak["gaincell"]["comp"]["counts"] = [1, 1, 1, 1, 1]
    there = stability.simulate(weak, "ff_cold", 5.0, 0.0, tmp_path / "weak")
    misses = stability.judge({("ff_cold", (5.0, 0.0)): there})
    assert any(m.startswith("flip_m") for m in misses)
