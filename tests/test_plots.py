"""Plots of gm/ID: a figure is written, and missing tables fail."""
from sprygm import plots

from conftest import synthetic


def test_figure_of_nine_corners(tmp_path):
    corner_tables = [synthetic("nfet", p, t) for p in ("tt", "ss", "ff") for t in (-40, 27, 85)]
    path = plots.figure("nfet", 1.0, corner_tables, tmp_path / "nfet_L1.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lengths_that_only_close_a_bin_are_not_plotted():
    assert 0.17995 not in plots.plotted_lengths() and 0.18 in plots.plotted_lengths()


def test_missing_tables_fail(tmp_path):
    assert plots.main(["--tables", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
