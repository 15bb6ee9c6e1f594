"""Saturation margins of the gain cell: which segments are judged, the limits, and the sense."""
import pytest

from sprygm import margins, spice

NET = """.subckt cell D G S VSS
XU_0 D G U_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1
XU_1 U_1 G S VSS sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1
XONE D G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
XDUM VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
XSUB D G S VSS inner
.ends cell
.subckt inner A B C VSS
XV_0 A B C VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
.ends inner
"""


def cold(least_ss, least_sf, sink=0.2):
    r = {c: {".xg.xa": 0.3, ".xg.xsq.xnfsr_0_0": sink} for c in ("tt",) + margins.COLD}
    r["ss_cold"][".xg.xa"] = least_ss
    r["sf_cold"][".xg.xa"] = least_sf
    return r


def test_only_drain_end_segments_and_no_dummies():
    found = margins.saturating(margins.subcircuits([NET]), "cell", ".x")
    assert [p for p, _ in found] == [".x.xu_0", ".x.xone", ".x.xsub.xv_0"]


def test_a_margin_of_zero_at_a_cold_corner_is_a_miss():
    assert margins.judge(cold(0.0, 0.1)) != []
    assert margins.judge(cold(0.001, 0.1)) == []


def test_the_least_device_is_found_in_either_order():
    r = cold(0.2, 0.2)
    r["fs_cold"] = {".xg.xb": -0.01, ".xg.xa": 0.05, ".xg.xsq.xnfsr_0_0": 0.2}
    assert "xb" in margins.judge(r)[0]
    r["fs_cold"] = {".xg.xa": 0.05, ".xg.xb": -0.01, ".xg.xsq.xnfsr_0_0": 0.2}
    assert "xb" in margins.judge(r)[0]


def test_the_follower_sink_needs_0_1_v_at_sf_cold():
    assert margins.judge(cold(0.2, 0.2, sink=0.099)) != []
    assert margins.judge(cold(0.2, 0.2, sink=0.1)) == []


def test_no_sink_among_the_devices_fails():
    r = cold(0.2, 0.2)
    del r["sf_cold"][".xg.xsq.xnfsr_0_0"]
    with pytest.raises(margins.MarginError, match="xnfsr"):
        margins.judge(r)


@pytest.mark.parametrize("kind, vds, saturated", [("nfet", 0.02, False), ("nfet", 1.0, True),
                                                 ("pfet", -0.02, False), ("pfet", -1.0, True)])
def test_margin_is_negative_in_triode_and_positive_in_saturation(tmp_path, kind, vds, saturated):
    # one device at |VGS| = 1.2 V; the pfet's negative VDS and VDSAT need the abs() of both terms
    model = f"sky130_fd_pr__{kind}_01v8"
    vg = 1.2 if kind == "nfet" else -1.2
    deck = (f"* margin sense\n{spice.lib_line('tt')}\nVG g 0 {vg}\nVD d 0 {vds}\n"
            f"XN d g 0 0 {model} W=2 L=1 nf=1\n.save all @m.xn.m{model}[vds] @m.xn.m{model}[vdsat]\n"
            f".control\ndc VD {vds} {vds} 0.1\nlet mg = {margins.expression('.xn', model)}\nwrdata mg.txt mg\n"
            ".endc\n.end\n")
    spice.run(deck, tmp_path, "sense")
    got = spice.wrdata(tmp_path / "mg.txt", 1, 1)[0, 0]
    assert (got > 0) == saturated


def test_a_grid_point_with_the_loop_off_fails():
    with pytest.raises(margins.MarginError, match="1 grid points"):
        margins.alive("tt", [1, 1, 0, 1])
    margins.alive("tt", [1, 1, 1, 1])
