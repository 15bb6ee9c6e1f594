"""Shared fixtures: the record, and the cells built from it once per session."""
import copy

import pytest

from sprygm import sizing
from sprygm.layout.build import build_all, build_cell
from sprygm.layout.cells import write_gds


@pytest.fixture(scope="session")
def rec():
    return sizing.load()


@pytest.fixture(scope="session")
def gds(rec, tmp_path_factory):
    """{cell: path} of the clean cells built from the record."""
    return {p.stem: p for p in build_all(rec, tmp_path_factory.mktemp("gds"))}


@pytest.fixture
def build(rec, tmp_path):
    """build(cell, **changes) -> GDS path of `cell` drawn from a copy of the record with `changes`."""
    def _build(cell, **changes):
        r = copy.deepcopy(rec)
        r[cell].update(changes)
        layout, top = build_cell(cell, r)
        p = tmp_path / f"{cell}_{len(list(tmp_path.iterdir()))}.gds"
        write_gds(top, p)
        return p
    return _build
