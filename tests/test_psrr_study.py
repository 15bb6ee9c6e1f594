"""The supply-rejection ratio of the psrr study (studies/psrr/dc_check.py), by hand."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "psrr"))

from dc_check import psrr_db  # noqa: E402


def test_full_signal_over_five_microamps_per_volt_is_zero_db():
    assert psrr_db(1.0, 5e-6) == pytest.approx(0.0, abs=1e-12)


def test_ten_times_less_supply_is_twenty_db_either_sense():
    assert psrr_db(1.0, 0.5e-6) == pytest.approx(20.0, abs=1e-12)
    assert psrr_db(-1.0, 0.5e-6) == psrr_db(1.0, -0.5e-6) == pytest.approx(20.0, abs=1e-12)


def test_signal_and_supply_are_not_swapped():
    # 0.819 A/A and 0.2053 uA/V: 26.0 dB; swapped they would give about -26 dB
    assert psrr_db(0.819, 0.2053e-6) == pytest.approx(20 * math.log10(0.819 * 5 / 0.2053), abs=1e-9)
    assert psrr_db(0.819, 0.2053e-6) == pytest.approx(26.0, abs=0.01)


@pytest.mark.parametrize("signal, supply", [(0.0, 1e-6), (1.0, 0.0), (math.nan, 1e-6), (1.0, math.inf)])
def test_a_ratio_that_cannot_be_formed_fails(signal, supply):
    with pytest.raises(ValueError):
        psrr_db(signal, supply)
