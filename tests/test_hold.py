"""The hold bench's figure against hand values: a stand-in block whose output swings by known
amounts above and below its DC value."""
import pytest

from sprygm import spice

from test_supply import ROOT

BENCH = ROOT / "benches" / "hold.sp"
FULL_SCALE_UA = 7.778


def stand_in(current: str) -> str:
    """A qsmult whose IOUT sources `current` (A, a function of time) into the bench's 0.9 V."""
    return f"""
.subckt qsmult VDD VSS IIN IO IBIAS IOUT
B1 VDD IOUT I = {current}
RIN IIN VSS 100k
RIO IO VSS 100k
RIB IBIAS VSS 100k
.ends qsmult
"""


def run(tmp_path, current: str) -> dict:
    lines = BENCH.read_text().replace("{vdd}", "1.8").splitlines()
    deck = "\n".join([lines[0], stand_in(current)] + lines[1:]) + "\n"
    log = spice.run(deck, tmp_path, "hold")
    return spice.printed(log, ["idc_ua", "dev_pct"])


SWING = "sin(2 * pi * 100k * time)"


@pytest.mark.parametrize("up, down", [(0.2, 0.1), (0.1, 0.2)])
def test_the_larger_of_the_two_swings_in_either_order(tmp_path, up, down):
    got = run(tmp_path, f"2u + {up}u * max({SWING}, 0) - {down}u * max(-{SWING}, 0)")
    assert got["idc_ua"] == pytest.approx(2.0, rel=1e-6)
    assert got["dev_pct"] == pytest.approx(max(up, down) / FULL_SCALE_UA * 100, rel=1e-3)


def test_a_held_output_gives_no_departure(tmp_path):
    assert run(tmp_path, "2u")["dev_pct"] == pytest.approx(0, abs=1e-9)


def test_a_departure_before_10_us_is_not_counted(tmp_path):
    got = run(tmp_path, "2u + 1u * (time > 1u) * (time < 5u) + 0.05u * (time > 20u)")
    assert got["dev_pct"] == pytest.approx(0.05 / FULL_SCALE_UA * 100, rel=1e-3)
