"""studies/groups/shelves.py: first-fit shelves by hand."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies" / "groups"))
import shelves  # noqa: E402


@pytest.mark.parametrize("names", [("a", "b", "c"), ("c", "b", "a")])
def test_shelves_by_hand(names):
    dims = {"a": (6, 3), "b": (4, 2), "c": (5, 1)}
    # tallest first: a alone (b does not fit beside it at 9), then b and c side by side
    assert shelves.shelf_height(dims, names, 9) == 3 + 2
    assert shelves.shelf_height(dims, names, 10) == 3 + 1    # a and b, then c
    assert shelves.shelf_height(dims, names, 15) == 3


def test_least_packing_of_two_equal_columns(monkeypatch):
    monkeypatch.setattr(shelves, "NFET", ("n",))
    monkeypatch.setattr(shelves, "PFET", ("p",))
    area, how, wn, hn, wp, hp = shelves.least({"n": (100.5, 10), "p": (50.5, 30)})
    # side by side: (101 + 51) x 30 = 4560; stacked: 101 x 40 = 4040
    assert (area, how, wn, hn, wp, hp) == (4040, "stacked", 101, 10, 51, 30)
