"""sprygm.area: gate area by group, label and dummy against sums by hand; broken netlists fail."""
import subprocess
import sys
from pathlib import Path

import pytest

from sprygm import area
from sprygm.area import AreaError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BLOCK = CASES / "area_block.spice"


def cli(*args):
    return subprocess.run([sys.executable, "-m", "sprygm.area", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def edited(tmp_path, old, new):
    text = BLOCK.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_sumsub_of_the_committed_block_equals_its_sum_by_hand():
    # cells/qsmult.spice: MI1A and MI1M 2/19.55, MP1 and MP1P 6/8.565, MPC, MPCP and MPCM 1.5/10.195 with mult=5
    report = area.area()
    sumsub = report["groups"]["sumsub"]
    assert sumsub["area_um2"] == pytest.approx(2 * (2 * 19.55) + 2 * (6 * 8.565) + 3 * 5 * (1.5 * 10.195))
    assert sumsub["labels"]["i1n"]["area_um2"] == pytest.approx(2 * 2 * 19.55)
    assert sumsub["labels"]["icp"]["area_um2"] == pytest.approx(3 * 5 * 1.5 * 10.195)
    assert (sumsub["devices"], sumsub["dummies"], sumsub["instances"]) == (7, 0, ["xss"])


def test_committed_drawn_group_counts_its_dummies():
    # cells/qsq_bias.spice: PB0, P2P and P2M in 27 segments of 1.5/14 and six dummies alike
    report = area.area()
    bias = report["groups"]["squarers/qsq_bias"]
    assert bias["instances"] == ["xsq.xbias"]
    assert (bias["devices"], bias["dummies"]) == (27, 6)
    assert bias["area_um2"] == pytest.approx(27 * 1.5 * 14)
    assert bias["dummy_area_um2"] == pytest.approx(6 * 1.5 * 14)
    assert report["total_um2"] == pytest.approx(report["area_um2"] + report["dummy_area_um2"])
    assert report["total_um2"] == pytest.approx(sum(s["area_um2"] + s["dummy_area_um2"]
                                                    for s in report["subcircuits"].values()))


def test_block_case_by_hand():
    report = area.area([BLOCK])
    groups = report["groups"]
    assert list(groups) == ["qsmult", "mirror", "mirror/unit"]
    assert groups["mirror/unit"]["instances"] == ["xm.xu1", "xm.xu2"]
    assert groups["mirror/unit"]["area_um2"] == pytest.approx(2 * 2 * (2 * 5))
    assert groups["mirror/unit"]["dummy_area_um2"] == pytest.approx(2 * (2 * 5))
    assert groups["mirror"]["labels"] == {"out": {"devices": 1, "area_um2": pytest.approx(0.5 * 7 * 4)}}
    assert groups["qsmult"]["labels"] == {"bias": {"devices": 1, "area_um2": pytest.approx(2 * 20)}}
    assert (report["dummies"], report["dummy_area_um2"]) == (3, pytest.approx(2 * 10 + 1 * 1 * 2))
    assert report["area_um2"] == pytest.approx(40 + 14 + 40)
    assert report["total_um2"] == pytest.approx(40 + 14 + 40 + 22)
    assert report["subcircuits"]["mirror"] == {"area_um2": pytest.approx(54), "dummy_area_um2": pytest.approx(20)}


def test_another_top_flattens_from_there():
    report = area.area([BLOCK], top="unit")
    assert list(report["groups"]) == ["unit"]
    assert (report["area_um2"], report["total_um2"]) == (pytest.approx(20), pytest.approx(30))


def test_cli_prints_the_totals():
    result = cli(BLOCK)
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert lines[-2].split()[-2:] == ["6", "94.0"]
    assert lines[-1].split()[-2:] == ["9", "116.0"]
    assert any(line.startswith("mirror/unit ") and line.endswith(" xm.xu1, xm.xu2") for line in lines)


@pytest.mark.parametrize("netlist, reason", [
    ("none.spice", "no such netlist"),
    ("area_garbled.spice", "cannot be read"),
    ("area_undefined.spice", "mirror, which is not defined"),
    ("area_m_mult.spice", "m=3 but mult=2"),
])
def test_a_broken_netlist_fails(netlist, reason):
    with pytest.raises(AreaError, match=reason):
        area.area([CASES / netlist])
    result = cli(CASES / netlist)
    assert result.returncode != 0
    assert result.stdout.splitlines() == [result.stdout.strip()]
    assert result.stdout.startswith("area: FAIL: ") and reason in result.stdout


@pytest.mark.parametrize("new", [
    "XN B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 nf=1 mult=1 m=1",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 L=20 nf=1 mult=1 m=1",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 nf=1 mult=1 m=1",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=0 L=20 nf=1 mult=1 m=1",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=-20 nf=1 mult=1 m=1",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=nan L=20 nf=1 mult=1 m=1",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L= nf=1 mult=1 m=1",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=0 m=0",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1.5 m=1.5",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=3 m=2",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 m=2",
    "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=2",
    "XN B A VSS VSS W=2 L=20 nf=1 mult=1 m=1",
    "MN B A VSS VSS nfet W=2 L=20",
])
def test_a_garbled_device_fails(tmp_path, new):
    path = edited(tmp_path, "XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1", new)
    with pytest.raises(AreaError):
        area.area([path])


def test_smallest_positive_sizes_and_equal_m_pass(tmp_path):
    path = edited(tmp_path, "W=2 L=20 nf=1 mult=1 m=1", "W=0.001 L=0.001 nf=1 mult=3 m=3")
    assert area.area([path])["groups"]["qsmult"]["area_um2"] == pytest.approx(3e-6)


def test_an_instance_on_the_wrong_ports_fails(tmp_path):
    with pytest.raises(AreaError, match="ports"):
        area.area([edited(tmp_path, "XU2 A B VSS unit", "XU2 A VSS unit")])
    with pytest.raises(AreaError, match="no subcircuit qsmult"):
        area.area([BLOCK], top="qsmult2")


def test_block_nets_follow_ports_and_keep_inner_names_apart():
    text = """.subckt leg A B
XM1 A G N B sky130_fd_pr__nfet_01v8 W=1 L=1
XM2 N G B B sky130_fd_pr__nfet_01v8 W=1 L=1
.ends leg
.subckt top IN VSS
X1 IN VSS leg
X2 OUT VSS leg
.ends top
"""
    devices = area.flatten(area.parse_cells([text]), "top", path="")
    nets = {d["path"]: d["block_nets"] for d in devices}
    # ports take the top's names; inner nets keep theirs at the first instance and are prefixed at the second
    assert nets[".x1.xm1"] == ("IN", "G", "N", "VSS")
    assert nets[".x2.xm1"] == ("OUT", "X2_G", "X2_N", "VSS")
    assert nets[".x2.xm2"] == ("X2_N", "X2_G", "VSS", "VSS")
