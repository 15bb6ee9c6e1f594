"""The block's term-by-term sigma (studies/block/terms.py) and the reading of signoff's mc runs (mc300.py)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "block"))

import mc300  # noqa: E402
import terms  # noqa: E402
from sprygm import mismatch  # noqa: E402
from sprygm.area import AreaError  # noqa: E402

GROUP = """* loop: generated; do not edit.

.subckt loop A B VSS
* M1
XM1_0 A A M1_1 VSS sky130_fd_pr__nfet_01v8 W=6 L=16 nf=1
XM1_1 M1_1 A B VSS sky130_fd_pr__nfet_01v8 W=6 L=16 nf=1
* dummies: every terminal on VSS
XMDUM_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=16 nf=1
.ends loop
"""

TOP = """.subckt cell VDD VSS A B
* out: the mirror
XPO A A VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7 nf=1 mult=4 m=4
XL A B VSS loop
.ends cell

.subckt qsmult VDD VSS A B
XC VDD VSS A B cell
XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1
.ends qsmult
"""

PELGROM = """section = "tt_mm"
temp = 27
vgs = 1.8
vds = 1.8
pairs = 200
""" + "".join(f"""
[{kind}]
device = "sky130_fd_pr__{kind}_01v8"
seed = 1
w_um = [1.0, 2.0]
l_um = [1.0, 2.0]
sigma_dvt_mv = [5.0, 2.5]
sigma_dbeta_pct = [0.2, 0.1]
pair_avt_mv_um = 5.0
pair_abeta_pct_um = 0.2
avt_mv_um = {avt}
abeta_pct_um = 0.14
""" for kind, avt in (("nfet", 3.5), ("pfet", 6.0)))


def devices():
    return terms.flatten(terms.parse_cells([GROUP, TOP]))


def test_flatten_gives_paths_groups_and_drops_dummies():
    found = {d["path"]: d for d in devices()}
    assert sorted(found) == ["xdut.xc.xl.xm1_0", "xdut.xc.xl.xm1_1", "xdut.xc.xpo", "xdut.xn"]
    assert found["xdut.xc.xl.xm1_1"]["model"] == "m.xdut.xc.xl.xm1_1.msky130_fd_pr__nfet_01v8"
    assert found["xdut.xc.xl.xm1_0"]["group"] == "cell/loop"
    assert found["xdut.xc.xl.xm1_0"]["subcircuit"] == "cell"
    assert found["xdut.xc.xl.xm1_0"]["device"] == "M1"
    assert found["xdut.xc.xpo"]["label"] == "out"
    assert found["xdut.xc.xpo"]["area_um2"] == pytest.approx(0.5 * 7 * 4)
    assert found["xdut.xn"]["group"] == "qsmult"


@pytest.mark.parametrize("line", [
    "XM1_0 A A M1_1 sky130_fd_pr__nfet_01v8 W=6 L=16 nf=1",
    "XM1_0 A A M1_1 VSS sky130_fd_pr__nfet_01v8 W=6 nf=1",
    "XM1_0 A A M1_1 VSS sky130_fd_pr__nfet_01v8 W=6 L=x nf=1",
    "XM1_0 A A M1_1 VSS sky130_fd_pr__nfet_01v8 W=6 L=16 nf=1 mult=2 m=3",
    "XM1_0 A A M1_1 VSS nokit_nfet W=6 L=16 nf=1",
    "R1 A B 1k",
])
def test_a_garbled_device_line_fails(line):
    with pytest.raises(AreaError):
        terms.parse_cells([GROUP.replace("XM1_0 A A M1_1 VSS sky130_fd_pr__nfet_01v8 W=6 L=16 nf=1", line)])


def test_a_missing_or_broken_netlist_fails():
    with pytest.raises(AreaError, match="no subcircuit qsmult"):
        terms.flatten(terms.parse_cells([GROUP]))
    with pytest.raises(AreaError, match="not defined"):
        terms.flatten(terms.parse_cells([TOP]))
    with pytest.raises(AreaError, match="no .ends"):
        terms.parse_cells([GROUP.replace(".ends loop", "")])
    with pytest.raises(AreaError, match="ports"):
        terms.flatten(terms.parse_cells([GROUP, TOP.replace("XL A B VSS loop", "XL A VSS loop")]))
    with pytest.raises(AreaError, match="no kit devices"):
        terms.flatten(terms.parse_cells([".subckt qsmult A\n.ends qsmult\n"]))


def test_kit_factor_is_one_at_its_reference_size_and_grows_when_narrow():
    assert terms.kit_factor("nfet", 7, 8) == pytest.approx(1.0, abs=1e-12)
    assert terms.kit_factor("nfet", 0.5, 8) == pytest.approx(1.455 * (0.001 * 56 / 4 + 0.999), rel=1e-9)
    assert terms.kit_factor("pfet", 0.5, 1) == 1.0
    with pytest.raises(terms.TermsError):
        terms.kit_factor("nokit", 1, 1)


def test_pelgrom_constants_and_sigmas(tmp_path):
    path = tmp_path / "pelgrom.toml"
    path.write_text(PELGROM)
    constants = terms.pelgrom_constants(path)
    assert constants["pfet"] == {"avt_mv_um": 6.0, "abeta_pct_um": 0.14}
    device = {"kind": "pfet", "area_um2": 36.0, "w_um": 6.0, "l_um": 6.0}
    vt, beta = terms.pelgrom_sigmas(device, constants)
    assert vt == pytest.approx(1e-3)
    assert beta == pytest.approx(0.14e-2 / 6)
    assert terms.kit_sigma_vt(device, {"pfet": 5.856}) == pytest.approx(5.856e-3 / 6)


def test_a_missing_or_garbled_pelgrom_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        terms.pelgrom_constants(tmp_path / "none.toml")
    path = tmp_path / "pelgrom.toml"
    path.write_text(PELGROM.replace("avt_mv_um = 3.5", "avt_mv_um = [3.5"))
    with pytest.raises(mismatch.MismatchError):
        terms.pelgrom_constants(path)
    path.write_text(PELGROM.replace("avt_mv_um = 3.5", "avt_mv_um = 0.0"))
    with pytest.raises(terms.TermsError):
        terms.pelgrom_constants(path)


def test_quadrature_sums_squares_in_either_order():
    assert terms.quadrature([3.0, 4.0]) == pytest.approx(5.0)
    assert terms.quadrature([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(terms.TermsError):
        terms.quadrature([1.0, math.nan])


def test_grouped_sums_each_key_and_puts_the_greatest_first():
    for pairs in ([("a", 3.0), ("b", 1.0), ("a", 4.0), ("b", 2.0)], [("b", 2.0), ("a", 4.0), ("b", 1.0), ("a", 3.0)]):
        got = terms.grouped(pairs)
        assert list(got) == ["a", "b"]
        assert got["a"] == pytest.approx(5.0)
        assert got["b"] == pytest.approx(math.sqrt(5.0))
    with pytest.raises(terms.TermsError):
        terms.grouped([])


def test_largest_picks_the_greatest_in_either_order():
    assert terms.largest({"a": 0.1, "b": 0.3, "c": 0.2}, 2) == [("b", 0.3), ("c", 0.2)]
    assert terms.largest({"c": 0.2, "b": 0.3, "a": 0.1}, 2) == [("b", 0.3), ("c", 0.2)]
    assert terms.largest({"b": 0.2, "a": 0.2}, 1) == [("a", 0.2)]
    with pytest.raises(terms.TermsError):
        terms.largest({"a": 0.1}, 0)
    with pytest.raises(terms.TermsError):
        terms.largest({}, 3)


def test_bench_circuit_keeps_the_circuit_and_needs_its_probe():
    text = ("* title\nXDUT vdd 0 iin io ibias iout qsmult\nIIN vsrc iin 0\nIIO vsrc io 1.25u\nVOUT iout 0 0.9\n"
            ".control\nop\n.endc\n.end\n")
    assert terms.bench_circuit(text) == ["XDUT vdd 0 iin io ibias iout qsmult", "IIN vsrc iin 0", "IIO vsrc io 1.25u",
                                         "VOUT iout 0 0.9"]
    with pytest.raises(terms.TermsError):
        terms.bench_circuit(text.replace("VOUT", "VOUTX"))


def test_sample_value_reads_one_number():
    assert mc300.sample_value("x\niout_ua = -5.18e-02\nNote: done\n") == pytest.approx(-0.0518)
    for log in ("no value\n", "iout_ua = 1\niout_ua = 2\n", "iout_ua = abc\n", "iout_ua = nan\n"):
        with pytest.raises(mc300.McError):
            mc300.sample_value(log)


def test_read_samples_needs_every_sample(tmp_path):
    for seed, value in ((1, 0.1), (2, -0.2)):
        folder = tmp_path / "spec" / "mc" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"iout_ua = {value}\n")
    assert mc300.read_samples(tmp_path, 2) == [0.1, -0.2]
    with pytest.raises(mc300.McError):
        mc300.read_samples(tmp_path, 3)
    (tmp_path / "spec" / "mc" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(mc300.McError):
        mc300.read_samples(tmp_path, 2)


def test_sigma_interval_brackets_the_sample_sigma():
    low, high = mc300.sigma_interval(1.0, 300)
    assert low < 1.0 < high
    assert (low, high) == pytest.approx((0.926, 1.087), abs=2e-3)
    with pytest.raises(mc300.McError):
        mc300.sigma_interval(1.0, 1)


def test_chance_over_the_limit_of_a_forty_sample_draw():
    # design review R13: a true 0.145 uA reads above 0.15556 uA about one time in four
    assert mc300.chance_over(0.145, 0.15556, 40) == pytest.approx(0.24, abs=0.01)
    assert mc300.chance_over(0.15557, 0.15556, 40) > mc300.chance_over(0.15555, 0.15556, 40)
    assert mc300.chance_over(0.05, 0.15556, 40) < 1e-20
    with pytest.raises(mc300.McError):
        mc300.chance_over(0.0, 0.15556, 40)
