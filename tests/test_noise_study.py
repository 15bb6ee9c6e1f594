"""The noise study's summary reader and hand thermal estimate (studies/noise/output_stage.py)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "noise"))

import output_stage  # noqa: E402
from output_stage import NoiseError  # noqa: E402

SUMMARY = """frequency = 1.000000e+03
onoise_spectrum = 1.721173e-11
onoise.m.xdut.xmr.xpo.msky130_fd_pr__pfet_01v8 = 4.023798e-12
onoise.m.xdut.xmr.xpo.msky130_fd_pr__pfet_01v8.1overf = 3.524376e-12
onoise.m.xdut.xmr.xpo.msky130_fd_pr__pfet_01v8.id = 1.941600e-12
onoise.m.xdut.xcv.xmci_0.msky130_fd_pr__nfet_01v8.igb = 0.000000e+00
"""


def test_summary_lines_by_device_and_generator():
    got = output_stage.contributions(SUMMARY)
    assert got["xdut.xmr.xpo"] == {"total": 4.023798e-12, "1overf": 3.524376e-12, "id": 1.9416e-12}
    assert got["xdut.xcv.xmci_0"] == {"igb": 0.0}


@pytest.mark.parametrize("text", ["", "frequency = 1e3\n",
                                  "onoise.m.xdut.xpo.msky130_fd_pr__pfet_01v8 = nan\n",
                                  "onoise.m.xdut.xpo.msky130_fd_pr__pfet_01v8.id = 1e-12\n"
                                  "onoise.m.xdut.xpo.msky130_fd_pr__pfet_01v8.id = 2e-12\n",
                                  "onoise.m.xdut.xpo.nokit_pfet = 1e-12\n"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(NoiseError):
        output_stage.contributions(text)


def test_thermal_density_by_hand():
    # 4 k T (2/3) gm at 300.15 K and 3 uS: 0.1823 pA/rtHz, and through a mirror of 9
    want = math.sqrt(4 * 1.380649e-23 * 300.15 * 2 / 3 * 3e-6)
    assert output_stage.thermal_density(3e-6) == pytest.approx(want, rel=1e-12)
    assert want == pytest.approx(0.1823e-12, rel=1e-3)
    assert output_stage.thermal_density(3e-6, -9) == pytest.approx(9 * want, rel=1e-12)
    with pytest.raises(NoiseError):
        output_stage.thermal_density(0.0)


def test_quadrature_takes_every_term_in_either_order():
    assert output_stage.quadrature([3, 4]) == output_stage.quadrature([4, 3]) == 5
    with pytest.raises(NoiseError):
        output_stage.quadrature([])


def test_output_devices_are_the_drains_on_iout():
    text = "\n".join([".subckt mirrors VDD VSS IOUT OG RK",
                      "XPO OM OG VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7 nf=1 mult=4 m=4",
                      "XPOUT_0 IOUT OG VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7 nf=1 mult=4 m=4",
                      "XN0O_0 IOUT RK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1",
                      ".ends mirrors"])
    assert output_stage.output_devices(text) == ["xdut.xmr.xpout_0", "xdut.xmr.xn0o_0"]
    with pytest.raises(NoiseError):
        output_stage.output_devices(text.replace("IOUT OG VDD VDD", "OUT OG VDD VDD").replace("IOUT RK", "X RK"))
    with pytest.raises(NoiseError):
        output_stage.output_devices("XPOUT_0 IOUT OG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1\n")


def test_mirror_devices_take_their_kind_from_the_model():
    text = "\n".join([".subckt mirrors VDD VSS IOUT OG RK",
                      "XPO OM OG VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=7 nf=1 mult=4 m=4",
                      "XPN0 IOUT RK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 mult=1 m=1",
                      ".ends mirrors"])
    assert output_stage.mirror_devices(text) == {"xdut.xmr.xpo": ("OM", "pfet"), "xdut.xmr.xpn0": ("IOUT", "nfet")}
    with pytest.raises(NoiseError):
        output_stage.mirror_devices(text.replace("sky130_fd_pr__nfet_01v8", "sky130_nokit"))
