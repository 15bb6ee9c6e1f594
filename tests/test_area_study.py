"""The area study's reading of signoff's mc runs at a corner (studies/area/mc100.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "area"))

import mc100  # noqa: E402


def runs(tmp_path, corner, values):
    for seed, value in enumerate(values, 1):
        folder = tmp_path / "spec" / "mc" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Note: op\niout_ua = {value}\n")
    return tmp_path


def test_samples_are_read_in_seed_order_at_their_corner(tmp_path):
    values = [0.01, -0.02, 0.03] + [0.0] * 8
    folder = runs(tmp_path, "ff_cold", values)
    assert mc100.read_samples(folder, 11, "ff_cold") == pytest.approx(values)


def test_another_corner_or_count_fails(tmp_path):
    folder = runs(tmp_path, "tt", [0.01, 0.02])
    with pytest.raises(mc100.McError):
        mc100.read_samples(folder, 2, "ff_cold")
    with pytest.raises(mc100.McError):
        mc100.read_samples(folder, 3, "tt")


def test_a_garbled_sample_fails(tmp_path):
    folder = runs(tmp_path, "tt", [0.01, "nan"])
    with pytest.raises(mc100.McError):
        mc100.read_samples(folder, 2, "tt")


def test_estimate_and_its_worst_corner(tmp_path):
    text = ('commit = "abc1234"\ncorners = ["tt", "ss_cold"]\n'
            '[figure.sigma]\ntotal = { tt = 0.07, ss_cold = 0.09 }\n')
    (tmp_path / "t.toml").write_text(text)
    got = mc100.estimate(tmp_path / "t.toml")
    assert got["sigma_ua"] == {"tt": 0.07, "ss_cold": 0.09} and got["commit"] == "abc1234"
    (tmp_path / "u.toml").write_text(text.replace("ss_cold = 0.09", "ss_cold = 0.05"))
    low = mc100.estimate(tmp_path / "u.toml")["sigma_ua"]
    assert max(low, key=low.get) == "tt"


def test_missing_or_garbled_term_table_fails(tmp_path):
    with pytest.raises(mc100.McError):
        mc100.estimate(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text('corners = ["tt"]\n[figure.sigma]\n')
    with pytest.raises(mc100.McError):
        mc100.estimate(tmp_path / "bad.toml")
